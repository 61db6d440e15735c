import os
import sys
from pathlib import Path

PROCESS = "sky130A"
# the kit's hd cell LEF, under the kit root
HD_CELL_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "lef" / "sky130_fd_sc_hd.lef"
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


def main():
    try:
        kit_root()
    except KitError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
