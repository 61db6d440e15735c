import csv
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

LAYERS = {"diff", "poly", "licon1", "li1", "mcon", "met1", "nwell", "nsdm", "psdm", "hvtp",
          "npc", "areaid.standardc"}
KINDS = {"width", "spacing", "enclosure", "extension", "exact"}
SIDES = {"all", "opposite"}
DECKS = {"magic", "klayout", "both", "none"}
PERIPHERY, STANDARD_CELL = "periphery", "areaid.standardc"
CONTEXTS = {PERIPHERY, STANDARD_CELL}
COLUMNS = ["layer", "kind", "other_layer", "sides", "value_um", "kit_rule", "decks", "context"]
GRID = Decimal("0.005")
NUMBER = re.compile(r"^[0-9]+(\.[0-9]+)?$")
DEFAULT_TABLE = Path(__file__).resolve().parent.parent / "rules" / "sky130.csv"


class RuleTableError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    layer: str
    kind: str
    other_layer: str
    sides: str
    value: float
    kit_rule: str
    decks: str
    line: int
    context: str = PERIPHERY
    source: str = ""  # the table's path, for messages

    @property
    def key(self):
        return (self.layer, self.kind, self.other_layer, self.sides)


class Rules:
    """Rules keyed by (layer, kind, other_layer, sides) in one context.

    A periphery row holds everywhere. A row of another context (areaid.standardc) takes its place
    inside that context's area, as the kit's standard-cell rules do."""

    def __init__(self, rules, source="rules", context=PERIPHERY):
        self.source = source
        self.context = context
        self._by_key = {}
        for rule in rules:
            self._by_key[rule.key + (rule.context,)] = rule

    def inside(self, context):
        """The same table read where context applies."""
        if context not in CONTEXTS:
            raise KeyError(f"{self.source}: unknown context '{context}'")
        return Rules(self._by_key.values(), self.source, context)

    def __iter__(self):
        return iter(sorted(self._by_key.values(), key=lambda r: r.line))

    def __len__(self):
        return len(self._by_key)

    def rule(self, layer, kind, other="", sides="all"):
        key = (layer, kind, other, sides)
        found = self._by_key.get(key + (self.context,)) or self._by_key.get(key + (PERIPHERY,))
        if found is None:
            raise KeyError(f"{self.source}: no rule ({layer}, {kind}, {other or '-'}, {sides})"
                           + ("" if self.context == PERIPHERY else f" in {self.context} or the periphery"))
        return found

    def __call__(self, layer, kind, other="", sides="all"):
        return self.rule(layer, kind, other, sides).value


def _fail(path, line, message):
    raise RuleTableError(f"{path}:{line}: {message}")


def parse_rule(row, path, line):
    missing = [c for c in COLUMNS if row.get(c) is None]
    if missing:
        _fail(path, line, f"missing column(s) {', '.join(missing)}")
    layer, kind, other, sides = (row[c].strip() for c in ("layer", "kind", "other_layer", "sides"))
    decks, context = row["decks"].strip(), row["context"].strip()
    if layer not in LAYERS:
        _fail(path, line, f"unknown layer '{layer}'")
    if kind not in KINDS:
        _fail(path, line, f"unknown kind '{kind}'")
    if other and other not in LAYERS:
        _fail(path, line, f"unknown other_layer '{other}'")
    if kind in ("spacing", "enclosure", "extension") and not other:
        _fail(path, line, f"a {kind} rule needs other_layer")
    # A width with other_layer is the width where that layer crosses it (a transistor's width).
    if kind == "exact" and other:
        _fail(path, line, f"a {kind} rule takes no other_layer")
    if sides not in SIDES:
        _fail(path, line, f"unknown sides '{sides}'")
    if decks not in DECKS:
        _fail(path, line, f"unknown deck '{decks}'")
    if context not in CONTEXTS:
        _fail(path, line, f"unknown context '{context}'")
    text = row["value_um"].strip()
    if not NUMBER.match(text):
        _fail(path, line, f"garbled number '{text}'")
    value = Decimal(text)
    if value == 0 and kind in ("width", "spacing", "exact"):
        _fail(path, line, f"a {kind} of 0 um is no rule")
    if value % GRID != 0:
        _fail(path, line, f"value {text} um is off the {GRID} um grid")
    kit_rule = row["kit_rule"].strip()
    if not kit_rule:
        _fail(path, line, "empty kit_rule")
    return Rule(layer, kind, other, sides, float(value), kit_rule, decks, line, context, str(path))


def load_rules(path=DEFAULT_TABLE):
    path = Path(path)
    if not path.is_file():
        raise RuleTableError(f"{path}: no such rule table")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [c for c in COLUMNS if c not in header]
        if missing:
            _fail(path, 1, f"missing column(s) {', '.join(missing)}")
        seen = {}
        rules = []
        for row in reader:
            line = reader.line_num
            if None in row:
                _fail(path, line, "more fields than columns")
            rule = parse_rule(row, path, line)
            key = rule.key + (rule.context,)
            if key in seen:
                _fail(path, line, f"duplicate of line {seen[key]} for {key}")
            seen[key] = line
            rules.append(rule)
    if not rules:
        raise RuleTableError(f"{path}: no rules")
    return Rules(rules, str(path))
