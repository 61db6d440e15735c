import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from adsel.template import ROOT, display_path

LIMITS = ROOT / "signoff" / "adsel_sc_dh.limits.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def load_corners(path=LIMITS):
    """The [[corner]] entries of the locked limits file."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CornerError(f"{display_path(path)}: {error}") from None
    corners = []
    for entry in entries:
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"{display_path(path)}: a [[corner]] lacks name, process, vdd or temp") from None
    if not corners:
        raise CornerError(f"{display_path(path)}: no [[corner]]")
    return corners


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv != ["names"]:
        print("usage: python3 -m adsel.corners names", file=sys.stderr)
        return 2
    try:
        print(" ".join(corner.name for corner in load_corners()))
    except CornerError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
