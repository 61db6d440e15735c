import csv
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# FILES
def display_path(path):
    """A path below the working folder relative to it, any other as given."""
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except (ValueError, OSError):
        return str(path)


def write_whole(path, write):
    """Calls write(part) on a part file renamed to path once whole, so a failure leaves no file."""
    path = Path(path)
    part = path.with_name(path.name + ".part")
    try:
        write(part)
        part.replace(path)
    finally:
        part.unlink(missing_ok=True)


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
