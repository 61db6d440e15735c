import argparse
import re
import sys
from pathlib import Path

from adsel.cells import CellTableError, load_cells
from adsel.template import ROOT, display_path

NETLIST_DIR = ROOT / "build" / "extracted"
KEYS = ("ad", "as", "pd", "ps")
# drain, gate, source and bulk, then the model
POSITIONAL = 5
# parasitic capacitors and resistors: a name, two nodes and a value
PASSIVE = ("c", "r")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18, None: 1.0}


class JunctionError(ValueError):
    pass


def spice_number(text):
    """The value of a plain SPICE number with at most one scale suffix, or None."""
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIX[match.group(2).lower() if match.group(2) else None]


def logical_lines(text):
    """(line number, text) of each statement with its '+' continuations joined on, comments and blank
    lines left out. A continuation with no statement before it comes as (line number, None)."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined or joined[-1][1] is None:
                joined.append((number, None))
            else:
                joined[-1] = (joined[-1][0], joined[-1][1] + " " + stripped[1:])
            continue
        joined.append((number, stripped))
    return joined


def read_device(line):
    """(name, {key: text}) of an X or M line, or a reason it can't be read."""
    name, *tokens = line.split()
    positional = []
    parameters = {}
    for token in tokens:
        if "=" not in token:
            if parameters:
                return f"'{token}' after the parameters"
            positional.append(token)
            continue
        key, _, value = token.partition("=")
        if not key or not value:
            return f"garbled parameter '{token}'"
        if key.lower() in parameters:
            return f"{key} given twice"
        parameters[key.lower()] = value
    if len(positional) != POSITIONAL:
        return f"{len(positional)} fields before the parameters where four nodes and a model were expected"
    return name, parameters


def check_netlist(path):
    """(device count, {key: least value}) of a netlist whose every device has positive ad, as, pd and
    ps. Any other netlist raises JunctionError with every problem found."""
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"{display_path(path)}: no such netlist, `make extracted` writes it")
    problems = []
    least = {}
    devices = 0
    for number, line in logical_lines(path.read_text(errors="replace")):
        where = f"{display_path(path)}:{number}"
        if line is None:
            problems.append(f"{where}: a continuation line with no line before it")
            continue
        if line.startswith("."):
            continue
        kind = line[0].lower()
        if kind in PASSIVE:
            fields = line.split()
            if len(fields) != 4 or spice_number(fields[3]) is None:
                problems.append(f"{where}: unreadable {kind.upper()} line: {line[:60]}")
            continue
        if kind not in ("x", "m"):
            problems.append(f"{where}: a line the check does not read: {line[:60]}")
            continue
        device = read_device(line)
        if isinstance(device, str):
            problems.append(f"{where}: unreadable device line: {device}")
            continue
        name, parameters = device
        devices += 1
        for key in KEYS:
            if key not in parameters:
                problems.append(f"{where}: {name} has no {key}")
                continue
            value = spice_number(parameters[key])
            if value is None:
                problems.append(f"{where}: {name} has {key}={parameters[key]}, not a number")
            elif value <= 0:
                problems.append(f"{where}: {name} has {key}={parameters[key]}, not above zero")
            else:
                least[key] = min(value, least.get(key, value))
    if not devices and not problems:
        problems.append(f"{display_path(path)}: no device (X or M line)")
    if problems:
        raise JunctionError("\n".join(problems))
    return devices, least


def summary(cell, path, devices, least):
    figures = " ".join(f"{key}={least[key]:g}" for key in KEYS)
    return f"{cell}: {devices} devices, each with ad, as, pd and ps above zero, least {figures} ({display_path(path)})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.junctions",
                                     description="Every device of each listed cell's extracted netlist has "
                                                 "ad, as, pd and ps above zero")
    parser.add_argument("--netlists", default=str(NETLIST_DIR), help="folder of CELL.spice")
    args = parser.parse_args(argv)
    try:
        cells = load_cells()
    except CellTableError as error:
        print(error, file=sys.stderr)
        return 1
    if not cells:
        print("junctions: FAIL: cells/cells.csv lists no cell", file=sys.stderr)
        return 1
    failed = False
    for cell in cells:
        path = Path(args.netlists) / f"{cell}.spice"
        try:
            devices, least = check_netlist(path)
        except (JunctionError, OSError) as error:
            failed = True
            for line in str(error).splitlines():
                print(f"junctions: FAIL: {line}", file=sys.stderr)
            continue
        print(summary(cell, path, devices, least))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
