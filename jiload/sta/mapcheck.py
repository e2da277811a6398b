# ---------------------------------------------------------------------------
# mapcheck.py  Map a small design with Yosys and time it
# ---------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

HERE = Path(__file__).resolve().parent
MAP_SCRIPT = HERE / "map.ys"
TIME_SCRIPT = HERE / "time_design.tcl"

DEFAULT_LIBERTY = "build/lib/jiload__tt_025C_1v80.lib"
DEFAULT_DESIGN = "tests/cases/designs/count8_parity.v"
DEFAULT_TOP = "count8_parity"
DEFAULT_OUT = "build/mapcheck"
# count8_parity holds nine registers: the eight counter bits and the parity bit.
DEFAULT_FLIP_FLOPS = 9
# Each register's D pin is a setup endpoint, and each of the nine outputs
# (count[7:0] and parity) is one through its output delay: 9 + 9.
DEFAULT_ENDPOINTS = 18


class MapcheckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Script templates
# ---------------------------------------------------------------------------

PLACEHOLDER = re.compile(r"@([A-Z_]+)@")
UNSAFE = re.compile(r'["{}\n\r]')
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


def fill_template(text, values, name="template"):
    for key, value in values.items():
        value = str(value)
        if UNSAFE.search(value):
            raise MapcheckError(f"{name}: value {value!r} for @{key}@ holds a quote, brace or newline")
        text = text.replace(f"@{key}@", value)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise MapcheckError(f"{name}: no value for {', '.join('@' + key + '@' for key in left)}")
    return text


# ---------------------------------------------------------------------------
# Liberty cells
# ---------------------------------------------------------------------------

# Groups of a cell that hold state: ff makes a flip-flop, any other a cell
# that mapcheck does not count as one.
STATE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


@dataclass(frozen=True)
class Library:
    cells: frozenset
    flip_flops: frozenset
    other_state: frozenset


def library_cells(liberty):
    """Names of the cells of a Liberty file, with those that hold state."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MapcheckError(f"Liberty file {liberty} is missing")
    try:
        library = parse_liberty(liberty.read_text())
    except Exception as error:
        raise MapcheckError(f"cannot parse Liberty file {liberty}: {error}") from None

    cells, flip_flops, other_state = set(), set(), set()
    for group in library.get_groups("cell"):
        if len(group.args) != 1:
            raise MapcheckError(f"{liberty}: cell group with arguments {group.args!r}")
        name = str(group.args[0]).strip('"')
        cells.add(name)
        state = {inner.group_name for inner in group.groups} & set(STATE_GROUPS)
        if state == {"ff"}:
            flip_flops.add(name)
        elif state:
            other_state.add(name)
    if not cells:
        raise MapcheckError(f"{liberty} defines no cell")
    return Library(frozenset(cells), frozenset(flip_flops), frozenset(other_state))


# ---------------------------------------------------------------------------
# Mapped netlist
# ---------------------------------------------------------------------------

TOKEN = re.compile(r"""
      (?P<space>\s+)
    | (?P<comment>//[^\n]*|/\*.*?\*/)
    | (?P<escaped>\\\S+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
    | (?P<punct>[()\[\]{}:;,.\#=])
    | (?P<operator>[~!&|^?+\-*/%<>])
""", re.VERBOSE | re.DOTALL)

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}
BEHAVIOUR = {
    "always", "initial", "parameter", "localparam", "defparam", "function", "task",
    "generate", "genvar", "specify", "integer", "real", "time", "begin", "end",
    "if", "case", "for", "while", "primitive",
}


@dataclass(frozen=True)
class Token:
    kind: str
    text: str
    line: int


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            snippet = text[position:position + 30].splitlines()[0]
            raise MapcheckError(f"netlist line {line}: cannot read {snippet!r}")
        kind = match.lastgroup
        if kind not in ("space", "comment"):
            tokens.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return tokens


def statements(tokens):
    current = []
    for token in tokens:
        if token.kind == "name" and token.text == "endmodule":
            if current:
                raise MapcheckError(f"netlist line {token.line}: statement before endmodule has no ';'")
            yield [token]
        elif token.text == ";":
            if not current:
                raise MapcheckError(f"netlist line {token.line}: empty statement")
            yield current
            current = []
        else:
            current.append(token)
    if current:
        raise MapcheckError(f"netlist line {current[0].line}: statement has no ';'")


def closing(tokens, start):
    """Index just past the parenthesis group that opens at start."""
    depth = 0
    for index in range(start, len(tokens)):
        if tokens[index].text == "(":
            depth += 1
        elif tokens[index].text == ")":
            depth -= 1
            if depth == 0:
                return index + 1
    raise MapcheckError(f"netlist line {tokens[start].line}: unbalanced parentheses")


def instance_type(statement):
    first = statement[0]
    index = 1
    if index < len(statement) and statement[index].text == "#":
        if index + 1 >= len(statement) or statement[index + 1].text != "(":
            raise MapcheckError(f"netlist line {first.line}: cannot read parameters of {first.text}")
        index = closing(statement, index + 1)
    if index >= len(statement) or statement[index].kind not in ("name", "escaped"):
        raise MapcheckError(f"netlist line {first.line}: instance of {first.text} has no name")
    index += 1
    if index >= len(statement) or statement[index].text != "(":
        raise MapcheckError(f"netlist line {first.line}: instance of {first.text} has no connections")
    if closing(statement, index) != len(statement):
        raise MapcheckError(f"netlist line {first.line}: text after the connections of {first.text}")
    return first.text[1:] if first.kind == "escaped" else first.text


def netlist_modules(text):
    modules = {}
    module = None
    for statement in statements(tokenize(text)):
        first = statement[0]
        keyword = first.text if first.kind == "name" else None

        if keyword == "module":
            if module is not None:
                raise MapcheckError(f"netlist line {first.line}: module inside module {module}")
            if len(statement) < 2 or statement[1].kind not in ("name", "escaped"):
                raise MapcheckError(f"netlist line {first.line}: module has no name")
            module = statement[1].text.lstrip("\\")
            if module in modules:
                raise MapcheckError(f"netlist line {first.line}: module {module} is defined twice")
            modules[module] = Counter()
            continue
        if module is None:
            raise MapcheckError(f"netlist line {first.line}: {first.text!r} outside a module")

        if keyword == "endmodule":
            module = None
        elif keyword in DECLARATIONS:
            if any(token.kind == "operator" for token in statement):
                raise MapcheckError(f"netlist line {first.line}: declaration holds logic")
        elif keyword == "assign":
            operators = [token.text for token in statement if token.kind == "operator"]
            if operators:
                raise MapcheckError(f"netlist line {first.line}: assign holds unmapped logic "
                                    f"({' '.join(operators)})")
        elif keyword in BEHAVIOUR:
            raise MapcheckError(f"netlist line {first.line}: unexpected {keyword} statement")
        elif first.kind in ("name", "escaped"):
            modules[module][instance_type(statement)] += 1
        else:
            raise MapcheckError(f"netlist line {first.line}: cannot read statement at {first.text!r}")

    if module is not None:
        raise MapcheckError(f"netlist ends inside module {module}")
    return modules


# Yosys's own register and latch cells, coarse ($dff, $adffe, $dlatch, $sr)
# and fine ($_DFF_P_, $_SDFFE_PP0P_, $_DLATCH_N_, $_SR_PP_, $_FF_)
YOSYS_STATE = re.compile(r"^\$(?:_(?:[A-Z]*DFF|DLATCH|SR_|FF_)|[a-z]*(?:dff|dlatch)|sr$|ff$)")


def listing(counts, names):
    return ", ".join(f"{name} ({counts[name]})" for name in names)


def check_netlist(text, top, cells, source="mapped netlist"):
    try:
        modules = netlist_modules(text)
    except MapcheckError as error:
        raise MapcheckError(f"{source}: {error}") from None
    if top not in modules:
        raise MapcheckError(f"{source} has no module {top}")
    others = sorted(set(modules) - {top})
    if others:
        raise MapcheckError(f"{source} defines modules other than {top}: {', '.join(others)}")

    counts = modules[top]
    if not counts:
        raise MapcheckError(f"{source} holds no cell instance")
    foreign = sorted(name for name in counts if name not in cells)
    registers = [name for name in foreign if YOSYS_STATE.match(name)]
    if registers:
        raise MapcheckError(f"{source} holds registers that were not mapped onto the library: "
                            f"{listing(counts, registers)}")
    if foreign:
        raise MapcheckError(f"{source} holds cells that the library does not define: "
                            f"{listing(counts, foreign)}")
    return counts


def count_flip_flops(counts, library, expected=DEFAULT_FLIP_FLOPS, source="mapped netlist"):
    """Instances of the library's flip-flops; no other cell may hold state."""
    other = sorted(name for name in counts if name in library.other_state)
    if other:
        raise MapcheckError(f"{source} holds state in cells that are not flip-flops: "
                            f"{listing(counts, other)}")
    found = sum(count for name, count in counts.items() if name in library.flip_flops)
    if found != expected:
        raise MapcheckError(f"{source} holds {found} flip-flops, expected {expected}")
    return found


def check_netlist_file(path, top, cells):
    path = Path(path)
    if not path.is_file():
        raise MapcheckError(f"mapped netlist {path} is missing")
    return check_netlist(path.read_text(), top, cells, source=f"mapped netlist {path}")


# ---------------------------------------------------------------------------
# Tool runs
# ---------------------------------------------------------------------------

def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise MapcheckError(f"{name} is not on PATH")
    return path


def tool_environment():
    # ABC hangs where TERM is unset or dumb, and fails on a long TMPDIR.
    environment = dict(os.environ)
    environment["TMPDIR"] = "/tmp"
    if environment.get("TERM", "dumb") == "dumb":
        environment["TERM"] = "xterm"
    return environment


def yosys_failure(log, code):
    lines = [line.strip() for line in log.splitlines()]
    errors = [line for line in lines if line.startswith("ERROR:")]
    if not errors:
        return f"Yosys exited with code {code} and printed no ERROR line"
    detail = []
    for line in lines:
        if line.startswith("ERROR:") or line in detail:
            continue
        if re.search(r"\berror\b|cannot", line, re.IGNORECASE):
            detail.append(line)
    message = f"Yosys failed: {errors[0]}"
    if detail:
        message += " (" + "; ".join(detail[-3:]) + ")"
    return message


def run_yosys(liberty, design, top, out):
    yosys = require_tool("yosys")
    netlist = out / "mapped.v"
    script = out / "map.ys"
    log = out / "yosys.log"
    netlist.unlink(missing_ok=True)
    script.write_text(fill_template(MAP_SCRIPT.read_text(), {
        "DESIGN": design, "TOP": top, "LIBERTY": liberty, "NETLIST": netlist,
    }, name=MAP_SCRIPT.name))

    result = subprocess.run([yosys, "-s", str(script)], cwd=out, env=tool_environment(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0 or re.search(r"^ERROR:", result.stdout, re.MULTILINE):
        raise MapcheckError(yosys_failure(result.stdout, result.returncode) + f" (log {log})")
    if not netlist.is_file():
        raise MapcheckError(f"Yosys wrote no netlist {netlist} (log {log})")
    return netlist


def run_sta(liberty, netlist, top, out):
    sta = require_tool("sta")
    script = out / "time_design.tcl"
    log = out / "sta.log"
    script.write_text(fill_template(TIME_SCRIPT.read_text(), {
        "LIBERTY": liberty, "NETLIST": netlist, "TOP": top,
    }, name=TIME_SCRIPT.name))

    return sta_script(sta, script, out, log)


def sta_script(sta, script, folder, log):
    """Output of one OpenSTA process on a Tcl script; a non-zero exit is an error."""
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                            env=tool_environment(), stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        errors = [line.strip() for line in result.stdout.splitlines() if "Error" in line]
        quoted = errors[0] if errors else "no Error line"
        raise MapcheckError(f"OpenSTA exited with code {result.returncode}: {quoted} (log {log})")
    return result.stdout


# ---------------------------------------------------------------------------
# OpenSTA log
# ---------------------------------------------------------------------------

MARKER = re.compile(r"^==== mapcheck (\w+)$")
SECTIONS = ("check_setup", "worst_path", "endpoints", "done")

NUMBER = r"(-?\d+(?:\.\d+)?)"
PATH_ENDPOINT = re.compile(r"^Endpoint: (\S+)")
ARRIVAL = re.compile(rf"^\s*{NUMBER}\s+data arrival time$")
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
ROW = re.compile(rf"^(\S+) \(([^)]*)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
TABLE_HEADER = (
    re.compile(r"^(max_delay/setup|min_delay/hold) group \S+$"),
    re.compile(r"^\s*Required\s+Actual$"),
    re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
    re.compile(r"^-+$"),
)


@dataclass(frozen=True)
class Endpoint:
    name: str
    required: float
    arrival: float
    slack: float


@dataclass(frozen=True)
class Timing:
    endpoints: tuple
    worst_endpoint: str
    worst_arrival: float
    worst_slack: float


def split_log(text, marker, name=lambda match: match.group(1)):
    """Lines of a log by the marker line that opens each section.

    Lines before the first marker go under None. A section opened twice
    raises ValueError naming it.
    """
    sections = {None: []}
    current = None
    for line in text.splitlines():
        match = marker.match(line)
        if match:
            current = name(match)
            if current in sections:
                raise ValueError(f"OpenSTA log has section {current} twice")
            sections[current] = []
        else:
            sections[current].append(line)
    return sections


def log_sections(text):
    try:
        sections = split_log(text, MARKER)
    except ValueError as error:
        raise MapcheckError(str(error)) from None
    sections.pop(None)
    return sections


def worst_path(lines):
    endpoint = None
    arrivals = []
    slacks = []
    for line in lines:
        if line.startswith("Endpoint:"):
            match = PATH_ENDPOINT.match(line)
            if not match or endpoint is not None:
                raise MapcheckError(f"worst path report: cannot read {line.strip()!r}")
            endpoint = match.group(1)
        elif "data arrival time" in line:
            match = ARRIVAL.match(line)
            if not match:
                raise MapcheckError(f"worst path report: cannot read {line.strip()!r}")
            arrivals.append(float(match.group(1)))
        elif "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise MapcheckError(f"worst path report: cannot read {line.strip()!r}")
            slacks.append((float(match.group(1)), match.group(2)))

    if not slacks:
        raise MapcheckError("worst path report has no slack line")
    if len(slacks) > 1:
        raise MapcheckError(f"worst path report has {len(slacks)} slack lines, expected one path")
    if endpoint is None:
        raise MapcheckError("worst path report has no Endpoint line")
    if not arrivals:
        raise MapcheckError("worst path report has no data arrival time")
    # The first arrival line belongs to the path. The second is its negation in the slack sum.
    return endpoint, arrivals[0], slacks[0]


def endpoint_table(lines):
    rows = []
    for line in lines:
        if not line.strip() or any(pattern.match(line) for pattern in TABLE_HEADER):
            continue
        match = ROW.match(line)
        if not match:
            raise MapcheckError(f"endpoint table: cannot read {line.strip()!r}")
        name, _, required, arrival, slack, _ = match.groups()
        rows.append(Endpoint(name, float(required), float(arrival), float(slack)))

    names = [row.name for row in rows]
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise MapcheckError(f"endpoint table lists {', '.join(repeated)} more than once")
    return rows


def worst_endpoint(rows):
    if not rows:
        raise MapcheckError("endpoint table is empty")
    return min(rows, key=lambda row: row.slack)


def check_sta_log(text, endpoints=DEFAULT_ENDPOINTS):
    flagged = [line.strip() for line in text.splitlines() if "Warning" in line or "Error" in line]
    if flagged:
        more = f" and {len(flagged) - 1} more" if len(flagged) > 1 else ""
        raise MapcheckError(f"OpenSTA log: {flagged[0]}{more}")

    sections = log_sections(text)
    if "done" not in sections:
        raise MapcheckError("OpenSTA log ends before the end of the script")
    for name in SECTIONS:
        if name not in sections:
            raise MapcheckError(f"OpenSTA log has no {name} section")

    complaints = [line.strip() for line in sections["check_setup"] if line.strip()]
    if complaints:
        raise MapcheckError(f"check_setup: {complaints[0]}")

    path_endpoint, path_arrival, (path_slack, verdict) = worst_path(sections["worst_path"])
    rows = endpoint_table(sections["endpoints"])
    if len(rows) != endpoints:
        raise MapcheckError(f"OpenSTA timed {len(rows)} endpoints, expected {endpoints}")

    worst = worst_endpoint(rows)
    if worst.slack != path_slack:
        raise MapcheckError(f"worst path slack {path_slack} differs from the endpoint table's "
                            f"worst {worst.slack} at {worst.name}")
    if verdict != "MET" or path_slack < 0:
        raise MapcheckError(f"worst path to {path_endpoint} has slack {path_slack} ({verdict})")
    return Timing(tuple(rows), path_endpoint, path_arrival, path_slack)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def shown(path):
    """A path as the report prints it, relative to the working folder where it lies below."""
    try:
        return str(Path(path).relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def report_text(liberty, design, top, counts, flip_flops, timing):
    width = max(len(name) for name in counts) + 2
    lines = [
        f"mapcheck of {top}, generated by jiload mapcheck",
        "",
        f"{'liberty':<24}{shown(liberty)}",
        f"{'design':<24}{shown(design)}",
        "",
        f"{'cell':<{width}}{'count':>6}",
    ]
    for name in sorted(counts):
        lines.append(f"{name:<{width}}{counts[name]:>6}")
    lines += [
        f"{'total':<{width}}{sum(counts.values()):>6}",
        "",
        f"{'flip-flops':<24}{flip_flops}",
        f"{'timed endpoints':<24}{len(timing.endpoints)}",
        f"{'worst endpoint':<24}{timing.worst_endpoint}",
        f"{'worst arrival (ns)':<24}{timing.worst_arrival:.4f}",
        f"{'worst setup slack (ns)':<24}{timing.worst_slack:.4f}",
    ]
    return "\n".join(lines) + "\n"


def mapcheck(liberty, design, top, out, endpoints=DEFAULT_ENDPOINTS,
             flip_flops=DEFAULT_FLIP_FLOPS):
    liberty = Path(liberty).resolve()
    design = Path(design).resolve()
    out = Path(out).resolve()
    if not IDENTIFIER.match(top):
        raise MapcheckError(f"top {top!r} is not a plain Verilog name")
    if not design.is_file():
        raise MapcheckError(f"design {design} is missing")
    library = library_cells(liberty)
    require_tool("yosys")
    require_tool("sta")
    out.mkdir(parents=True, exist_ok=True)

    netlist = run_yosys(liberty, design, top, out)
    counts = check_netlist_file(netlist, top, library.cells)
    flops = count_flip_flops(counts, library, flip_flops, source=f"mapped netlist {netlist}")
    timing = check_sta_log(run_sta(liberty, netlist, top, out), endpoints)

    report = report_text(liberty, design, top, counts, flops, timing)
    (out / "report.txt").write_text(report)
    return counts, timing, report


# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

def add_arguments(parser):
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="library to map onto")
    parser.add_argument("--design", default=DEFAULT_DESIGN, help="Verilog of the design")
    parser.add_argument("--top", default=DEFAULT_TOP, help="top module")
    parser.add_argument("--out", default=DEFAULT_OUT, help="folder for scripts, logs and report")
    parser.add_argument("--endpoints", type=int, default=DEFAULT_ENDPOINTS,
                        help="number of endpoints that OpenSTA must time")
    parser.add_argument("--flip-flops", type=int, default=DEFAULT_FLIP_FLOPS,
                        help="number of flip-flops that the mapped design must hold")


def run(args):
    try:
        _, _, report = mapcheck(args.liberty, args.design, args.top, args.out, args.endpoints,
                                args.flip_flops)
    except MapcheckError as error:
        print(f"mapcheck: {error}", file=sys.stderr)
        return 1
    print(report, end="")
    return 0
