# ---------------------------------------------------------------------------
# ngspice.py  Shared-library ngspice session
# ---------------------------------------------------------------------------

import collections
import hashlib
import ctypes
import ctypes.util
import os
import re

import numpy as np

LIBRARY_NAMES = ("libngspice.so.0", "libngspice.so")

# circuits kept loaded in one instance, each 9 to 30 MB with the kit's models
CIRCUITS = 16

# ngspice numbers its circuits newest first and renumbers them on every load, reset and
# remcirc, so each title carries its deck's hash and setcirc's listing is searched for it
TAG_WORDS = " circuit "
LISTING_PATTERN = re.compile(r"^stdout\s+(?:current\s+)?(\d+)\s+.*" + TAG_WORDS
                             + r"([0-9a-f]{16})\s*$", re.IGNORECASE)

# longest command that the shared library passes on whole; it cuts a longer one at
# 1024 bytes without a word, so an alter of a long PWL would lose its last corners
COMMAND_LIMIT = 1023

# ngspice writes these on stderr for problems that do not stop it
ERROR_PATTERN = re.compile(r"^stderr\s+(error|.*\berror\b|.*could not find|.*unknown|.*singular|"
                           r".*timestep too small|.*aborted|.*no such)", re.IGNORECASE)


class NgspiceError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                         ctypes.c_int, ctypes.c_void_p)

_shared = None


def _library():
    # libngspice holds one circuit database per process, so every Session
    # of a process shares it
    global _shared
    if _shared is not None and _shared.exited is None:
        return _shared
    if _shared is not None:
        # after a fatal error ngspice only recovers once unloaded and loaded again
        import _ctypes
        _ctypes.dlclose(_shared.library._handle)
        _shared = None
    for name in LIBRARY_NAMES:
        try:
            library = ctypes.CDLL(name)
            break
        except OSError:
            continue
    else:
        found = ctypes.util.find_library("ngspice")
        if not found:
            raise NgspiceError("libngspice is not installed (tried " + ", ".join(LIBRARY_NAMES) + ")")
        library = ctypes.CDLL(found)
    library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
    library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
    library.ngSpice_Command.argtypes = [ctypes.c_char_p]
    library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
    _shared = _State(library)
    return _shared


class _State:
    def __init__(self, library):
        self.library = library
        self.lines = []
        self.tail = collections.deque(maxlen=20)
        self.exited = None
        # the circuit that is current, shared by every Session of the process
        self.current = None
        # circuits held, least recently used first
        self.circuits = collections.OrderedDict()
        self._callbacks = (_SendChar(self._char), _SendStat(self._status), _Exit(self._exit))
        status = library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                      None, None, None, None)
        if status != 0:
            raise NgspiceError(f"ngSpice_Init returned {status}")

    def _char(self, text, ident, user):
        line = text.decode(errors="replace")
        self.lines.append(line)
        self.tail.append(line)
        return 0

    def _status(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = status
        return 0


class Session:
    """Loaded ngspice circuits, one current at a time, served by commands and read from memory."""

    def __init__(self, run_dir=None):
        self._state = _library()
        self.run_dir = run_dir
        if run_dir is not None:
            os.makedirs(run_dir, exist_ok=True)
            self.command(f"cd {run_dir}")
        self.command("set num_threads=1")
        self.version = self._read_version()

    @property
    def exited(self):
        return self._state.exited is not None

    def _read_version(self):
        lines = self.command("version -s", check=False)
        for line in lines:
            match = re.search(r"ngspice-(\d+\S*)", line)
            if match:
                return "ngspice-" + match.group(1)
        raise NgspiceError("could not read the ngspice version: " + " | ".join(lines[-5:]))

    # commands

    def command(self, text, check=True):
        state = self._state
        if state.exited is not None:
            raise NgspiceError(f"ngspice has exited (status {state.exited}); its last lines: "
                               + " | ".join(line.strip() for line in state.tail))
        encoded = text.encode()
        if len(encoded) > COMMAND_LIMIT:
            raise NgspiceError(f"ngspice command of {len(encoded)} bytes is past the "
                               f"{COMMAND_LIMIT} that it takes whole: {text[:60]}...")
        start = len(state.lines)
        status = state.library.ngSpice_Command(encoded)
        lines = state.lines[start:]
        del state.lines[:start]
        if check:
            errors = [line for line in lines if ERROR_PATTERN.search(line)]
            if status != 0 or errors or state.exited is not None:
                detail = errors[0] if errors else (lines[-1] if lines else "no output")
                raise NgspiceError(f"ngspice command {text!r} failed: {detail.strip()}")
        return lines

    def load(self, deck_text):
        """Make deck_text the current circuit, parsing it only when the session does not hold it."""
        key = hashlib.sha256(deck_text.encode()).hexdigest()
        state = self._state
        if key == state.current:
            state.circuits.move_to_end(key)
            return []
        self.command("destroy all", check=False)
        if key in state.circuits:
            if self._select(key):
                state.circuits.move_to_end(key)
                return []
            del state.circuits[key]

        # room for one more
        previous = state.current
        state.current = None
        while len(state.circuits) >= CIRCUITS:
            self._remove(next(iter(state.circuits)))

        deck_lines = deck_text.splitlines()
        if deck_lines:
            deck_lines[0] += TAG_WORDS + key[:16]
        if not deck_lines or deck_lines[-1].strip().lower() != ".end":
            deck_lines.append(".end")
        array = (ctypes.c_char_p * (len(deck_lines) + 1))(*[line.encode() for line in deck_lines], None)
        start = len(state.lines)
        status = state.library.ngSpice_Circ(array)
        lines = state.lines[start:]
        del state.lines[:start]
        errors = [line for line in lines if ERROR_PATTERN.search(line)]
        if status != 0 or errors or state.exited is not None:
            detail = errors[0] if errors else (lines[-1] if lines else "no output")
            # ngspice drops a deck with errors and leaves no circuit current, but keeps one
            # whose flagged line was only a warning, so that one is removed here and the
            # circuit before is made current again
            if state.exited is None:
                self._remove(key)
                if previous in state.circuits:
                    self._select(previous)
            raise NgspiceError(f"deck did not load: {detail.strip()}")
        state.circuits[key] = None
        state.current = key
        return lines

    def holds(self, deck_text):
        """True when deck_text is loaded and needs no parsing to be made current."""
        return hashlib.sha256(deck_text.encode()).hexdigest() in self._state.circuits

    def alterparam(self, **values):
        for name, value in values.items():
            self.command(f"alterparam {name}={float(value):.15g}")

    def restart(self):
        """A new ngspice instance after a fatal error, in the same run folder."""
        self.__init__(self.run_dir)

    def reset(self):
        self.command("reset")

    def tran(self, step, stop, max_step=None):
        self.command("destroy all", check=False)
        text = f"tran {step:.6g} {stop:.6g}"
        if max_step is not None:
            text += f" 0 {max_step:.6g}"
        lines = self.command(text)
        return lines

    def op(self):
        self.command("destroy all", check=False)
        return self.command("op")

    def ac(self, points_per_decade, start, stop):
        self.command("destroy all", check=False)
        return self.command(f"ac dec {points_per_decade} {start:.6g} {stop:.6g}")

    # circuits

    def _numbers(self):
        numbers = {}
        for line in self.command("setcirc", check=False):
            match = LISTING_PATTERN.match(line.strip())
            if match:
                numbers[match.group(2).lower()] = int(match.group(1))
        return numbers

    def _select(self, key):
        """Make the circuit of key current, False when ngspice does not list it."""
        number = self._numbers().get(key[:16])
        if number is None:
            return False
        lines = self.command(f"setcirc {number}")
        if not any(line.rstrip().endswith(TAG_WORDS + key[:16]) for line in lines):
            raise NgspiceError(f"setcirc {number} did not select circuit {key[:16]}: "
                               + " | ".join(line.strip() for line in lines))
        self._state.current = key
        return True

    def _remove(self, key):
        if self._select(key):
            self.command("remcirc")
        self._state.circuits.pop(key, None)
        self._state.current = None

    # vectors

    def vector(self, name):
        info = self._state.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise NgspiceError(f"vector {name!r} is not in the current plot")
        content = info.contents
        if content.v_length <= 0:
            raise NgspiceError(f"vector {name!r} is empty")
        if content.v_realdata:
            return np.ctypeslib.as_array(content.v_realdata, shape=(content.v_length,)).copy()
        if content.v_compdata:
            complex_array = (ctypes.c_double * (2 * content.v_length)).from_address(content.v_compdata)
            pairs = np.frombuffer(complex_array, dtype=np.float64).reshape(-1, 2)
            return pairs[:, 0] + 1j * pairs[:, 1]
        raise NgspiceError(f"vector {name!r} holds no data")
