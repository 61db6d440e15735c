"""Load the double-height template facts (tech/template.csv) and the kit's GDS layer map (tech/layers.csv)."""
import csv
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(ValueError):
    """A tech table that cannot be used; the message names the file and line."""


def load_template(path=ROOT / "tech" / "template.csv"):
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                values[row["key"].strip()] = float(Decimal(row["value_um"].strip()))
            except (InvalidOperation, AttributeError, KeyError):
                raise TableError(f"{path}:{reader.line_num}: garbled row") from None
    return values


def load_layers(path=ROOT / "tech" / "layers.csv"):
    layers = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                layers[row["name"].strip()] = (int(row["gds_layer"]), int(row["gds_datatype"]))
            except (ValueError, TypeError, KeyError):
                raise TableError(f"{path}:{reader.line_num}: garbled row") from None
    return layers
