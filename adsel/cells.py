import csv
from dataclasses import dataclass
from pathlib import Path

from adsel.template import ROOT

COLUMNS = ["name", "output", "inputs", "function", "three_state", "hd_neighbour", "phase"]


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


def load_cells(path=ROOT / "cells" / "cells.csv"):
    cells = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise CellTableError(f"{path}:1: missing column(s) {', '.join(missing)}")
        for row in reader:
            try:
                info = CellInfo(row["name"].strip(), row["output"].strip(), tuple(row["inputs"].split()),
                                row["function"].strip(), row["three_state"].strip(), row["hd_neighbour"].strip(),
                                row["phase"].strip())
            except (ValueError, AttributeError, TypeError):
                raise CellTableError(f"{path}:{reader.line_num}: garbled row") from None
            cells[info.name] = info
    return cells
