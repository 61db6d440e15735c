import csv
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path

from adsel.template import display_path

ROOT = Path(__file__).resolve().parent.parent
# Device rows bottom to top: nmos, lower pmos (below the VPWR rail), upper pmos, nmos.
ROWS = ("nb", "pl", "pu", "nt")
# A band is a row, or p: one pfet strip across both pmos rows.
BANDS = ROWS + ("p",)
ROWS_OF = {"nb": ("nb",), "pl": ("pl",), "pu": ("pu",), "nt": ("nt",), "p": ("pl", "pu")}
GAP_LEVELS = ("gb.n", "gb.p", "gt.n", "gt.p")
# TABLE ROWS
# u counts half site pitches: node columns at even u, gate columns at odd u.
#   device  net=gate band u left right w_um, one finger
#   bar     net u u2 at=gap level, horizontal poly
#   pad     net u at=gap level, poly licon1 li1
#   li1     net u at u2 at2
#   met1    net u at u2 at2
#   mcon    net u at
#   pin     net u at, li1 pin square
# A pin's u counts hd li1 tracks in x, not half pitches.
ROW_KINDS = ("device", "bar", "pad", "li1", "met1", "mcon", "pin")
COLUMNS = ["row", "net", "band", "u", "at", "u2", "at2", "left", "right", "w_um"]
# LEVELS
#   nb pl pu nt p          band contact column at u
#   gb.n gb.p gt.n gt.p    poly contact row, bottom or top gap, nmos or pmos side
#   y:K                    hd li1 track K
#   rail.b rail.m rail.t   rails
LEVEL = re.compile(r"^(nb|pl|pu|nt|p|gb\.n|gb\.p|gt\.n|gt\.p|rail\.b|rail\.m|rail\.t|y:\d+)$")
NET = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")


class TopologyError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    band: str
    u: int
    gate: str
    left: str
    right: str
    w_um: float
    line: int


@dataclass(frozen=True)
class Item:
    """A bar, pad, li1, met1, mcon or pin row."""
    kind: str
    net: str
    u: int
    at: str
    u2: int
    at2: str
    line: int


@dataclass
class Topology:
    cell: str
    devices: list
    items: list
    path: Path = None

    def of(self, kind):
        return [i for i in self.items if i.kind == kind]


def _fail(path, line, message):
    raise TopologyError(f"{display_path(path)}:{line}: {message}")


def _int(text, path, line, what):
    try:
        return int(text)
    except (TypeError, ValueError):
        _fail(path, line, f"garbled {what} '{text}'")


def _level(text, path, line):
    if not LEVEL.match(text or ""):
        _fail(path, line, f"unknown level '{text}'")
    return text


def _net(text, path, line, what="net"):
    if not NET.match(text or ""):
        _fail(path, line, f"garbled {what} '{text}'")
    return text


def parse_row(row, path, line):
    kind = (row.get("row") or "").strip()
    if kind not in ROW_KINDS:
        _fail(path, line, f"unknown row kind '{kind}'")
    get = {c: (row.get(c) or "").strip() for c in COLUMNS}
    net = _net(get["net"], path, line)
    if kind == "device":
        if get["band"] not in BANDS:
            _fail(path, line, f"unknown band '{get['band']}'")
        u = _int(get["u"], path, line, "u")
        if u % 2 != 1:
            _fail(path, line, f"a gate sits at an odd u, not {u}")
        try:
            w = Decimal(get["w_um"])
        except InvalidOperation:
            _fail(path, line, f"garbled w_um '{get['w_um']}'")
        if not w.is_finite() or w <= 0:
            _fail(path, line, f"garbled w_um '{get['w_um']}'")
        return Device(get["band"], u, net, _net(get["left"], path, line, "left"),
                      _net(get["right"], path, line, "right"), float(w), line)
    u = _int(get["u"], path, line, "u")
    if kind in ("bar", "pad"):
        at = _level(get["at"], path, line)
        if at not in GAP_LEVELS:
            _fail(path, line, f"a {kind} sits at a gap level, not '{at}'")
        u2 = _int(get["u2"], path, line, "u2") if kind == "bar" else u
        return Item(kind, net, u, at, u2, at, line)
    at = _level(get["at"], path, line)
    if kind in ("li1", "met1"):
        return Item(kind, net, u, at, _int(get["u2"], path, line, "u2"), _level(get["at2"], path, line), line)
    return Item(kind, net, u, at, u, at, line)


def load_topology(cell, path=None):
    path = Path(path) if path else ROOT / "cells" / cell / "topology.csv"
    if not path.is_file():
        raise TopologyError(f"{display_path(path)}: no such topology table")
    devices, items = [], []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            _fail(path, 1, f"missing column(s) {', '.join(missing)}")
        for row in reader:
            if (row.get("row") or "").lstrip().startswith("#"):
                continue
            if None in row:
                _fail(path, reader.line_num, "more fields than columns")
            parsed = parse_row(row, path, reader.line_num)
            (devices if isinstance(parsed, Device) else items).append(parsed)
    if not devices:
        raise TopologyError(f"{display_path(path)}: no device rows")
    seen = {}
    for d in devices:
        for row in ROWS_OF[d.band]:
            key = (row, d.u)
            if key in seen:
                _fail(path, d.line, f"two devices at row {row} u {d.u} (line {seen[key]})")
            seen[key] = d.line
    return Topology(cell, devices, items, path)
