import re
import sys
from pathlib import Path

from adsel.cells import CellTableError, load_cells
from adsel.kit import KitError, kit_file
from adsel.template import ROOT

SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)


class AreaError(ValueError):
    pass


def macro_size(lef_text, macro, source):
    match = re.search(rf"^MACRO {re.escape(macro)}\s*$(.*?)^END {re.escape(macro)}\s*$", lef_text, re.M | re.S)
    if not match:
        raise AreaError(f"{source}: no MACRO {macro}")
    size = SIZE.search(match.group(1))
    if not size:
        raise AreaError(f"{source}: MACRO {macro} has no SIZE")
    return float(size.group(1)), float(size.group(2))


def kit_lef_path():
    return kit_file("libs.ref", "sky130_fd_sc_hd", "lef", "sky130_fd_sc_hd.lef")


def area_rows(lef_dir=ROOT / "build" / "lef", kit_lef=None):
    kit_lef = Path(kit_lef) if kit_lef else kit_lef_path()
    kit_text = kit_lef.read_text()
    rows = []
    for name, info in sorted(load_cells().items()):
        ours_path = Path(lef_dir) / f"{name}.lef"
        if not ours_path.is_file():
            continue
        w, h = macro_size(ours_path.read_text(), name, ours_path)
        hw, hh = macro_size(kit_text, info.hd_neighbour, kit_lef)
        rows.append((name, w, h, info.hd_neighbour, hw, hh))
    if not rows:
        raise AreaError(f"{lef_dir}: no cell LEF to read")
    return rows


def table(rows):
    lines = ["| cell | W x H (um) | area (um2) | hd neighbour | W x H (um) | area (um2) | ours / hd |",
             "|---|---|---|---|---|---|---|"]
    for name, w, h, hd, hw, hh in rows:
        lines.append(f"| {name} | {w:.2f} x {h:.2f} | {w * h:.2f} | {hd} | {hw:.2f} x {hh:.2f} | {hw * hh:.2f} "
                     f"| {w * h / (hw * hh):.2f} |")
    return "\n".join(lines)


def main():
    try:
        rows = area_rows()
    except (AreaError, CellTableError, KitError) as error:
        print(error, file=sys.stderr)
        return 1
    print("Cell areas from LEF SIZE: ours from build/lef, hd from the kit's LEF (python -m adsel.area)")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
