import argparse
import json
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

from adsel.cells import CellTableError, load_cells
from adsel.draw import STAMP, nm
from adsel.invariants import STAND_INS, UnreadableCell, stand_in
from adsel.rules import GRID, LAYERS, PERIPHERY, STANDARD_CELL, RuleTableError, load_rules
from adsel.runs import commit_name, read_pending
from adsel.template import ROOT, display_path, load_layers

CONFIG = "signoff/proof.toml"
CONFIG_PATH = ROOT / CONFIG
GDS_DIR = ROOT / "build" / "proof" / "gds"
CELL_GDS_DIR = ROOT / "build" / "gds"
TOOL = "tool:"
REPORT_JSON = ROOT / "build" / "signoff" / "proof" / "report.json"
REPORT_MD = ROOT / "build" / "reports" / "rule-proof.md"
PENDING = ROOT / "signoff" / "pending"
PENDING_PREFIX = "adsel:proof:"
AT_CELL = "adsel_proof_at"
PAST_PREFIX = "adsel_proof_past_"
DECKS = ("magic", "klayout")
DECK_NAMES = {"Magic": "magic", "KLayout": "klayout"}
# Shapes stand 3 um apart, so a marker within half that of a shape belongs to it alone.
SEPARATION = 3000


class ProofError(RuntimeError):
    pass


# GEOMETRY
# Boxes are (x0, y0, x1, y1) in integer nm.
def grow(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def hull(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes),
            max(b[2] for b in boxes), max(b[3] for b in boxes))


def square(x, y, side):
    return (x, y, x + side, y + side)


def centred(box, width, height, grid):
    """A width x height box on box's centre, snapped down to the grid where it can't sit exactly."""
    x0 = (box[0] + box[2] - width) // 2 // grid * grid
    y0 = (box[1] + box[3] - height) // 2 // grid * grid
    return (x0, y0, x0 + width, y0 + height)


class Dims:
    """Every rule value in nm, and the shapes' surroundings drawn from them.

    kind is the implant of the device diffusion that sd(), fet() and diff_contact() draw: "n" for
    nsdm, "p" for psdm."""

    def __init__(self, rules, kind="n"):
        rule = lambda *key: nm(rules(*key))
        self.kind = kind
        self.grid = nm(float(GRID))
        self.diff_width, self.diff_spacing = rule("diff", "width"), rule("diff", "spacing", "diff")
        self.transistor_width = rule("diff", "width", "poly")
        self.nwell_enclosure = rule("nwell", "enclosure", "diff")
        self.diff_extension, self.endcap = rule("diff", "extension", "poly"), rule("poly", "extension", "diff")
        self.poly_width, self.poly_spacing = rule("poly", "width"), rule("poly", "spacing", "poly")
        self.licon, self.diff_enclosure = rule("licon1", "exact"), rule("diff", "enclosure", "licon1")
        self.diff_enclosure_opposite = rule("diff", "enclosure", "licon1", "opposite")
        self.poly_enclosure = rule("poly", "enclosure", "licon1")
        self.poly_enclosure_opposite = rule("poly", "enclosure", "licon1", "opposite")
        self.npc_enclosure, self.npc_width = rule("npc", "enclosure", "licon1"), rule("npc", "width")
        self.nsdm_enclosure, self.psdm_enclosure = rule("nsdm", "enclosure", "diff"), rule("psdm", "enclosure", "diff")
        self.nwell_width = rule("nwell", "width")
        self.nsdm_width, self.psdm_width = rule("nsdm", "width"), rule("psdm", "width")
        self.hvtp_width = rule("hvtp", "width")
        self.nsdm_spacing, self.psdm_spacing = rule("nsdm", "spacing", "nsdm"), rule("psdm", "spacing", "psdm")
        self.li1_width = rule("li1", "width")
        self.li1_enclosure_opposite = rule("li1", "enclosure", "licon1", "opposite")
        self.mcon, self.met1_width = rule("mcon", "exact"), rule("met1", "width")
        self.met1_enclosure = rule("met1", "enclosure", "mcon")
        self.met1_enclosure_opposite = rule("met1", "enclosure", "mcon", "opposite")
        # Strips run one nwell width, which clears the li1 and met1 area rules.
        self.run = self.nwell_width

    # CONTEXTS
    def ndiff(self, box, enclosure=None):
        return [("diff", box), ("nsdm", grow(box, self.nsdm_enclosure if enclosure is None else enclosure))]

    def pdiff(self, box, enclosure=None):
        return [("diff", box), ("psdm", grow(box, self.psdm_enclosure if enclosure is None else enclosure))]

    @property
    def implant(self):
        return "nsdm" if self.kind == "n" else "psdm"

    @property
    def implant_enclosure(self):
        return self.nsdm_enclosure if self.kind == "n" else self.psdm_enclosure

    def sd(self, box, enclosure=None):
        """Device diffusion of this kind under its implant."""
        return self.ndiff(box, enclosure) if self.kind == "n" else self.pdiff(box, enclosure)

    def li_pad(self, cut):
        return ("li1", grow(cut, self.li1_enclosure_opposite))

    def diff_contact(self, cut, enclosure_x=None, enclosure_y=None):
        """licon1 on device diffusion with li1 over it."""
        enclosure_x = self.diff_enclosure if enclosure_x is None else enclosure_x
        enclosure_y = self.diff_enclosure_opposite if enclosure_y is None else enclosure_y
        return [("licon1", cut), self.li_pad(cut)] + self.sd(grow(cut, enclosure_x, enclosure_y))

    def npc_over(self, cut):
        side = max(cut[2] - cut[0] + 2 * self.npc_enclosure, self.npc_width)
        return ("npc", centred(cut, side, side, self.grid))

    def poly_contact(self, cut, enclosure_x=None, enclosure_y=None):
        enclosure_x = self.poly_enclosure if enclosure_x is None else enclosure_x
        enclosure_y = self.poly_enclosure_opposite if enclosure_y is None else enclosure_y
        poly = grow(cut, enclosure_x, enclosure_y)
        return [("licon1", cut), ("poly", poly), self.npc_over(cut), self.li_pad(cut)]

    def metal_stack(self, cut):
        """mcon on an li1 pad, met1 over it by the opposite-side enclosure and on one contact
        length past it, for m1.6."""
        met1 = grow(cut, self.met1_enclosure_opposite)
        met1 = met1[:3] + (met1[3] + self.mcon,)
        return [("mcon", cut), ("li1", grow(cut, self.li1_enclosure_opposite)), ("met1", met1)]

    def tap_box(self, x0, y0):
        # The table holds no tap rules: the tap reaches one contact width past its licon1
        # lengthwise, which covers licon.7.
        return (x0, y0, x0 + self.licon + 2 * self.diff_enclosure_opposite, y0 + 3 * self.licon)

    def tap(self, tap, implant):
        cut = centred(tap, self.licon, self.licon, self.grid)
        mcon = centred(tap, self.mcon, self.mcon, self.grid)
        enclosure = self.nsdm_enclosure if implant == "nsdm" else self.psdm_enclosure
        return ([("tap", tap), (implant, grow(tap, enclosure)), ("licon1", cut), self.li_pad(cut)]
                + [s for s in self.metal_stack(mcon) if s[0] != "li1"])

    def ptap_below(self, shapes):
        """A p tap under the shape, for latch-up (LU.2), clear of every implant in it."""
        box = hull(*(b for _, b in shapes))
        gap = self.psdm_enclosure + max(self.nsdm_spacing, self.psdm_spacing)
        size = self.tap_box(0, 0)
        tap = (box[0], box[1] - gap - size[3], box[0] + size[2], box[1] - gap)
        return self.tap(tap, "psdm")

    def nwell(self, content=None, x0=None, width=None):
        """An nwell with its ntap (nwell.4): around content, or width wide from x0."""
        if content is None:
            # the tap at the far side from x0, clear of an implant left of the well
            size = self.tap_box(0, 0)
            x1 = x0 + (width or max(self.nwell_width, size[2] + 2 * self.nwell_enclosure))
            well = (x0, 0, x1, max(size[3] + 2 * self.nwell_enclosure, self.nwell_width))
            tap = (x1 - self.nwell_enclosure - size[2], self.nwell_enclosure,
                   x1 - self.nwell_enclosure, self.nwell_enclosure + size[3])
        else:
            gap = max(self.diff_spacing, self.nsdm_enclosure + self.psdm_enclosure)
            size = self.tap_box(0, 0)
            tap = centred(content, size[2], size[3], self.grid)
            tap = (content[2] + gap, tap[1], content[2] + gap + size[2], tap[3])
            well = hull(grow(content, self.nwell_enclosure), grow(tap, self.nwell_enclosure))
            well = (well[0], well[1], max(well[2], well[0] + self.nwell_width),
                    max(well[3], well[1] + self.nwell_width))
        return [("nwell", well)] + self.tap(tap, "nsdm")

    def fet(self, width, extension=None, endcap=None, gate_x=0):
        extension = self.diff_extension if extension is None else extension
        endcap = self.endcap if endcap is None else endcap
        diff = (gate_x - extension, 0, gate_x + self.poly_width + extension, width)
        return self.sd(diff) + [("poly", (gate_x, -endcap, gate_x + self.poly_width, width + endcap))]


# SHAPES
# One drawing a rule key, given the value under test in nm.
def diff_width(dims, value):
    return dims.sd((0, 0, value, dims.run))


def diff_spacing_diff(dims, value):
    a, b = (0, 0, dims.diff_width, dims.run), (dims.diff_width + value, 0, 2 * dims.diff_width + value, dims.run)
    return [("diff", a), ("diff", b), (dims.implant, grow(hull(a, b), dims.implant_enclosure))]


def diff_spacing_nwell(dims, value):
    return dims.ndiff((0, 0, dims.diff_width, dims.run)) + dims.nwell(x0=dims.diff_width + value)


def nwell_enclosure_diff(dims, value):
    # bare p diffusion in the periphery, a pfet where the diffusion is a device's
    if dims.kind == "p":
        # one run tall, so that the nwell stays taller than its tap
        device = dims.fet(dims.run)
        pdiff = next(b for layer, b in device if layer == "diff")
        pdiff_shapes = device
    else:
        pdiff = (0, 0, dims.diff_width, dims.run)
        pdiff_shapes = dims.pdiff(pdiff)
    shapes = dims.nwell(content=pdiff)
    well = shapes[0][1]
    shapes[0] = ("nwell", (pdiff[0] - value, pdiff[1] - value, well[2], max(well[3], pdiff[3] + value)))
    return pdiff_shapes + shapes


def diff_extension_poly(dims, value):
    return dims.fet(dims.transistor_width, extension=value)


def diff_width_poly(dims, value):
    return dims.fet(value)


def poly_width(dims, value):
    return [("poly", (0, 0, value, dims.run))]


def poly_spacing_poly(dims, value):
    width = dims.poly_width
    return [("poly", (0, 0, width, dims.run)), ("poly", (width + value, 0, 2 * width + value, dims.run))]


def poly_spacing_diff(dims, value):
    x0 = dims.diff_width + value
    return dims.sd((0, 0, dims.diff_width, dims.run)) + [("poly", (x0, 0, x0 + dims.poly_width, dims.run))]


def poly_extension_diff(dims, value):
    return dims.fet(dims.transistor_width, endcap=value)


def licon_exact(dims, value):
    return dims.diff_contact(square(0, 0, value))


def licon_spacing_licon(dims, value):
    a, b = square(0, 0, dims.licon), square(dims.licon + value, 0, dims.licon)
    both = hull(a, b)
    pad = dims.licon + 2 * dims.li1_enclosure_opposite
    return ([("licon1", a), ("licon1", b), ("li1", grow(both, dims.li1_enclosure_opposite, (pad - dims.licon) // 2))]
            + dims.sd(grow(both, dims.diff_enclosure, dims.diff_enclosure_opposite)))


def diff_enclosure_licon(dims, value):
    return dims.diff_contact(square(0, 0, dims.licon), enclosure_x=value)


def diff_enclosure_licon_opposite(dims, value):
    return dims.diff_contact(square(0, 0, dims.licon), enclosure_y=value)


def licon_spacing_poly(dims, value):
    shapes = dims.fet(dims.transistor_width)
    gate_x0 = 0
    width = dims.transistor_width
    cut = centred((0, 0, 0, width), dims.licon, dims.licon, dims.grid)
    cut = (gate_x0 - value - dims.licon, cut[1], gate_x0 - value, cut[3])
    left = min(-dims.diff_extension, cut[0] - dims.diff_enclosure)
    gate = [s for s in shapes if s[0] == "poly"]
    shapes = dims.sd((left, 0, dims.poly_width + dims.diff_extension, width)) + gate
    return shapes + [("licon1", cut), dims.li_pad(cut)]


def poly_enclosure_licon(dims, value):
    return dims.poly_contact(square(0, 0, dims.licon), enclosure_x=value)


def poly_enclosure_licon_opposite(dims, value):
    return dims.poly_contact(square(0, 0, dims.licon), enclosure_y=value)


def licon_spacing_diff(dims, value):
    cut = square(0, 0, dims.licon)
    return dims.poly_contact(cut) + dims.sd((cut[2] + value, 0, cut[2] + value + dims.diff_width, dims.run))


def licon_spacing_psdm(dims, value):
    # psdm twice its enclosure past the p diffusion, so that the contact's spacing to psdm and to
    # the diffusion differ and a deck measuring either one shows which
    pdiff = (0, 0, dims.diff_width, dims.run)
    wide = 2 * dims.psdm_enclosure
    shapes = dims.pdiff(pdiff, enclosure=wide) + dims.nwell(content=pdiff)
    x1 = -wide - value
    cut = (x1 - dims.licon, (dims.run - dims.licon) // 2, x1, (dims.run + dims.licon) // 2)
    return shapes + dims.poly_contact(cut)


def licon_spacing_npc(dims, value):
    cut = square(0, 0, dims.licon)
    npc = (cut[2] + value, 0, cut[2] + value + dims.npc_width, dims.npc_width)
    return dims.diff_contact(cut) + [("npc", npc)]


def npc_enclosure_licon(dims, value):
    cut = square(0, 0, dims.licon)
    shapes = dims.poly_contact(cut)
    npc = shapes[2][1]
    x1 = max(cut[0] - value + dims.npc_width, cut[2] + dims.npc_enclosure)
    shapes[2] = ("npc", (cut[0] - value, npc[1], x1, npc[3]))
    return shapes


def one_strip(layer):
    return lambda dims, value: [(layer, (0, 0, value, dims.run))]


def two_strips(layer, width_key):
    def draw(dims, value):
        w = getattr(dims, width_key)
        return [(layer, (0, 0, w, dims.run)), (layer, (w + value, 0, 2 * w + value, dims.run))]
    return draw


def sdm_enclosure_diff(implant):
    def draw(dims, value):
        box = (0, 0, dims.diff_width, dims.run)
        if implant == "nsdm":
            return dims.ndiff(box, enclosure=value)
        return dims.pdiff(box, enclosure=value) + dims.nwell(content=box)
    return draw


def nwell_width(dims, value):
    return dims.nwell(x0=0, width=value)


def nwell_spacing_nwell(dims, value):
    return dims.nwell(x0=0, width=dims.nwell_width) + dims.nwell(x0=dims.nwell_width + value, width=dims.nwell_width)


def li_enclosure_licon_opposite(dims, value):
    # Left side flush and the right side long: only the vertical pair can meet the rule.
    cut = square(0, 0, dims.licon)
    li = (cut[0], cut[1] - value, cut[2] + dims.li1_width, cut[3] + value)
    return [("licon1", cut), ("li1", li)] + dims.sd(grow(cut, dims.diff_enclosure, dims.diff_enclosure_opposite))


def mcon_exact(dims, value):
    return dims.metal_stack(square(0, 0, value))


def mcon_spacing_mcon(dims, value):
    a, b = square(0, 0, dims.mcon), square(dims.mcon + value, 0, dims.mcon)
    both = hull(a, b)
    return [("mcon", a), ("mcon", b), ("li1", grow(both, dims.li1_enclosure_opposite)),
            ("met1", grow(both, dims.met1_enclosure_opposite))]


def met1_enclosure_mcon(dims, value):
    # met1 runs on one contact length past the cut, for m1.6.
    cut = square(0, 0, dims.mcon)
    stack = [s for s in dims.metal_stack(cut) if s[0] != "met1"]
    opposite = dims.met1_enclosure_opposite
    return stack + [("met1", (cut[0] - value, cut[1] - opposite, cut[2] + value, cut[3] + opposite + dims.mcon))]


def met1_enclosure_mcon_opposite(dims, value):
    cut = square(0, 0, dims.mcon)
    stack = [s for s in dims.metal_stack(cut) if s[0] != "met1"]
    side = dims.met1_enclosure
    return stack + [("met1", (cut[0] - side, cut[1] - value, cut[2] + side, cut[3] + value + dims.mcon))]


SHAPES = {
    ("diff", "width", "", "all"): diff_width,
    ("diff", "width", "poly", "all"): diff_width_poly,
    ("diff", "spacing", "diff", "all"): diff_spacing_diff,
    ("diff", "spacing", "nwell", "all"): diff_spacing_nwell,
    ("nwell", "enclosure", "diff", "all"): nwell_enclosure_diff,
    ("diff", "extension", "poly", "all"): diff_extension_poly,
    ("poly", "width", "", "all"): poly_width,
    ("poly", "spacing", "poly", "all"): poly_spacing_poly,
    ("poly", "spacing", "diff", "all"): poly_spacing_diff,
    ("poly", "extension", "diff", "all"): poly_extension_diff,
    ("licon1", "exact", "", "all"): licon_exact,
    ("licon1", "spacing", "licon1", "all"): licon_spacing_licon,
    ("diff", "enclosure", "licon1", "all"): diff_enclosure_licon,
    ("diff", "enclosure", "licon1", "opposite"): diff_enclosure_licon_opposite,
    ("licon1", "spacing", "poly", "all"): licon_spacing_poly,
    ("poly", "enclosure", "licon1", "all"): poly_enclosure_licon,
    ("poly", "enclosure", "licon1", "opposite"): poly_enclosure_licon_opposite,
    ("licon1", "spacing", "diff", "all"): licon_spacing_diff,
    ("licon1", "spacing", "psdm", "all"): licon_spacing_psdm,
    ("licon1", "spacing", "npc", "all"): licon_spacing_npc,
    ("npc", "enclosure", "licon1", "all"): npc_enclosure_licon,
    ("npc", "width", "", "all"): one_strip("npc"),
    ("npc", "spacing", "npc", "all"): two_strips("npc", "npc_width"),
    ("nsdm", "enclosure", "diff", "all"): sdm_enclosure_diff("nsdm"),
    ("psdm", "enclosure", "diff", "all"): sdm_enclosure_diff("psdm"),
    ("nsdm", "width", "", "all"): one_strip("nsdm"),
    ("nsdm", "spacing", "nsdm", "all"): two_strips("nsdm", "nsdm_width"),
    ("psdm", "width", "", "all"): one_strip("psdm"),
    ("psdm", "spacing", "psdm", "all"): two_strips("psdm", "psdm_width"),
    ("hvtp", "width", "", "all"): one_strip("hvtp"),
    ("hvtp", "spacing", "hvtp", "all"): two_strips("hvtp", "hvtp_width"),
    ("nwell", "width", "", "all"): nwell_width,
    ("nwell", "spacing", "nwell", "all"): nwell_spacing_nwell,
    ("li1", "width", "", "all"): one_strip("li1"),
    ("li1", "spacing", "li1", "all"): two_strips("li1", "li1_width"),
    ("li1", "enclosure", "licon1", "opposite"): li_enclosure_licon_opposite,
    ("mcon", "exact", "", "all"): mcon_exact,
    ("mcon", "spacing", "mcon", "all"): mcon_spacing_mcon,
    ("met1", "width", "", "all"): one_strip("met1"),
    ("met1", "spacing", "met1", "all"): two_strips("met1", "met1_width"),
    ("met1", "enclosure", "mcon", "all"): met1_enclosure_mcon,
    ("met1", "enclosure", "mcon", "opposite"): met1_enclosure_mcon_opposite,
}


# DEVICE CONTEXTS
@dataclass(frozen=True)
class Context:
    name: str      # the periphery, or the device drawn under areaid.standardc
    rules: str     # the rule table's context
    kind: str      # implant of the device diffusion
    label: str     # as the report shows it


PERIPHERY_CONTEXT = Context("periphery", PERIPHERY, "n", "periphery")
CELL_CONTEXTS = (
    Context("nfet_01v8", STANDARD_CELL, "n", "nfet_01v8 in areaid.standardc"),
    Context("pfet_01v8_hvt", STANDARD_CELL, "p", "pfet_01v8_hvt in areaid.standardc, under hvtp"),
)
# Rows whose shapes hold diffusion, and the device kinds that diffusion can belong to. Every diffusion of the
# cells is a transistor's, and the decks type diffusion by its device, so these rows are drawn
# again as each device of the cells.
BOTH, N_ONLY, P_ONLY = ("n", "p"), ("n",), ("p",)
DEVICE_KINDS = {
    ("diff", "width", "", "all"): BOTH,
    ("diff", "width", "poly", "all"): BOTH,
    ("diff", "spacing", "diff", "all"): BOTH,
    ("diff", "spacing", "nwell", "all"): N_ONLY,
    ("nwell", "enclosure", "diff", "all"): P_ONLY,
    ("diff", "extension", "poly", "all"): BOTH,
    ("poly", "spacing", "diff", "all"): BOTH,
    ("poly", "extension", "diff", "all"): BOTH,
    ("licon1", "exact", "", "all"): BOTH,
    ("licon1", "spacing", "licon1", "all"): BOTH,
    ("diff", "enclosure", "licon1", "all"): BOTH,
    ("diff", "enclosure", "licon1", "opposite"): BOTH,
    ("licon1", "spacing", "poly", "all"): BOTH,
    # A poly contact licon.14 from p diffusion stands inside psdm's psd.5a enclosure and breaks
    # licon.9, so licon.14 binds on n diffusion only.
    ("licon1", "spacing", "diff", "all"): N_ONLY,
    ("licon1", "spacing", "psdm", "all"): P_ONLY,
    ("licon1", "spacing", "npc", "all"): BOTH,
    ("nsdm", "enclosure", "diff", "all"): N_ONLY,
    ("psdm", "enclosure", "diff", "all"): P_ONLY,
    ("li1", "enclosure", "licon1", "opposite"): BOTH,
}


def contexts_of(rule, rules):
    """The contexts a row is drawn in: a periphery row in the periphery, and in the cells' device
    contexts unless an areaid.standardc row of the same key takes its place there."""
    cells = [c for c in CELL_CONTEXTS if c.kind in DEVICE_KINDS.get(rule.key, ())]
    if rule.context == STANDARD_CELL:
        if not cells:
            raise ProofError(f"{rules.source}:{rule.line}: the proof draws no device context for {rule.key} "
                             f"under {STANDARD_CELL}")
        return cells
    replaced = any(other.key == rule.key and other.context == STANDARD_CELL for other in rules)
    return [PERIPHERY_CONTEXT] + ([] if replaced else cells)


def surround(dims, context, shapes):
    """The shapes with what their context needs: a p tap beside n diffusion, and in the cells'
    contexts an nwell with its tap around p devices, hvtp over them, and areaid.standardc over all."""
    shapes = with_ptap(dims, shapes)
    if context.rules != STANDARD_CELL:
        return shapes
    if context.kind == "p":
        pdiff = [b for layer, b in shapes if layer == "diff"
                 and any(contains(p, b) for name, p in shapes if name == "psdm")]
        if not any(layer == "nwell" for layer, _ in shapes):
            shapes = shapes + dims.nwell(content=hull(*(b for _, b in shapes)))
        shapes = shapes + [("hvtp", grow(hull(*pdiff), dims.nwell_enclosure))]
    return shapes + [("areaid.standardc", hull(*(b for _, b in shapes)))]


# PLACEMENT
@dataclass
class Placed:
    rule: object
    variant: str          # "at", "below" or "above"
    value: int
    cell: str
    shapes: list
    box: tuple = None
    context: Context = PERIPHERY_CONTEXT

    @property
    def zone(self):
        return grow(self.box, SEPARATION // 2)


def past_values(rule, dims):
    value = nm(rule.value)
    if rule.kind == "exact":
        return [("below", value - dims.grid), ("above", value + dims.grid)]
    return [("below", value - dims.grid)]


def contains(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def with_ptap(dims, shapes):
    """Shapes with n diffusion get a p tap."""
    diffs = [b for layer, b in shapes if layer == "diff"]
    implants = [b for layer, b in shapes if layer == "nsdm"]
    if any(contains(n, b) for b in diffs for n in implants):
        return shapes + dims.ptap_below(shapes)
    return shapes


def cell_name(layer, context=PERIPHERY_CONTEXT):
    """The past cell of a layer, one per device context, so that each holds few markers of a rule."""
    name = PAST_PREFIX + layer.replace(".", "_")
    return name if context == PERIPHERY_CONTEXT else f"{name}_{context.name}"


def plan(rules):
    """Every proof shape, placed: at-rule shapes in one cell, past shapes in one cell a layer."""
    for rule in rules:
        if rule.key not in SHAPES:
            raise ProofError(f"{rules.source}:{rule.line}: the proof draws no shape for {rule.key}")
    contexts = {id(rule): contexts_of(rule, rules) for rule in rules}
    placed = []
    for rule in rules:
        for context in contexts[id(rule)]:
            try:
                dims = Dims(rules.inside(context.rules), context.kind)
            except KeyError as error:
                raise ProofError(f"the proof's contexts need a rule the table lacks: {error.args[0]}") from None
            draw = lambda value: surround(dims, context, SHAPES[rule.key](dims, value))
            placed.append(Placed(rule, "at", nm(rule.value), AT_CELL, draw(nm(rule.value)), context=context))
            for variant, value in past_values(rule, dims):
                placed.append(Placed(rule, variant, value, cell_name(rule.layer, context), draw(value),
                                     context=context))
    cursor = {}
    for item in placed:
        box = hull(*(b for _, b in item.shapes))
        x = cursor.get(item.cell, 0)
        dx, dy = x - box[0], -box[1]
        item.shapes = [(layer, (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)) for layer, b in item.shapes]
        item.box = (box[0] + dx, 0, box[2] + dx, box[3] + dy)
        cursor[item.cell] = item.box[2] + SEPARATION
    return placed


def listed_cells(path=CONFIG_PATH):
    """The cells the signoff configuration of the proof checks."""
    try:
        cells = tomllib.loads(Path(path).read_text())["library"]["cells"]
    except FileNotFoundError:
        raise ProofError(f"{display_path(path)}: no such configuration") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ProofError(f"{display_path(path)}: no [library] cells list ({error})") from None
    return cells


def compare_cells(drawn, listed, path=CONFIG_PATH):
    unlisted, undrawn = sorted(set(drawn) - set(listed)), sorted(set(listed) - set(drawn))
    if unlisted or undrawn:
        raise ProofError(f"{display_path(path)}: [library] cells differ from the drawn cells: "
                         f"not listed {', '.join(unlisted) or 'none'}, not drawn {', '.join(undrawn) or 'none'}")


def write_cells(placed, out_dir=GDS_DIR):
    layers = load_layers()
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = {}
    for item in placed:
        cell = cells.setdefault(item.cell, gdstk.Cell(item.cell))
        for layer, (x0, y0, x1, y1) in item.shapes:
            gds_layer, datatype = layers[layer]
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                     layer=gds_layer, datatype=datatype))
    for name, cell in cells.items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        library.write_gds(out_dir / f"{name}.gds", timestamp=STAMP)
    return sorted(cells)


# MARKERS
ITEM_TEXT = re.compile(r"^(Magic|KLayout): (\d+) of '(.*)' at (.*?)(?: and (\d+) more)?$")
PLACE = re.compile(r"\((-?\d+(?:\.\d+)?), (-?\d+(?:\.\d+)?)\)")


@dataclass
class Marker:
    cell: str
    rule: str
    deck: str
    x: int
    y: int


@dataclass
class DrcResult:
    markers: list = field(default_factory=list)
    hidden: dict = field(default_factory=dict)     # (cell, rule, deck) -> markers the report does not place
    clean: set = field(default_factory=set)        # cells with no violation


def read_report(path=REPORT_JSON):
    path = Path(path)
    if not path.is_file():
        raise ProofError(f"{path}: no report; run `signoff run {CONFIG} --only drc` first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ProofError(f"{path}: not JSON ({error})") from None
    drc = report.get("checks", {}).get("drc") if isinstance(report, dict) else None
    if not isinstance(drc, dict) or not isinstance(drc.get("items"), list):
        raise ProofError(f"{path}: no drc section with items")
    result = DrcResult()
    for item in drc["items"]:
        if not isinstance(item, dict):
            raise ProofError(f"{path}: drc item not understood: {item!r}")
        name, status, text = item.get("name", ""), item.get("status"), item.get("text", "")
        if status == "pass" and "/" not in name and text == "no violation":
            result.clean.add(name)
            continue
        cell, _, rule = name.partition("/")
        match = ITEM_TEXT.match(text)
        if status != "fail" or not rule or not match:
            raise ProofError(f"{path}: drc item not understood: {name}: {status}: {text}")
        deck, count = DECK_NAMES[match.group(1)], int(match.group(2))
        places = PLACE.findall(match.group(4))
        if PLACE.sub("", match.group(4)).strip(" ,"):
            raise ProofError(f"{path}: drc places not understood: {name}: {text}")
        for x, y in places:
            result.markers.append(Marker(cell, rule, deck, nm(float(x)), nm(float(y))))
        hidden = count - len(places)
        if hidden < 0 or (hidden > 0) != bool(match.group(5)) or (match.group(5) and int(match.group(5)) != hidden):
            raise ProofError(f"{path}: drc marker count not understood: {name}: {text}")
        if hidden:
            key = (cell, rule, deck)
            result.hidden[key] = result.hidden.get(key, 0) + hidden
    return result


# Deck names for the kit's rules: Magic writes met1.x, mcon.x and diff/tap.x, KLayout adds a
# letter suffix (difftap.1_a) or a revision prefix (791_m1.4), and Magic joins rules with '+'.
RENAMES = (("diff/tap.", "difftap."), ("met1.", "m1."), ("mcon.", "ct."))


def deck_rules(name):
    rules = set()
    for term in name.lower().split("+"):
        term = term.strip()
        term = re.sub(r"^\d+_", "", term)
        term = re.sub(r"_[a-z]+$", "", term)
        for old, new in RENAMES:
            if term.startswith(old):
                term = new + term[len(old):]
        rules.add(term)
    return rules


def inside(marker, box):
    return box[0] <= marker.x <= box[2] and box[1] <= marker.y <= box[3]


def assign(placed, drc):
    """Each marker goes to the shape whose zone holds it; the nearest box settles a tie."""
    given = {id(item): [] for item in placed}
    stray = []
    for marker in drc.markers:
        owners = [item for item in placed if item.cell == marker.cell and inside(marker, item.zone)]
        if not owners:
            stray.append(marker)
            continue
        owner = min(owners, key=lambda item: distance(marker, item.box))
        given[id(owner)].append(marker)
    return given, stray


def distance(marker, box):
    dx = max(box[0] - marker.x, 0, marker.x - box[2])
    dy = max(box[1] - marker.y, 0, marker.y - box[3])
    return dx * dx + dy * dy


# VERDICT
@dataclass
class RuleResult:
    rule: object
    at: dict          # deck -> rules flagged on the at-rule shape
    past: dict        # deck -> (value, rules flagged) for each past shape
    misses: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    context: Context = PERIPHERY_CONTEXT

    @property
    def proved(self):
        return not self.misses and not self.errors

    @property
    def name(self):
        """The kit rule, and the device where it is drawn under areaid.standardc."""
        if self.context.rules == PERIPHERY:
            return self.rule.kit_rule
        return f"{self.rule.kit_rule}:{self.context.name}"


def claimed_decks(decks):
    return {"both": DECKS, "none": ()}.get(decks, (decks,))


# MESSAGES
def row_name(rule):
    """A table row as messages name it: file, line and kit rule."""
    return f"{display_path(rule.source) if rule.source else 'rule table'}:{rule.line} ({rule.kit_rule})"


def rows_named(rules):
    """Several table rows, each once, in table order."""
    unique = {(rule.source, rule.line): rule for rule in rules}
    return ", ".join(row_name(unique[key]) for key in sorted(unique, key=lambda key: key[1]))


def rules_of_marker(placed, cell, name):
    """The rules drawn in cell that a deck's rule name stands for."""
    terms = deck_rules(name)
    return [item.rule for item in placed if item.cell == cell and item.rule.kit_rule.lower() in terms]


def judge(placed, drc, cells):
    for cell in cells:
        if cell not in drc.clean and not any(m.cell == cell for m in drc.markers) \
                and not any(k[0] == cell for k in drc.hidden):
            raise ProofError(f"{rows_named(item.rule for item in placed if item.cell == cell)}: "
                             f"the report holds no drc item for cell {cell}, which draws these rows")
    given, stray = assign(placed, drc)
    for (cell, name, deck), count in sorted(drc.hidden.items()):
        if cell == AT_CELL:
            # the rows whose at-rule shapes hold the placed markers of the same rule and deck
            rules = [item.rule for item in placed if item.cell == cell
                     and any(m.rule == name and m.deck == deck for m in given[id(item)])]
            why = "its placed markers of that rule fall on these rows' at-rule shapes"
            if not rules:
                rules = rules_of_marker(placed, cell, name)
                why = f"these rows are {name}"
            where = rows_named(rules) + ": " if rules else ""
            raise ProofError(f"{where}{count} {deck} marker(s) of {name} in {AT_CELL} are not placed by the "
                             f"report, so the at-rule shape they flag can't be named"
                             + (f" ({why})" if rules else f" ({name} names no row of the rule table)"))
    if stray:
        first = stray[0]
        rules = rules_of_marker(placed, first.cell, first.rule)
        where = rows_named(rules) + ": " if rules else ""
        raise ProofError(f"{where}{len(stray)} marker(s) fall on no proof shape, the first {first.deck} "
                         f"{first.rule} in {first.cell} at ({first.x / 1000}, {first.y / 1000})"
                         + ("" if rules else f" ({first.rule} names no row drawn in {first.cell})"))
    results = []
    by_rule = {}
    for item in placed:
        by_rule.setdefault((item.rule.key, item.rule.context, item.context.name), []).append(item)
    for key, items in by_rule.items():
        rule, context = items[0].rule, items[0].context
        claimed = claimed_decks(rule.decks)
        at = {deck: set() for deck in DECKS}
        past = {deck: [] for deck in DECKS}
        for item in items:
            flagged = {deck: set() for deck in DECKS}
            for marker in given[id(item)]:
                flagged[marker.deck].add(marker.rule)
            for deck in DECKS:
                if item.variant == "at":
                    at[deck] |= flagged[deck]
                else:
                    past[deck].append((item.value, flagged[deck]))
        result = RuleResult(rule, at, past, context=context)
        own = rule.kit_rule.lower()
        for deck in DECKS:
            if at[deck]:
                result.errors.append(f"at-rule shape flagged by {deck}: {', '.join(sorted(at[deck]))}")
        for deck in claimed:
            missed = [(value, names) for value, names in past[deck] if not any(own in deck_rules(n) for n in names)]
            for value, names in missed:
                result.misses.append(f"{deck} does not flag the {value / 1000:.3f} um shape under {rule.kit_rule}"
                                     + (f" (flags {', '.join(sorted(names))} only)" if names else " (no marker)"))
        for deck in DECKS:
            if deck not in claimed and past[deck] and all(any(own in deck_rules(n) for n in names)
                                                          for _, names in past[deck]):
                result.errors.append(f"{deck} flags every past shape under {rule.kit_rule}, "
                                     f"but the table claims '{rule.decks}'")
        if not claimed:
            result.misses.append("no deck checks it (decks none)")
        results.append(result)
    return results


def unruled_layers(rules):
    """Layers the loader knows that no row of the table covers."""
    covered = {rule.layer for rule in rules} | {rule.other_layer for rule in rules}
    return sorted(LAYERS - covered)


def pending_rows(path=PENDING):
    try:
        rows = read_pending(path)
    except FileNotFoundError as error:
        raise ProofError(str(error)) from None
    return {key[len(PENDING_PREFIX):]: reason for key, reason in rows.items() if key.startswith(PENDING_PREFIX)}


def compare_pending(results, unruled, rows):
    problems = []
    by_name = {r.name: r.rule for r in results}
    missed = {r.name for r in results if r.misses and not r.errors} | set(unruled)
    for name in sorted(missed - rows.keys()):
        where = row_name(by_name[name]) if name in by_name else f"layer {name}, no row of the rule table"
        problems.append(f"{where}: a miss not on signoff/pending ({PENDING_PREFIX}{name})")
    for name in sorted(rows.keys() - missed):
        where = f" ({row_name(by_name[name])} is proved)" if name in by_name else ""
        problems.append(f"{PENDING_PREFIX}{name}: on signoff/pending but not a miss of this run{where}")
    return problems


def summary(results, unruled, seconds):
    """The proof's one-line count: pairs proved, missed and failed add up to the pairs drawn."""
    proved = [r.name for r in results if r.proved]
    missed = [r.name for r in results if r.misses and not r.errors]
    failed = [r.name for r in results if r.errors]
    return (f"proof: {len(results)} rule and context pairs: {len(proved)} proved, {len(missed)} listed misses"
            f" ({', '.join(missed) or 'none'}), {len(failed)} failed ({', '.join(failed) or 'none'}); "
            f"{len(unruled)} {'layer' if len(unruled) == 1 else 'layers'} with no rule, listed "
            f"({', '.join(unruled) or 'none'}); drc {seconds:.0f} s")


# STAND-INS
def stand_ins(results, rows, cells, gds_dir=CELL_GDS_DIR):
    """Each miss on a 'tool:' row measured by its stand-in on every built cell.

    Returns ([(pending name, check, {cell: findings})], problems). A miss on the cells' devices must
    be a 'tool:' row, and a 'tool:' row needs a stand-in that finds nothing on any cell."""
    table, problems = [], []
    for r in results:
        reason = rows.get(r.name)
        if not r.misses or r.errors or reason is None:
            continue
        if r.context.rules == STANDARD_CELL and not reason.startswith(TOOL):
            problems.append(f"{PENDING_PREFIX}{r.name}: a miss on the cells' devices whose reason does not "
                            f"start with '{TOOL}'")
        if not reason.startswith(TOOL):
            continue
        if r.rule.kit_rule not in STAND_INS:
            problems.append(f"{PENDING_PREFIX}{r.name}: a '{TOOL}' row with no stand-in check in adsel/invariants.py")
            continue
        found = {}
        for cell in cells:
            gds = Path(gds_dir) / f"{cell}.gds"
            if not gds.is_file():
                raise ProofError(f"{display_path(gds)}: not built; run `make views-built`")
            try:
                check, findings = stand_in(r.rule.kit_rule, gds)
            except (OSError, UnreadableCell) as error:
                raise ProofError(f"{display_path(gds)}: can't be read ({error})") from None
            found[cell] = findings
            if findings:
                problems.append(f"{PENDING_PREFIX}{r.name}: {check} finds {len(findings)} on {cell}, "
                                f"the first: {findings[0]}")
        table.append((r.name, STAND_INS[r.rule.kit_rule].__name__, found))
    return table, problems


def listed_cell_names():
    try:
        return sorted(load_cells())
    except CellTableError as error:
        raise ProofError(str(error)) from None


# REPORT
def describe(flagged):
    return ", ".join(sorted(flagged)) if flagged else "clean"


def past_cell(result, deck):
    if not result.past[deck]:
        return "-"
    parts = []
    for value, names in result.past[deck]:
        parts.append(f"{value / 1000:.3f}: " + (", ".join(sorted(names)) if names else "not flagged"))
    return " / ".join(parts)


HIDDEN_NOTE = [
    "signoff's report places the first three markers of each rule in a cell and counts the rest.",
    "In the at-rule cell a marker the report does not place fails the proof, since the shape it",
    "flags can't be named. In the past cells it is credited to no shape, so it can only turn a",
    "rule into a miss, never prove one.",
]


def write_markdown(results, unruled, hidden, command, commit, seconds, path=REPORT_MD, checks=()):
    proved = [r for r in results if r.proved]
    misses = [r for r in results if r.misses and not r.errors]
    errors = [r for r in results if r.errors]
    rows = {id(r.rule) for r in results}
    lines = [
        "<!-- Generated by adsel/proof.py (`make proof`); do not edit. "
        "Rebuild the copy in reports/ with: make reports -->",
        "",
        "# Rule proof of rules/sky130.csv",
        "",
        f"Made by `{command}` at commit {commit}, in {seconds:.0f} s.",
        "",
        "Each rule has a shape drawn at the rule and one drawn 0.005 um past it (an exact size both",
        "0.005 um below and above). Magic and KLayout check them through signoff's drc. A rule is",
        "proved when its at-rule shape has no marker and each deck that the table claims flags every",
        "past shape under that rule. A deck's name for a rule counts with Magic's met1, mcon and",
        "diff/tap spellings, KLayout's letter suffix or revision prefix, and each term of a sum.",
        "Each shape tests its rule in one direction only, across x, or across y for an opposite-side",
        "enclosure's pair. A deck that checked one direction alone would still prove the rule here.",
        "",
        "A periphery row is drawn in the periphery, with no areaid layer. A row whose shapes hold",
        "diffusion is drawn again as each device of the cells: nfet_01v8 under areaid.standardc, and",
        "pfet_01v8_hvt under areaid.standardc and hvtp, in its nwell. An areaid.standardc row is",
        "drawn in those device contexts only, and there it takes the place of the periphery row.",
        "",
        f"- rows: {len(rows)}, drawn in {len(results)} rule and context pairs",
        f"- proved: {len(proved)}",
        f"- listed misses: {len(misses)} pairs",
        f"- layers with no rule, listed: {len(unruled)}",
        f"- failures (an at-rule shape flagged, or a deck the table does not claim): {len(errors)}",
        "",
        "| kit rule | context | layer | kind | other | sides | value um | decks claimed "
        "| at-rule Magic | at-rule KLayout | past Magic | past KLayout | verdict |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in results:
        rule = r.rule
        verdict = "proved" if r.proved else ("FAIL" if r.errors else "miss")
        lines.append(f"| {rule.kit_rule} | {r.context.label} | {rule.layer} | {rule.kind} | {rule.other_layer or '-'} "
                     f"| {rule.sides} | {rule.value:.3f} | {rule.decks} | {describe(r.at['magic'])} "
                     f"| {describe(r.at['klayout'])} | {past_cell(r, 'magic')} | {past_cell(r, 'klayout')} | {verdict} |")
    if misses or errors:
        lines += ["", "## Misses and failures", ""]
        for r in results:
            for text in r.errors + r.misses:
                lines.append(f"- {r.name} ({r.rule.layer} {r.rule.kind} {r.rule.other_layer or ''}".rstrip()
                             + f" {r.rule.sides}, {r.context.label}): {text}.")
    if checks:
        cells = sorted({cell for _, _, found in checks for cell in found})
        lines += ["", "## Stand-in checks", "",
                  "Each miss whose signoff/pending row starts with 'tool:' is measured instead by a check of",
                  "adsel/invariants.py on every built cell of cells/cells.csv, from build/gds at this run.", "",
                  "| pending row | check | " + " | ".join(cells) + " |",
                  "|---|---|" + "---|" * len(cells)]
        for name, check, found in checks:
            verdicts = ["passes" if not found[cell] else f"{len(found[cell])} findings" for cell in cells]
            lines.append(f"| {PENDING_PREFIX}{name} | {check} | " + " | ".join(verdicts) + " |")
    if unruled:
        lines += ["", "## Layers with no rule in the table", ""]
        lines += [f"- {layer}: listed miss, no row measures the layer itself. Rows of its context, if any, "
                  f"are judged above." for layer in unruled]
    if hidden:
        lines += ["", "## Markers the report does not place", ""] + HIDDEN_NOTE + [""]
        lines += [f"- {cell}: {deck} {name}: {count}" for (cell, name, deck), count in sorted(hidden.items())]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.proof")
    parser.add_argument("step", choices=["draw", "judge"])
    parser.add_argument("--rules", default=None, help="rule table (default rules/sky130.csv)")
    parser.add_argument("--report", default=str(REPORT_JSON))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    parser.add_argument("--seconds", type=float, default=0.0, help="time of the drc run, for the report")
    args = parser.parse_args(argv)
    try:
        rules = load_rules(args.rules) if args.rules else load_rules()
        placed = plan(rules)
        if args.step == "draw":
            compare_cells({item.cell for item in placed}, listed_cells())
            cells = write_cells(placed)
            print(f"proof: {len(rules)} rules, {len(placed)} shapes in {len(cells)} cells "
                  f"under {GDS_DIR.relative_to(ROOT)}")
            return 0
        cells = sorted({item.cell for item in placed})
        drc = read_report(args.report)
        results = judge(placed, drc, cells)
        unruled = unruled_layers(rules)
        rows = pending_rows(args.pending)
        problems = compare_pending(results, unruled, rows)
        checks, stand_in_problems = stand_ins(results, rows, listed_cell_names())
        problems += stand_in_problems
    except (ProofError, RuleTableError) as error:
        print(f"proof: FAIL: {error}", file=sys.stderr)
        return 1
    write_markdown(results, unruled, drc.hidden, "make proof", commit_name(), args.seconds, Path(args.markdown),
                   checks)
    print(summary(results, unruled, args.seconds))
    failed = False
    for r in results:
        if r.errors:
            failed = True
            for text in r.errors:
                print(f"proof: FAIL: {row_name(r.rule)}: {r.name} ({r.rule.layer} {r.rule.kind} "
                      f"{r.rule.other_layer or '-'} {r.rule.value:.3f} um): {text}", file=sys.stderr)
    for text in problems:
        failed = True
        print(f"proof: FAIL: {text}", file=sys.stderr)
    for name, check, found in checks:
        print(f"proof: stand-in {check} for {name}: " + ", ".join(
            f"{cell} {'passes' if not findings else f'{len(findings)} findings'}" for cell, findings in found.items()))
    print(f"proof: report in {args.markdown}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
