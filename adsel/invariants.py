import sys
from pathlib import Path

import gdstk

from adsel.lef import joined_pieces
from adsel.rules import STANDARD_CELL, load_rules
from adsel.template import load_layers, load_template

RAIL_NETS = ("VGND", "VPWR", "VGND")  # bottom, middle, top rail
# gdstk.boolean rounds to this (um): far below the grid, so no measured edge moves
PRECISION = 1e-4


class UnreadableCell(ValueError):
    """A GDS that holds no single top cell to check."""


def read_top_cell(gds_path):
    path = Path(gds_path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such GDS file")
    library = gdstk.read_gds(str(path), unit=1e-6)  # raises OSError on a garbled file
    tops = library.top_level()
    if len(tops) != 1:
        names = ", ".join(c.name for c in tops) or "none"
        raise UnreadableCell(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return tops[0]


class Shapes:
    """The top cell's flattened polygons and labels, by the kit's layer names."""

    def __init__(self, cell, layers):
        self.cell = cell
        self.layers = layers

    def polygons(self, name):
        layer, datatype = self.layers[name]
        return self.cell.get_polygons(layer=layer, datatype=datatype)

    def merged(self, *names):
        """Each named layer's polygons merged, in order."""
        return [merged(self.polygons(name)) for name in names]

    def labels(self, *names):
        found = []
        for name in names:
            layer, texttype = self.layers[name]
            found += self.cell.get_labels(layer=layer, texttype=texttype)
        return found


# GEOMETRY

def merged(polygons):
    return gdstk.boolean(polygons, [], "or", precision=PRECISION)


def both(a, b):
    return gdstk.boolean(a, b, "and", precision=PRECISION)


def less(a, b):
    return gdstk.boolean(a, b, "not", precision=PRECISION)


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return x0, y0, x1, y1


def is_rectangle(polygon, tol):
    """True when every vertex lies on a corner of the bounding box."""
    x0, y0, x1, y1 = box(polygon)
    return all((near(x, x0, tol) or near(x, x1, tol)) and (near(y, y0, tol) or near(y, y1, tol))
               for x, y in polygon.points)


def centre(polygon):
    x0, y0, x1, y1 = box(polygon)
    return (x0 + x1) / 2, (y0 + y1) / 2


def where(polygon):
    x, y = centre(polygon)
    return f"({x:.3f}, {y:.3f}) um"


def span(polygon):
    x0, y0, x1, y1 = box(polygon)
    return f"x {x0:.3f} to {x1:.3f}, y {y0:.3f} to {y1:.3f} um"


def near(a, b, tol):
    return abs(a - b) <= tol


def on_grid(value, origin, pitch, tol):
    steps = (value - origin) / pitch
    return abs(steps - round(steps)) * pitch <= tol


def covers(region, polygon):
    """True when nothing of polygon lies outside region."""
    return not less([polygon], region)


# outward unit step of each side name
SIDES = {"left": (-1, 0), "right": (1, 0), "bottom": (0, -1), "top": (0, 1)}


def reach(region, edge, side, depth):
    """How far region covers the strip of depth um past edge ((x0, y0), (x1, y1), along x or y) on side.

    Returns depth where region covers the whole strip."""
    (x0, y0), (x1, y1) = edge
    dx, dy = SIDES[side]
    strip = gdstk.rectangle((min(x0, x0 + dx * depth), min(y0, y0 + dy * depth)),
                            (max(x1, x1 + dx * depth), max(y1, y1 + dy * depth)))
    found = depth
    for gap in less([strip], region):
        gx0, gy0, gx1, gy1 = box(gap)
        # boolean rounding leaves slivers a few precision steps thin
        if min(gx1 - gx0, gy1 - gy0) < 5 * PRECISION:
            continue
        found = min(found, {"left": x0 - gx1, "right": gx0 - x1, "bottom": y0 - gy1, "top": gy0 - y1}[side])
    return max(found, 0.0)


def polygon_sides(polygon, tol):
    """(edge, side) for each edge of a polygon drawn in x and y, side facing out; None for a slanted edge."""
    points = [tuple(point) for point in polygon.points]
    found = []
    for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
        if near(ax, bx, tol / 10):
            x, (y0, y1) = ax, sorted((ay, by))
            side = "left" if not polygon.contain((x - tol, (y0 + y1) / 2)) else "right"
            found.append((((x, y0), (x, y1)), side))
        elif near(ay, by, tol / 10):
            y, (x0, x1) = ay, sorted((ax, bx))
            side = "bottom" if not polygon.contain(((x0 + x1) / 2, y - tol)) else "top"
            found.append((((x0, y), (x1, y)), side))
        else:
            found.append(None)
    return found


def distance(polygon, region, window):
    """Least distance (um) from polygon to region, 0 where they touch; window when none lies that near."""
    x0, y0, x1, y1 = box(polygon)
    if both([polygon], region):
        return 0.0
    found = window
    near_by = gdstk.rectangle((x0 - window, y0 - window), (x1 + window, y1 + window))
    for piece in both(region, [near_by]):
        points = [tuple(point) for point in piece.points]
        # a polygon drawn in x and y lies nearest another at one of its edges, each a thin box
        for (ax, ay), (bx, by) in zip(points, points[1:] + points[:1]):
            gap_x = max(min(ax, bx) - x1, x0 - max(ax, bx), 0.0)
            gap_y = max(min(ay, by) - y1, y0 - max(ay, by), 0.0)
            found = min(found, (gap_x ** 2 + gap_y ** 2) ** 0.5)
    return found


class Limits:
    """The figures the checker judges by, from the project's tables."""

    def __init__(self, template, rules):
        rules = rules.inside(STANDARD_CELL)
        self.site = template["site_width"]
        self.height = template["cell_height"]
        self.rail = template["rail_width"]
        self.track = (template["track_x0"], template["track_dx"], template["track_y0"], template["track_dy"])
        self.tol = template["grid"] / 2
        self.length = max(template["gate_length"], rules("poly", "width"))  # poly.1a
        transistor = rules.rule("diff", "width", "poly")
        self.width = {"pfet": (transistor.value, transistor.kit_rule),
                      "nfet": max((transistor.value, transistor.kit_rule),
                                  (template["nfet_min_width"], "the template's nfet minimum"))}
        self.nwell = (template["nwell_lo"], template["nwell_hi"], template["nwell_overhang"])
        self.pin = template["pin_size"]
        self.extension = rules.rule("diff", "extension", "poly")  # poly.7
        self.well_cover = rules.rule("nwell", "enclosure", "diff")  # difftap.8
        self.contact_psdm = rules.rule("licon1", "spacing", "psdm")  # licon.9
        self.cuts = {"licon1": rules.rule("licon1", "exact"), "mcon": rules.rule("mcon", "exact")}
        self.implant_cover = {"nsdm": rules.rule("nsdm", "enclosure", "diff"),
                              "psdm": rules.rule("psdm", "enclosure", "diff")}
        self.npc_cover = rules.rule("npc", "enclosure", "licon1")  # licon.15
        self.rows = device_rows(template, rules)


def device_rows(template, rules):
    """{row: (lowest bottom, highest top)} of its devices' diffusion, each limit (um, reason) or None."""
    height, low, high = template["cell_height"], template["nwell_lo"], template["nwell_hi"]
    well_gap = rules.rule("diff", "spacing", "nwell")
    well_cover = rules.rule("nwell", "enclosure", "diff")
    nsdm_cover = rules.rule("nsdm", "enclosure", "diff")
    end_cap = rules.rule("poly", "extension", "diff")
    poly_gap = rules.rule("poly", "spacing", "poly")
    # nmos rows: clear of the n-well, and inside the hd cells' nsdm (mirrored in the top row)
    by_well = f"{well_gap.kit_rule}: diff {well_gap.value:.3f} um from the n-well"
    by_nsdm = (f"{nsdm_cover.kit_rule}: nsdm {nsdm_cover.value:.3f} um past diff, and the hd nsdm reaches "
               f"{template['nsdm_top']:.3f} um from the rail")
    nmos_top = min((low - well_gap.value, by_well),
                   (template["nsdm_top"] - nsdm_cover.value, by_nsdm), key=lambda limit: limit[0])
    nmos_bottom = max((high + well_gap.value, by_well),
                      (height - template["nsdm_top"] + nsdm_cover.value, by_nsdm), key=lambda limit: limit[0])
    # pmos rows: inside the n-well, and apart at the poly cut under the VPWR rail
    by_cover = f"{well_cover.kit_rule}: n-well {well_cover.value:.3f} um past diff"
    cut = 2 * end_cap.value + poly_gap.value
    by_cut = (f"the poly cut under the VPWR rail: two {end_cap.kit_rule} end caps of {end_cap.value:.3f} um "
              f"and {poly_gap.kit_rule} {poly_gap.value:.3f} um between them")
    pmos_bottom, pmos_top = (low + well_cover.value, by_cover), (high - well_cover.value, by_cover)
    return {
        "bottom nmos row": (None, nmos_top),
        "top nmos row": (nmos_bottom, None),
        "lower pmos row": (pmos_bottom, (height / 2 - cut / 2, by_cut)),
        "upper pmos row": ((height / 2 + cut / 2, by_cut), pmos_top),
        "pmos strip across the VPWR rail": (pmos_bottom, pmos_top),
    }


# BOUNDARY

def check_boundary(shapes, limits):
    """Return (findings, cell width in um or None)."""
    boundary = shapes.polygons("prboundary")
    if len(boundary) != 1:
        layer, datatype = shapes.layers["prboundary"]
        return [f"prBoundary: {len(boundary)} shapes on {layer}/{datatype}, expected one rectangle"], None
    shape = boundary[0]
    x0, y0, x1, y1 = box(shape)
    findings = []
    if not is_rectangle(shape, limits.tol):
        findings.append(f"prBoundary is not a rectangle (bounding box {x0:.3f}, {y0:.3f} to {x1:.3f}, {y1:.3f} um)")
    if not (near(y0, 0, limits.tol) and near(y1, limits.height, limits.tol)):
        findings.append(f"prBoundary spans y {y0:.3f} to {y1:.3f} um, expected 0 to {limits.height:.3f} um")
    if not near(x0, 0, limits.tol):
        findings.append(f"prBoundary starts at x = {x0:.3f} um, expected 0")
    sites = (x1 - x0) / limits.site
    if round(sites) < 1 or not on_grid(x1 - x0, 0, limits.site, limits.tol):
        findings.append(f"prBoundary is {x1 - x0:.3f} um wide, not a whole number of {limits.site} um sites")
    return findings, x1


# RAILS

def rail_extent(met1, width, y, reach, tol):
    """The y extent of the met1 that crosses y at both cell sides, or None; the narrower side counts."""
    extents = []
    for x0, x1 in ((0.0, tol), (width - tol, width)):
        strip = gdstk.rectangle((x0, y - reach), (x1, y + reach))
        pieces = [p for p in both(met1, [strip]) if p.contain(((x0 + x1) / 2, y))]
        if not pieces:
            return None
        _, y0, _, y1 = box(pieces[0])
        extents.append((y0, y1))
    return max(e[0] for e in extents), min(e[1] for e in extents)


def check_rails(shapes, limits, width):
    met1 = merged(shapes.polygons("met1"))
    labels = shapes.labels("met1.label", "met1.pin")
    findings = []
    for net, y in zip(RAIL_NETS, (0.0, limits.height / 2, limits.height)):
        name = f"{net} rail at y = {y:.3f} um"
        band = gdstk.rectangle((0, y - limits.rail / 2), (width, y + limits.rail / 2))
        extent = rail_extent(met1, width, y, limits.height, limits.tol)
        if extent is None:
            findings.append(f"{name}: missing (no met1 crossing y = {y:.3f} um at both cell sides)")
            continue
        low, high = extent
        if not (near(high - low, limits.rail, limits.tol) and near(low, y - limits.rail / 2, limits.tol)
                and near(high, y + limits.rail / 2, limits.tol)):
            findings.append(f"{name}: met1 {high - low:.3f} um tall from y {low:.3f} to {high:.3f} um "
                            f"at the cell sides, expected {limits.rail:.3f} um centred on the rail")
        else:
            # A rail is its band along the whole width: a notch leaves band uncovered, and a bulge,
            # a strap joined to the rail or a rail past a cell side leaves met1 outside it.
            for notch in less([band], met1):
                findings.append(f"{name}: notch, no met1 over {span(notch)}")
            joined = [piece for piece in met1 if both([piece], [band])]
            for bulge in less(joined, [band]):
                findings.append(f"{name}: met1 joined to the rail outside its band, {span(bulge)}")
        texts = {label.text for label in labels if band.contain(label.origin)}
        other = "VGND" if net == "VPWR" else "VPWR"
        if net not in texts:
            findings.append(f"{name}: no met1 label {net}")
        if other in texts:
            findings.append(f"{name}: labelled {other}")
    return findings


# WELLS AND COVER LAYERS

def check_wells(shapes, limits, width):
    low, high, overhang = limits.nwell
    expected = (-overhang, low, width + overhang, high)
    nwell = merged(shapes.polygons("nwell"))
    if len(nwell) != 1 or not is_rectangle(nwell[0], limits.tol):
        return [f"nwell: not one rectangle ({len(nwell)} piece{'' if len(nwell) == 1 else 's'}), expected "
                f"x {expected[0]:.3f} to {expected[2]:.3f}, y {low:.3f} to {high:.3f} um"]
    if not all(near(a, b, limits.tol) for a, b in zip(box(nwell[0]), expected)):
        return [f"nwell spans {span(nwell[0])}, expected x {expected[0]:.3f} to {expected[2]:.3f}, "
                f"y {low:.3f} to {high:.3f} um"]
    return []


def check_standardc(shapes, limits, width):
    cell = gdstk.rectangle((0, 0), (width, limits.height))
    return [f"areaid.standardc leaves {span(gap)} of the cell uncovered"
            for gap in less([cell], merged(shapes.polygons("areaid.standardc")))]


# PINS

def metal_nets(shapes):
    return joined_pieces(*(merged(shapes.polygons(name)) for name in ("li1", "met1", "mcon")))


def net_labels(shapes, pieces, nets):
    """{net root: set of label texts} from every li1 and met1 label on a piece."""
    texts = {}
    for layer, label_layers in (("li1", ("li1.label",)), ("met1", ("met1.label", "met1.pin"))):
        for label in shapes.labels(*label_layers):
            for i, (kind, polygon) in enumerate(pieces):
                if kind == layer and polygon.contain(label.origin):
                    texts.setdefault(nets.find(i), set()).add(label.text)
    return texts


def check_pins(shapes, limits):
    x0, dx, y0, dy = limits.track
    pins = shapes.polygons("li1.pin")
    labels = shapes.labels("li1.label")
    pieces, nets = metal_nets(shapes)
    li1 = [polygon for kind, polygon in pieces if kind == "li1"]
    texts = net_labels(shapes, pieces, nets)
    findings = []
    net_of_name = {}
    for pin in pins:
        x, y = centre(pin)
        px0, py0, px1, py1 = box(pin)
        if not (on_grid(x, x0, dx, limits.tol) and on_grid(y, y0, dy, limits.tol)):
            findings.append(f"li1 pin at {where(pin)}: centre off the track grid "
                            f"x = {x0} + {dx} k, y = {y0} + {dy} k")
        if px1 - px0 < limits.pin - limits.tol or py1 - py0 < limits.pin - limits.tol:
            findings.append(f"li1 pin at {where(pin)}: {px1 - px0:.3f} x {py1 - py0:.3f} um, smaller than "
                            f"the hd pins' {limits.pin:.3f} x {limits.pin:.3f} um")
        if not covers(li1, pin):
            findings.append(f"li1 pin at {where(pin)}: not inside li1 drawing")
            continue
        names = sorted({label.text for label in labels if pin.contain(label.origin)})
        if len(names) != 1:
            findings.append(f"li1 pin at {where(pin)}: {len(names)} label names ({', '.join(names) or 'none'}), "
                            f"expected one")
            continue
        name = names[0]
        piece = next((i for i, (kind, p) in enumerate(pieces) if kind == "li1" and covers([p], pin)), None)
        if piece is None:
            findings.append(f"li1 pin {name} at {where(pin)}: on more than one li1 piece")
            continue
        root = nets.find(piece)
        others = sorted(texts.get(root, set()) - {name})
        if others:
            findings.append(f"li1 pin {name} at {where(pin)}: on the net of {', '.join(others)}")
        if net_of_name.setdefault(name, root) != root:
            findings.append(f"li1 pin {name} at {where(pin)}: on another net than the first pin {name}")
    for label in labels:
        if not any(pin.contain(label.origin) for pin in pins):
            x, y = label.origin
            findings.append(f"li1 label {label.text} at ({x:.3f}, {y:.3f}) um: not on a li1 pin shape")
    return findings


# DEVICE ROWS

def gate_span(diff, gate):
    """The y extent of the diffusion in the gate's column, so that a gate across y counts its source and drain."""
    x0, y0, x1, y1 = box(gate)
    bottom, top = min(box(piece)[1] for piece in diff), max(box(piece)[3] for piece in diff)
    column = gdstk.rectangle((x0, bottom), (x1, top))
    pieces = [box(piece) for piece in both(diff, [column]) if both([piece], [gate])]
    return min(p[1] for p in pieces), max(p[3] for p in pieces)


def row_of(kind, lo, hi, limits):
    mid = limits.height / 2
    if kind == "nfet":
        return "bottom nmos row" if lo + hi < 2 * mid else "top nmos row"
    if lo < mid - limits.tol and hi > mid + limits.tol:
        return "pmos strip across the VPWR rail"
    return "lower pmos row" if lo + hi < 2 * mid else "upper pmos row"


def check_row(kind, gate, span, limits):
    lo, hi = span
    row = row_of(kind, lo, hi, limits)
    bottom, top = limits.rows[row]
    name = f"{kind} gate at {where(gate)}: spans y {lo:.3f} to {hi:.3f} um"
    findings = []
    if bottom is not None and lo < bottom[0] - limits.tol:
        findings.append(f"{name}, below the bottom limit {bottom[0]:.3f} um of the {row} ({bottom[1]})")
    if top is not None and hi > top[0] + limits.tol:
        findings.append(f"{name}, above the top limit {top[0]:.3f} um of the {row} ({top[1]})")
    return findings


# DEVICES

def channel_direction(diff, gate_box, tol):
    """'x' when source and drain diffusion lie left and right of the gate, 'y' when below and above."""
    x0, y0, x1, y1 = gate_box
    inset = min(x1 - x0, y1 - y0) / 4

    def diff_at(a0, b0, a1, b1):
        return bool(both(diff, [gdstk.rectangle((a0, b0), (a1, b1))]))

    if diff_at(x0 - 2 * tol, y0 + inset, x0 - tol, y1 - inset) and diff_at(x1 + tol, y0 + inset, x1 + 2 * tol, y1 - inset):
        return "x"
    if diff_at(x0 + inset, y0 - 2 * tol, x1 - inset, y0 - tol) and diff_at(x0 + inset, y1 + tol, x1 - inset, y1 + 2 * tol):
        return "y"
    return None


def fet_kind(gate, nsdm, psdm, nwell):
    """'nfet' under nsdm only and outside nwell, 'pfet' under psdm only and inside nwell, else None."""
    if covers(nsdm, gate) and not both([gate], psdm + nwell):
        return "nfet"
    if covers(psdm, gate) and covers(nwell, gate) and not both([gate], nsdm):
        return "pfet"
    return None


def check_devices(shapes, limits):
    diff, tap_layer, nwell, nsdm, psdm, hvtp = shapes.merged("diff", "tap", "nwell", "nsdm", "psdm", "hvtp")
    findings = []
    for gate in both(merged(shapes.polygons("poly")), diff):
        x0, y0, x1, y1 = box(gate)
        along = channel_direction(diff, (x0, y0, x1, y1), limits.tol)
        if along is None:
            findings.append(f"gate at {where(gate)}: no source and drain diffusion on two opposite sides")
            continue
        length, width = (x1 - x0, y1 - y0) if along == "x" else (y1 - y0, x1 - x0)
        kind = fet_kind(gate, nsdm, psdm, nwell)
        if kind is None:
            findings.append(f"gate at {where(gate)}: neither an nfet (under nsdm only, outside nwell) "
                            f"nor a pfet (under psdm only, inside nwell)")
            continue
        if not is_rectangle(gate, limits.tol):
            findings.append(f"{kind} gate at {where(gate)}: not a rectangle")
        if length < limits.length - limits.tol:
            findings.append(f"{kind} gate at {where(gate)}: L = {length:.3f} um < {limits.length:.3f} um")
        least, reason = limits.width[kind]
        if width < least - limits.tol:
            findings.append(f"{kind} gate at {where(gate)}: W = {width:.3f} um < {least:.3f} um ({reason})")
        if kind == "pfet" and not covers(hvtp, gate):
            findings.append(f"pfet gate at {where(gate)}: not wholly under hvtp")
        findings += check_row(kind, gate, gate_span(diff, gate), limits)
    for tap in both(both(diff, nsdm), nwell):
        findings.append(f"tap: diff under nsdm inside nwell at {where(tap)}")
    for tap in less(both(diff, psdm), nwell):
        findings.append(f"tap: diff under psdm outside nwell at {where(tap)}")
    for tap in tap_layer:
        findings.append(f"tap: shape on the kit's tap layer at {where(tap)}")
    return findings


# Magic's poly.7 rules name scpfet but not scpfethvt, our pull-ups, and its licon.9 is measured to p
# diffusion, never to psdm, so the poly.7 and licon.9 checks below stand in for them (poly.7 on
# nfets too). Magic flags difftap.8 on our pfets through their source and drain. The cut, implant
# and npc checks stand in for licon.1, ct.1, nsd.5a, psd.5a and licon.15, which no deck checks here.

# DIFFUSION PAST THE GATE

def check_diffusion_past_gates(shapes, limits):
    """poly.7: diff clear of poly reaches the limit past both channel edges of every gate, over its whole width."""
    least, kit_rule = limits.extension.value, limits.extension.kit_rule
    poly, diff, nwell, nsdm, psdm = shapes.merged("poly", "diff", "nwell", "nsdm", "psdm")
    source_drain = less(diff, poly)
    findings = []
    for gate in both(poly, diff):
        x0, y0, x1, y1 = box(gate)
        along = channel_direction(diff, (x0, y0, x1, y1), limits.tol)
        # check_devices reports these, and they have no two channel edges to measure from
        if along is None or not is_rectangle(gate, limits.tol):
            continue
        kind = fet_kind(gate, nsdm, psdm, nwell) or "gate"
        if along == "x":
            edges = ((((x0, y0), (x0, y1)), "left"), (((x1, y0), (x1, y1)), "right"))
        else:
            edges = ((((x0, y0), (x1, y0)), "bottom"), (((x0, y1), (x1, y1)), "top"))
        for edge, side in edges:
            found = reach(source_drain, edge, side, least)
            if found < least - limits.tol:
                findings.append(f"{kind} gate at {where(gate)}: diff {found:.3f} um past its {side} edge "
                                f"< {least:.3f} um ({kit_rule})")
    return findings


# N-WELL AROUND P DIFFUSION

def cover_findings(piece, name, region, region_name, rule, tol):
    """Where region reaches less than the rule past a side of piece."""
    least, kit_rule = rule.value, rule.kit_rule
    findings = []
    for found_side in polygon_sides(piece, tol):
        if found_side is None:
            findings.append(f"{name} at {where(piece)}: an edge neither along x nor along y, "
                            f"{kit_rule} not measured")
            continue
        edge, side = found_side
        found = reach(region, edge, side, least)
        if found < least - tol:
            (ex, ey), _ = edge
            at = f"x = {ex:.3f}" if side in ("left", "right") else f"y = {ey:.3f}"
            findings.append(f"{name} at {where(piece)}: {region_name} {found:.3f} um past its {side} side at {at} um "
                            f"< {least:.3f} um ({kit_rule})")
    return findings


def check_well_around_p_diffusion(shapes, limits):
    """difftap.8: nwell reaches the limit past every side of each p diffusion, gates included."""
    nwell = merged(shapes.polygons("nwell"))
    findings = []
    for piece in both(merged(shapes.polygons("diff")), merged(shapes.polygons("psdm"))):
        # p diffusion wholly outside the nwell is a p tap, which check_devices reports
        if not both([piece], nwell):
            continue
        findings += cover_findings(piece, "p diff", nwell, "nwell", limits.well_cover, limits.tol)
    return findings


# POLY CONTACTS AND PSDM

def check_poly_contacts_off_psdm(shapes, limits):
    """licon.9: every licon1 on poly, not on diff, stands the limit clear of psdm."""
    least, kit_rule = limits.contact_psdm.value, limits.contact_psdm.kit_rule
    poly, diff, psdm = shapes.merged("poly", "diff", "psdm")
    findings = []
    for contact in merged(shapes.polygons("licon1")):
        if not both([contact], poly) or both([contact], diff):
            continue
        if both([contact], psdm):
            findings.append(f"poly licon1 at {where(contact)}: overlaps psdm, {least:.3f} um apart needed "
                            f"({kit_rule})")
            continue
        found = distance(contact, psdm, least)
        if found < least - limits.tol:
            findings.append(f"poly licon1 at {where(contact)}: {found:.3f} um from psdm < {least:.3f} um "
                            f"({kit_rule})")
    return findings


# CUT SIZES

def check_cut_sizes(shapes, limits):
    """licon.1 and ct.1: every licon1 and mcon is the rule's exact square."""
    findings = []
    for layer, rule in limits.cuts.items():
        side = rule.value
        for cut in merged(shapes.polygons(layer)):
            x0, y0, x1, y1 = box(cut)
            if not is_rectangle(cut, limits.tol) or not (near(x1 - x0, side, limits.tol)
                                                          and near(y1 - y0, side, limits.tol)):
                findings.append(f"{layer} at {where(cut)}: {x1 - x0:.3f} x {y1 - y0:.3f} um, not the "
                                f"{side:.3f} um square of {rule.kit_rule}")
    return findings


# IMPLANTS AROUND DIFFUSION

def check_implants_around_diffusion(shapes, limits):
    """nsd.5a and psd.5a: each diffusion's implant reaches the limit past every side of it."""
    diff = merged(shapes.polygons("diff"))
    findings = []
    for implant, rule in limits.implant_cover.items():
        region = merged(shapes.polygons(implant))
        name = "n diff" if implant == "nsdm" else "p diff"
        for piece in diff:
            if both([piece], region):
                findings += cover_findings(piece, name, region, implant, rule, limits.tol)
    return findings


# NPC AROUND POLY CONTACTS

def check_npc_around_poly_contacts(shapes, limits):
    """licon.15: npc reaches the limit past every side of each licon1 on poly, not on diff."""
    poly, diff, npc = shapes.merged("poly", "diff", "npc")
    findings = []
    for contact in merged(shapes.polygons("licon1")):
        if both([contact], poly) and not both([contact], diff):
            findings += cover_findings(contact, "poly licon1", npc, "npc", limits.npc_cover, limits.tol)
    return findings


# CELL

def check_cell(gds_path, template=None, layers=None, rules=None):
    """Findings for one built cell GDS, [] when it keeps the template; raises on a missing or garbled file."""
    template = template or load_template()
    layers = layers or load_layers()
    rules = rules or load_rules()
    limits = Limits(template, rules)
    shapes = Shapes(read_top_cell(gds_path), layers)
    findings, width = check_boundary(shapes, limits)
    if width is not None and width > 0:
        findings += check_rails(shapes, limits, width)
        findings += check_wells(shapes, limits, width)
        findings += check_standardc(shapes, limits, width)
    else:
        findings.append("met1 rails, nwell and areaid.standardc: not checked, no prBoundary gives the cell width")
    findings += check_pins(shapes, limits)
    findings += check_devices(shapes, limits)
    findings += check_diffusion_past_gates(shapes, limits)
    findings += check_well_around_p_diffusion(shapes, limits)
    findings += check_poly_contacts_off_psdm(shapes, limits)
    findings += check_cut_sizes(shapes, limits)
    findings += check_implants_around_diffusion(shapes, limits)
    findings += check_npc_around_poly_contacts(shapes, limits)
    return findings


# STAND-INS
# The kit rules that no deck checks on the cells' devices, and the check that measures each instead.
STAND_INS = {
    "poly.7": check_diffusion_past_gates,
    "licon.9": check_poly_contacts_off_psdm,
    "licon.1": check_cut_sizes,
    "ct.1": check_cut_sizes,
    "nsd.5a": check_implants_around_diffusion,
    "psd.5a": check_implants_around_diffusion,
    "licon.15": check_npc_around_poly_contacts,
}


def stand_in(kit_rule, gds_path, template=None, layers=None, rules=None):
    """(check name, findings) of the check standing in for kit_rule on one built cell."""
    check = STAND_INS.get(kit_rule)
    if check is None:
        raise KeyError(f"no stand-in check for {kit_rule}")
    limits = Limits(template or load_template(), rules or load_rules())
    shapes = Shapes(read_top_cell(gds_path), layers or load_layers())
    return check.__name__, check(shapes, limits)


def main(argv):
    if not argv:
        print("usage: python -m adsel.invariants CELL.gds ...", file=sys.stderr)
        return 2
    template, layers, rules = load_template(), load_layers(), load_rules()
    failed = 0
    for path in argv:
        try:
            findings = check_cell(path, template, layers, rules)
        except (OSError, ValueError) as error:
            findings = [f"cannot be checked: {error}"]
        for finding in findings:
            print(f"{path}: {finding}")
        failed += bool(findings)
    print(f"invariants: {len(argv) - failed} of {len(argv)} cells keep the template")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
