import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from adsel.kit import KitError, hd_cell_lef
from adsel.template import ROOT, display_path

COLUMNS = ["name", "output", "inputs", "function", "three_state", "hd_neighbour", "phase"]
# the phases of the cell list, in the order the cells are drawn
PHASES = ("central", "full set", "release")
# a Liberty expression: pin names, the constants 0 and 1, ! ' & * | + ^ and brackets
EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")
CELLS_DIR = ROOT / "cells"
# built views of one cell each, by folder under build/ and file suffix
BUILT_VIEWS = (("gds", ".gds"), ("lef", ".lef"), ("verilog", ".v"))
# build/lef holds the site LEF beside the cells' LEF
SITE_LEF = "adsel_dh_site.lef"


class CellTableError(ValueError):
    pass


@dataclass(frozen=True)
class CellInfo:
    name: str
    output: str
    inputs: tuple
    function: str  # Liberty expression
    three_state: str  # Liberty expression, output high impedance when true
    hd_neighbour: str
    phase: str
    line: int = 0
    table: str = ""  # cells.csv as shown in messages

    @property
    def pins(self):
        return (*self.inputs, self.output)


def load_cells(path=CELLS_DIR / "cells.csv"):
    if not Path(path).is_file():
        raise CellTableError(f"{display_path(path)}: no such cell table")
    cells = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise CellTableError(f"{display_path(path)}:1: missing column(s) {', '.join(missing)}")
        for row in reader:
            try:
                info = CellInfo(row["name"].strip(), row["output"].strip(), tuple(row["inputs"].split()),
                                row["function"].strip(), row["three_state"].strip(), row["hd_neighbour"].strip(),
                                row["phase"].strip(), reader.line_num, display_path(path))
            except (ValueError, AttributeError, TypeError):
                raise CellTableError(f"{display_path(path)}:{reader.line_num}: garbled row") from None
            if not info.name:
                raise CellTableError(f"{display_path(path)}:{reader.line_num}: a row with no name")
            if info.name in cells:
                raise CellTableError(f"{display_path(path)}:{reader.line_num}: {info.name} is listed twice "
                                     f"(line {cells[info.name].line})")
            problem = row_problem(info)
            if problem:
                raise CellTableError(f"{display_path(path)}:{reader.line_num}: {info.name}: {problem}")
            cells[info.name] = info
    return cells


# EXPRESSIONS
def evaluate(expression, levels):
    """A Liberty expression's value, 0 or 1, for {pin: level}. Inversion binds first, then ^, & and |;
    a space between operands is &."""
    tokens, position = [], 0
    text = expression.strip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"{expression!r}: not a Liberty expression")
        tokens.append(match.group(1) or match.group(2) or match.group(3))
        position = match.end()
    tokens.append(None)
    at = 0

    def peek():
        return tokens[at]

    def take():
        nonlocal at
        at += 1
        return tokens[at - 1]

    def operand():
        token = take()
        if token == "!":
            value = 1 - operand()
        elif token == "(":
            value = either()
            if take() != ")":
                raise ValueError(f"{expression!r}: a '(' that is not closed")
        elif token in ("0", "1"):
            value = int(token)
        elif token and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in levels:
                raise ValueError(f"{expression!r}: no level for {token}")
            value = levels[token]
        else:
            raise ValueError(f"{expression!r}: {token or 'the end'} where an operand should be")
        while peek() == "'":
            take()
            value = 1 - value
        return value

    def exclusive():
        value = operand()
        while peek() == "^":
            take()
            value ^= operand()
        return value

    def both():
        value = exclusive()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", ")")):
            if peek() in ("&", "*"):
                take()
            value &= exclusive()
        return value

    def either():
        value = both()
        while peek() in ("|", "+"):
            take()
            value |= both()
        return value

    value = either()
    if peek() is not None:
        raise ValueError(f"{expression!r}: {peek()} left over")
    return value


# ROW CHECKS
def expression_names(text):
    """The pin names of a Liberty expression, refused (ValueError) where a character is none of its tokens."""
    names, position, depth = [], 0, 0
    text = text.rstrip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match:
            raise ValueError(f"{text[position:].strip()[:1]!r} is not part of a Liberty expression")
        name, _, operator = match.groups()
        if name:
            names.append(name)
        depth += {"(": 1, ")": -1}.get(operator, 0)
        if depth < 0:
            raise ValueError("a ')' with no '(' before it")
        position = match.end()
    if depth:
        raise ValueError("a '(' that is not closed")
    return names


def row_problem(info):
    """Why a row of the cell list can't build, or None."""
    if not info.output or not info.inputs:
        return "needs an output and at least one input"
    if len(set(info.pins)) != len(info.pins):
        return f"a pin is named twice in {' '.join(info.pins)}"
    for column in ("function", "three_state"):
        text = getattr(info, column)
        if column == "function" and not text:
            return "no function"
        try:
            names = expression_names(text)
        except ValueError as error:
            return f"{column} {text!r}: {error}"
        strangers = [name for name in dict.fromkeys(names) if name not in info.inputs]
        if strangers:
            return (f"{column} {text!r} names {', '.join(strangers)}, not an input of the cell "
                    f"({' '.join(info.inputs)})")
    if info.phase not in PHASES:
        return f"phase {info.phase!r} is not one of {', '.join(PHASES)}"
    if not info.hd_neighbour:
        return "no hd_neighbour"
    return None


def kit_macros(lef=None):
    """The MACRO names of the kit's hd cell LEF."""
    lef = Path(lef) if lef else hd_cell_lef()
    if not lef.is_file():
        raise CellTableError(f"{lef}: no hd LEF")
    macros = set(re.findall(r"^MACRO\s+(\S+)\s*$", lef.read_text(), re.M))
    if not macros:
        raise CellTableError(f"{lef}: no MACRO in the hd LEF")
    return macros


# FOLDERS AND ROWS
def topology_path(name, cells_dir=CELLS_DIR):
    return Path(cells_dir) / name / "topology.csv"


def _no_row(name, cells_dir):
    return CellTableError(f"{display_path(topology_path(name, cells_dir))}:1: {name} has no row in "
                          f"{display_path(Path(cells_dir) / 'cells.csv')}")


def _no_folder(info, cells_dir):
    return CellTableError(f"{display_path(Path(cells_dir) / 'cells.csv')}:{info.line}: {info.name} has no "
                          f"topology table {display_path(topology_path(info.name, cells_dir))}")


def cell_info(name, cells_dir=CELLS_DIR):
    """One cell's row, refused unless the cell has both its row and its folder."""
    cells = load_cells(Path(cells_dir) / "cells.csv")
    has_folder = topology_path(name, cells_dir).is_file()
    if name not in cells:
        if has_folder:
            raise _no_row(name, cells_dir)
        raise CellTableError(f"{display_path(Path(cells_dir) / 'cells.csv')}: no row for {name}, "
                             f"and no folder {display_path(Path(cells_dir) / name)}")
    if not has_folder:
        raise _no_folder(cells[name], cells_dir)
    return cells[name]


def check_cells(cells_dir=CELLS_DIR, hd_lef=None):
    """The cell list, each row with its folder and an hd neighbour the kit has, and each folder with its row."""
    cells = load_cells(Path(cells_dir) / "cells.csv")
    try:
        macros = kit_macros(hd_lef)
    except KitError as error:
        raise CellTableError(str(error)) from None
    for info in cells.values():
        if not topology_path(info.name, cells_dir).is_file():
            raise _no_folder(info, cells_dir)
        if info.hd_neighbour not in macros:
            raise CellTableError(f"{display_path(Path(cells_dir) / 'cells.csv')}:{info.line}: {info.name}: "
                                 f"hd_neighbour {info.hd_neighbour} is not a MACRO of the kit's hd LEF")
    for table in sorted(Path(cells_dir).glob("*/topology.csv")):
        if table.parent.name not in cells:
            raise _no_row(table.parent.name, cells_dir)
    return cells


# BUILT VIEWS
def stale_views(build_dir, names):
    """Built views under build_dir of cells not among names."""
    stale = []
    for folder, suffix in BUILT_VIEWS:
        for path in sorted((Path(build_dir) / folder).glob(f"*{suffix}")):
            if path.stem not in names and not (folder == "lef" and path.name == SITE_LEF):
                stale.append(path)
    return stale


def main(argv=None):
    parser = argparse.ArgumentParser(description="The cell list of cells/cells.csv, checked against the folders under cells/")
    parser.add_argument("action", nargs="?", default="check", choices=["check", "names", "prune", "prune-copies"],
                        help="check: stop on a folder with no row or a row with no folder; names: print the "
                             "listed cells; prune: remove built views of cells not listed; prune-copies: "
                             "remove the committed copies in lef/ and verilog/ of cells not listed")
    args = parser.parse_args(argv)
    table = CELLS_DIR / "cells.csv"
    try:
        cells = check_cells() if args.action != "names" else load_cells(table)
    except CellTableError as error:
        print(error, file=sys.stderr)
        return 1
    if args.action == "names":
        print("\n".join(cells))
    if args.action in ("prune", "prune-copies"):
        for path in stale_views(ROOT / "build" if args.action == "prune" else ROOT, cells):
            path.unlink()
            print(f"removed {display_path(path)}: {path.stem} is not listed in {display_path(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
