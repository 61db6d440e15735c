import argparse
import re
import sys
from pathlib import Path

from adsel.cells import CellTableError, load_cells
from adsel.kit import KitError, hd_cell_lef
from adsel.runs import over_limit, pending_problems, read_pending
from adsel.template import ROOT

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
LEF_DIR = ROOT / "build" / "lef"
PENDING = ROOT / "signoff" / "pending"
PENDING_PREFIX = "adsel:area:"
# the price of balance in area, against hd's
AREA_LIMIT = 1.25


class AreaError(ValueError):
    pass


def macro_size(lef_text, macro, source):
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not match:
        raise AreaError(f"{source}: no MACRO {macro}")
    size = SIZE.search(match.group(1))
    if not size:
        raise AreaError(f"{source}: MACRO {macro} has no SIZE")
    width, height = float(size.group(1)), float(size.group(2))
    if width <= 0 or height <= 0:
        raise AreaError(f"{source}: MACRO {macro} has SIZE {width} BY {height}")
    return width, height


def area_rows(cells, lef_dir=LEF_DIR, kit_lef=None):
    """(cell, width, height, hd neighbour, its width, its height) of each listed cell. A missing LEF fails."""
    kit_lef = Path(kit_lef) if kit_lef else hd_cell_lef()
    kit_text = kit_lef.read_text()
    rows = []
    for name, info in sorted(cells.items()):
        ours_path = Path(lef_dir) / f"{name}.lef"
        if not ours_path.is_file():
            raise AreaError(f"{ours_path}: no LEF of {name}, `make views-built` writes it")
        w, h = macro_size(ours_path.read_text(), name, ours_path)
        hw, hh = macro_size(kit_text, info.hd_neighbour, kit_lef)
        rows.append((name, w, h, info.hd_neighbour, hw, hh))
    if not rows:
        raise AreaError("cells/cells.csv lists no cell")
    return rows


def short_name(cell):
    return cell.split("__", 1)[-1]


def judged(rows):
    """{cell: (past the allowance, text)} for the pending check."""
    found = {}
    for name, w, h, hd, hw, hh in rows:
        past = over_limit(w * h, hw * hh, AREA_LIMIT)
        found[short_name(name)] = (past, f"{w * h:.2f} um2 is {w * h / (hw * hh):.3f} times {hd}'s {hw * hh:.2f}, "
                                         f"{'past' if past else 'within'} {AREA_LIMIT:.2f}")
    return found


def table(rows):
    lines = ["| cell | W x H (um) | area (um2) | hd neighbour | W x H (um) | area (um2) | ours / hd | allowance |",
             "|---|---|---|---|---|---|---|---|"]
    for name, w, h, hd, hw, hh in rows:
        past = over_limit(w * h, hw * hh, AREA_LIMIT)
        lines.append(f"| {name} | {w:.2f} x {h:.2f} | {w * h:.2f} | {hd} | {hw:.2f} x {hh:.2f} | {hw * hh:.2f} "
                     f"| {w * h / (hw * hh):.2f} | {'past' if past else 'within'} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.area")
    parser.add_argument("--pending", default=str(PENDING))
    args = parser.parse_args(argv)
    try:
        rows = area_rows(load_cells())
        pending = read_pending(args.pending)
    except (AreaError, CellTableError, KitError, FileNotFoundError) as error:
        print(error, file=sys.stderr)
        return 1
    print("Cell areas from LEF SIZE: ours from build/lef, hd from the kit's LEF (python -m adsel.area). A cell "
          f"over {AREA_LIMIT:.2f} times its hd neighbour's area needs its {PENDING_PREFIX}CELL row on signoff/pending.")
    print(table(rows))
    problems = pending_problems(PENDING_PREFIX, judged(rows), pending)
    for text in problems:
        print(f"area: FAIL: {text}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
