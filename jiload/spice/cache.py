# ---------------------------------------------------------------------------
# cache.py  Simulation results keyed by deck and models
# ---------------------------------------------------------------------------

import hashlib
import json
import os
import re
from pathlib import Path

# .lib with one word opens a section; with a file and a section it includes one
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+\"?([^\"\s]+)\"?"
                     r"|^\s*\.lib\s+\"?([^\"\s]+)\"?\s+\w+", re.IGNORECASE)


def _included(line):
    match = INCLUDE.match(line)
    if not match:
        return None
    return match.group(1) or match.group(2)


def file_digest(path, _seen=None):
    """SHA-256 over a SPICE file and every file it includes, depth first."""
    seen = set() if _seen is None else _seen
    path = Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise FileNotFoundError(f"included file {path} is missing")
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    for line in data.decode(errors="replace").splitlines():
        included = _included(line)
        if included:
            digest.update(file_digest(path.parent / included, seen).encode())
    return digest.hexdigest()


def deck_digest(deck_text):
    """SHA-256 of a deck in which each included file stands as the digest of its content.

    A path never enters the key, so a copy of the project in another folder, or an
    include written to another folder, finds the same entries.
    """
    digest = hashlib.sha256()
    seen = set()
    for line in deck_text.splitlines():
        included = _included(line)
        if included:
            # the section name of a .lib line stays in the key
            line = line.replace(included, f"sha256:{file_digest(included, seen)}", 1)
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def point_key(deck_hash, version, point_text):
    return hashlib.sha256(f"{version}\n{deck_hash}\n{point_text}".encode()).hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0
        self.discarded = 0

    def _path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self._path(key)
        if not path.exists():
            return None
        try:
            entry = json.loads(path.read_text())
            if not isinstance(entry, dict) or entry.get("key") != key or "result" not in entry:
                raise ValueError("stored key does not match")
        except (ValueError, OSError):
            # a damaged or foreign entry is dropped and the point simulated again
            path.unlink(missing_ok=True)
            self.discarded += 1
            return None
        self.hits += 1
        return entry["result"]

    def put(self, key, result):
        path = self._path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps({"key": key, "result": result}))
        os.replace(temporary, path)
