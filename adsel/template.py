import csv
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class TableError(ValueError):
    pass


def _read(path, key_column, parse):
    values = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        for row in reader:
            try:
                values[row[key_column].strip()] = parse(row)
            except (InvalidOperation, ValueError, TypeError, AttributeError, KeyError):
                raise TableError(f"{path}:{reader.line_num}: garbled row") from None
    return values


def load_template(path=ROOT / "tech" / "template.csv"):
    return _read(path, "key", lambda row: float(Decimal(row["value_um"].strip())))


def load_layers(path=ROOT / "tech" / "layers.csv"):
    return _read(path, "name", lambda row: (int(row["gds_layer"]), int(row["gds_datatype"])))
