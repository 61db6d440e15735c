import os
import re
import sys
from pathlib import Path

PROCESS = "sky130A"
# the kit's hd cell LEF, under the kit root
HD_CELL_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
# the kit's hd Liberty of one corner, by the corner's name
HD_LIBERTY = Path("libs.ref") / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__{corner}.lib"
MISSING = f"PDK_ROOT is not set (or has no {PROCESS}): export PDK_ROOT as the folder that holds {PROCESS}"


class KitError(ValueError):
    pass


def kit_root():
    """$PDK_ROOT/sky130A, refused with MISSING when PDK_ROOT is unset or holds no sky130A."""
    root = os.environ.get("PDK_ROOT", "").strip()
    if not root or not (Path(root) / PROCESS).is_dir():
        raise KitError(MISSING)
    return Path(root) / PROCESS


def kit_file(*parts):
    """A file under $PDK_ROOT/sky130A, refused when missing."""
    path = kit_root().joinpath(*parts)
    if not path.is_file():
        raise KitError(f"{path}: not in the kit under PDK_ROOT")
    return path


def hd_cell_lef():
    """The kit's hd cell LEF, refused when missing."""
    return kit_file(*HD_CELL_LEF.parts)


def hd_liberty(corner):
    """The kit's hd Liberty of a corner such as tt_025C_1v80, refused when missing."""
    return kit_file(*str(HD_LIBERTY).format(corner=corner).split("/"))


# LIBERTY SLICES
def group_body(text, start):
    """The text between the brace that opens after start and the one that closes it."""
    opening = text.find("{", start)
    if opening < 0:
        raise KitError("Liberty group with no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise KitError("Liberty group not closed")


def cell_text(path, cell):
    """A library holding the cell's group alone, so that the parser reads 60 kB, not the kit's 12 MB."""
    text = Path(path).read_text()
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not start:
        raise KitError(f"{path}: no cell {cell}")
    return f"library ({cell}) {{\n{start.group(0)} {{{group_body(text, start.end())}}}\n}}\n"


def main():
    try:
        kit_root()
    except KitError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
