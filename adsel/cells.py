"""The library's cell list, cells/cells.csv: pins, logic function and hd neighbour of each cell.

function and three_state are Liberty expressions: the output drives function unless three_state is
true, when it floats (high impedance).
"""
import csv
from dataclasses import dataclass
from pathlib import Path

from adsel.template import ROOT

COLUMNS = ["name", "output", "inputs", "function", "three_state", "hd_neighbour", "phase"]


class CellTableError(ValueError):
    """cells/cells.csv cannot be used; the message names the line."""


@dataclass(frozen=True)
class CellInfo:
    name: str
    output: str
    inputs: tuple
    function: str
    three_state: str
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
