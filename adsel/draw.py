import argparse
import datetime
import math
import sys
from collections import Counter, defaultdict
from pathlib import Path

import gdstk

from adsel.cells import CELLS_DIR, CellTableError, cell_info, topology_path
from adsel.rules import STANDARD_CELL, RuleTableError, load_rules
from adsel.template import ROOT, TableError, display_path, load_layers, load_template, write_whole
from adsel.topology import BANDS, ROWS, ROWS_OF, TopologyError, load_topology

RAILS = {"VGND", "VPWR"}
# the nmos and pmos row on either side of each gap
GAP_ROWS = {"gb": ("nb", "pl"), "gt": ("nt", "pu")}
# A fixed GDS timestamp keeps a rebuild byte-equal to the last one.
STAMP = datetime.datetime(2026, 1, 1)


# drawing lengths in integer nm
def nm(value_um):
    return int(round(value_um * 1000))


class Box:
    __slots__ = ("x0", "y0", "x1", "y1")

    def __init__(self, x0, y0, x1, y1):
        self.x0, self.x1 = sorted((x0, x1))
        self.y0, self.y1 = sorted((y0, y1))

    def hull(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def __repr__(self):
        return f"Box({self.x0},{self.y0},{self.x1},{self.y1})"


class DrawError(ValueError):
    """A topology the template can't hold."""


class Dimensions:
    """Rule and template numbers in nm."""

    def __init__(self, rules, template):
        r = lambda *key: nm(rules(*key))
        t = lambda key: nm(template[key])
        self.site, self.height, self.rail_w = t("site_width"), t("cell_height"), t("rail_width")
        self.nwell_lo, self.nwell_hi = t("nwell_lo"), t("nwell_hi")
        self.nwell_over, self.implant_over, self.hvtp_lo = t("nwell_overhang"), t("implant_overhang"), t("hvtp_lo")
        self.nsdm_top = t("nsdm_top")
        self.track_x0, self.track_dx, self.track_y0, self.track_dy = t("track_x0"), t("track_dx"), t("track_y0"), t("track_dy")
        self.gate_l, self.grid = t("gate_length"), t("grid")
        self.mid = self.height // 2
        self.half_pitch = self.site // 2
        self.diff_space, self.diff_nwell = r("diff", "spacing", "diff"), r("diff", "spacing", "nwell")
        self.nwell_encl_diff = r("nwell", "enclosure", "diff")
        self.poly_w, self.poly_space, self.poly_diff = r("poly", "width"), r("poly", "spacing", "poly"), r("poly", "spacing", "diff")
        self.transistor_w, self.contact_gate = r("diff", "width", "poly"), r("licon1", "spacing", "poly")
        self.transistor_rule = rules.rule("diff", "width", "poly").kit_rule
        self.contact_gate_rule = rules.rule("licon1", "spacing", "poly").kit_rule
        self.endcap = r("poly", "extension", "diff")
        self.poly_cut = 2 * self.endcap + self.poly_space
        self.licon = r("licon1", "exact")
        self.licon_space = r("licon1", "spacing", "licon1")
        self.diff_encl = r("diff", "enclosure", "licon1")
        self.diff_encl_opp = r("diff", "enclosure", "licon1", "opposite")
        self.poly_encl, self.poly_encl_opp = r("poly", "enclosure", "licon1"), r("poly", "enclosure", "licon1", "opposite")
        self.pc_diff = r("licon1", "spacing", "diff")
        self.pc_psdm = r("licon1", "spacing", "psdm")
        self.sdm_encl = max(r("nsdm", "enclosure", "diff"), r("psdm", "enclosure", "diff"))
        self.pc_pdiff = self.pc_psdm + r("psdm", "enclosure", "diff")
        self.npc_encl, self.npc_w, self.npc_space = r("npc", "enclosure", "licon1"), r("npc", "width"), r("npc", "spacing", "npc")
        self.li_w, self.li_space = r("li1", "width"), r("li1", "spacing", "li1")
        self.li_encl_opp = r("li1", "enclosure", "licon1", "opposite")
        self.mcon = r("mcon", "exact")
        self.m1_encl, self.m1_encl_opp = r("met1", "enclosure", "mcon"), r("met1", "enclosure", "mcon", "opposite")


class GapFeature:
    """Poly or li1 in a gap, its reach measured from the near band's diffusion edge."""
    __slots__ = ("layer", "x0", "x1", "reach", "net")

    def __init__(self, layer, x0, x1, reach, net):
        self.layer, self.x0, self.x1, self.reach, self.net = layer, x0, x1, reach, net


def gap_height(dim, n_side, p_side, has_pad):
    """Least distance from nmos to pmos diffusion across a gap."""
    # a poly contact alone: licon.14 to the nmos, licon.9 to the pmos
    need = [dim.pc_diff + dim.licon + dim.pc_pdiff] if has_pad else [0]
    space = {"poly": dim.poly_space, "li1": dim.li_space}
    # other nets closer in x than their spacing stack in y
    for a in n_side:
        for b in p_side:
            if a.layer != b.layer or a.net == b.net:
                continue
            dx = max(a.x0 - b.x1, b.x0 - a.x1)
            if dx < space[a.layer]:
                need.append(a.reach + space[a.layer] + b.reach)
    return max(need)


class Layout:
    def __init__(self):
        self.shapes = defaultdict(list)
        self.labels = []

    def add(self, layer, box):
        self.shapes[layer].append(box)

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


class CellDrawer:
    def __init__(self, topology, rules, template):
        self.topo = topology
        # every cell lies under areaid.standardc, so its rows replace the periphery's
        self.dim = Dimensions(rules.inside(STANDARD_CELL), template)
        self.out = Layout()
        self._check_standard_cell_rules()
        self._place_columns()
        self.pads = self._place_pads()
        self._place_rows()

    # ERRORS
    def _fail(self, line, message):
        """Refuses the topology at one of its rows, or at the whole table where line is None."""
        where = display_path(self.topo.path) if self.topo.path else self.topo.cell
        raise DrawError(f"{where}:{line}: {message}" if line else f"{where}: {message}")

    def _line_at(self, bands, edge, y):
        """The line of a device in bands whose bottom (edge 0) or top (edge 1) lies at y, or None."""
        return next((dev.line for dev in self.topo.devices if dev.band in bands and self._device_y(dev)[edge] == y), None)

    def _check_standard_cell_rules(self):
        d = self.dim
        clearance = d.half_pitch - d.gate_l // 2 - d.licon // 2
        if clearance < d.contact_gate:
            self._fail(None, f"a node column's licon1 stands {clearance} nm from the gates beside it, less than "
                             f"the {d.contact_gate} nm of {d.contact_gate_rule} under {STANDARD_CELL}")
        for dev in self.topo.devices:
            if nm(dev.w_um) < d.transistor_w:
                self._fail(dev.line, f"W {dev.w_um} um is narrower than the {d.transistor_w / 1000} um that "
                                     f"{d.transistor_rule} allows a transistor under {STANDARD_CELL}")

    # FLOOR PLAN
    # Bottom to top: VGND rail, nmos row nb, gap gb, lower pmos row pl, poly cut under the VPWR rail,
    # upper pmos row pu, gap gt, nmos row nt, VGND rail. Each row keeps the edge that faces its rail,
    # so a narrower device leaves more of its gap free. A strip (band p) is one pfet across both pmos rows.
    def _place_columns(self):
        d = self.dim
        us = [dev.u for dev in self.topo.devices]
        self.u_lo, self.u_hi = min(us) - 1, max(us) + 1
        end_ext = d.licon // 2 + d.diff_encl
        span = (self.u_hi - self.u_lo) * d.half_pitch + 2 * end_ext
        sites = math.ceil((span + d.diff_space) / d.site)
        self.width = sites * d.site
        self.x0 = (self.width - (self.u_hi - self.u_lo) * d.half_pitch) // 2 - self.u_lo * d.half_pitch
        self.x0 = (self.x0 // d.grid) * d.grid

    def x(self, u):
        return self.x0 + u * self.dim.half_pitch

    def device_at(self, row, u):
        """The device whose gate is at gate column u in a row (a strip sits in both pmos rows), or None."""
        return next((dev for dev in self.topo.devices if dev.u == u and row in ROWS_OF[dev.band]), None)

    def _segments(self, u):
        """Runs of adjacent rows with one gate net in gate column u, bottom to top: [([rows], net)]."""
        segments = []
        for i, row in enumerate(ROWS):
            dev = self.device_at(row, u)
            if dev is None:
                continue
            if segments and segments[-1][1] == dev.gate and ROWS.index(segments[-1][0][-1]) == i - 1:
                segments[-1][0].append(row)
            else:
                segments.append(([row], dev.gate))
        return segments

    def _segment_facing(self, u, gap, side):
        """The segment of gate column u that reaches into a gap from one side or crosses it, or None."""
        n_row, p_row = GAP_ROWS[gap]
        row = n_row if side == "n" else p_row
        return next(((rows, net) for rows, net in self._segments(u) if row in rows), None)

    def _place_pads(self):
        """{pad item: (x centre, poly half width, poly half height)} in nm.

        A pad alone takes licon.8a along x. Two pads of other nets one gate pitch apart would break
        poly.2 and li.3, so both turn the wide enclosure along y and the right one moves right until
        both spacings hold; it still covers its gate."""
        d = self.dim
        wide = (d.licon // 2 + d.poly_encl_opp, d.licon // 2 + d.poly_encl)
        narrow = (d.licon // 2 + d.poly_encl, d.licon // 2 + d.poly_encl_opp)
        apart = max(2 * narrow[0] + d.poly_space, d.licon + 2 * d.li_encl_opp + d.li_space)
        places = {}
        for gap in GAP_ROWS:
            pads = sorted((i for i in self.topo.of("pad") if i.at.startswith(gap + ".")), key=lambda i: i.u)
            xs = [self.x(i.u) for i in pads]
            shape = [wide] * len(pads)
            for k in range(1, len(pads)):
                if pads[k].net == pads[k - 1].net or xs[k] - xs[k - 1] >= apart:
                    continue
                shape[k - 1] = shape[k] = narrow
                moved = xs[k - 1] + apart
                if moved - self.x(pads[k].u) > narrow[0] - d.gate_l // 2:
                    self._fail(pads[k].line, f"pad {pads[k].net} can't move clear of pad {pads[k - 1].net} "
                                             f"(line {pads[k - 1].line}) and still cover its gate")
                xs[k] = max(xs[k], moved)
            for pad, x, (half_x, half_y) in zip(pads, xs, shape):
                places[pad] = (x, half_x, half_y)
        return places

    def _gap_features(self, gap):
        """(nmos side features, pmos side features, whether the gap holds a pad)."""
        d = self.dim
        n_row, p_row = GAP_ROWS[gap]
        reach = {"n": {"pad": d.pc_diff + d.licon + d.poly_encl, "bar": d.poly_diff + d.poly_w},
                 "p": {"pad": d.pc_pdiff + d.licon + d.poly_encl, "bar": d.poly_diff + d.poly_w}}
        li_reach = {"n": d.pc_diff + d.licon, "p": d.pc_pdiff + d.licon}
        sides = {"n": [], "p": []}
        items = [i for i in self.topo.items if i.at.startswith(gap + ".")]
        for item in items:
            side = item.at[-1]
            if item.kind == "bar":
                x0, x1 = sorted((self.x(item.u), self.x(item.u2)))
                sides[side].append(GapFeature("poly", x0 - d.gate_l // 2, x1 + d.gate_l // 2, reach[side]["bar"], item.net))
            elif item.kind == "pad":
                x, half_x, half_y = self.pads[item]
                half = d.licon // 2
                pad_reach = (d.pc_diff if side == "n" else d.pc_pdiff) + half + half_y
                sides[side].append(GapFeature("poly", x - half_x, x + half_x, pad_reach, item.net))
                sides[side].append(GapFeature("li1", x - half - d.li_encl_opp, x + half + d.li_encl_opp,
                                              li_reach[side], item.net))
            elif item.kind == "li1" and item.at == item.at2:
                x0, x1 = sorted((self.x(item.u), self.x(item.u2)))
                sides[side].append(GapFeature("li1", x0 - d.li_w // 2, x1 + d.li_w // 2, li_reach[side], item.net))
        for u in sorted({dev.u for dev in self.topo.devices}):
            for rows, net in self._segments(u):
                if (n_row in rows) == (p_row in rows):
                    continue  # poly crosses the gap or stays clear of it
                side = "n" if n_row in rows else "p"
                if self._reaches_across(u, net, gap, side):
                    continue  # poly crosses the gap to the far level
                touching = [i for i in items if i.net == net and i.kind in ("bar", "pad") and i.at[-1] == side
                            and min(i.u, i.u2) <= u <= max(i.u, i.u2)]
                ext = max([reach[side]["bar"] for i in touching if i.kind == "bar"]
                          + [(d.pc_diff if side == "n" else d.pc_pdiff) + d.licon // 2 + self.pads[i][2]
                             for i in touching if i.kind == "pad"] + [d.endcap])
                x = self.x(u)
                sides[side].append(GapFeature("poly", x - d.gate_l // 2, x + d.gate_l // 2, ext, net))
        has_pad = any(i.kind == "pad" for i in items)
        return sides["n"], sides["p"], has_pad

    def _device_y(self, dev):
        d = self.dim
        w = nm(dev.w_um)
        if dev.band == "nb":
            return self.nb_lo, self.nb_lo + w
        if dev.band == "nt":
            return self.nt_hi - w, self.nt_hi
        if dev.band == "pl":
            return self.pl_hi - w, self.pl_hi
        if dev.band == "pu":
            return self.pu_lo, self.pu_lo + w
        lo = ((d.mid - w // 2) // d.grid) * d.grid
        return lo, lo + w

    def _place_rows(self):
        d = self.dim
        # nmos rows clear of the rail li1
        self.nb_lo = d.li_w // 2 + d.li_space + d.li_encl_opp - d.diff_encl_opp
        self.nt_hi = d.height - self.nb_lo
        # the pmos rows meet at the poly cut: two poly.8 end caps and poly.2 between them
        self.pl_hi = ((d.mid - d.poly_cut // 2) // d.grid) * d.grid
        self.pu_lo = d.height - self.pl_hi
        spans = {row: [] for row in BANDS}
        for dev in self.topo.devices:
            spans[dev.band].append(self._device_y(dev))
        nb_hi = max((hi for _, hi in spans["nb"]), default=self.nb_lo)
        nt_lo = min((lo for lo, _ in spans["nt"]), default=self.nt_hi)
        pmos = spans["pl"] + spans["pu"] + spans["p"]
        if not pmos:
            self._fail(None, "no pmos device")
        p_lo = min(lo for lo, _ in pmos)
        p_hi = max(hi for _, hi in pmos)
        # n-well and hd tap clearance
        for row, reach, line in (("nb", nb_hi, self._line_at(("nb",), 1, nb_hi)),
                                 ("nt", d.height - nt_lo, self._line_at(("nt",), 0, nt_lo))):
            if reach > d.nwell_lo - d.diff_nwell:
                self._fail(line, f"row {row} reaches {reach} nm from its rail, within "
                                 f"{d.diff_nwell} nm of the n-well (difftap.9)")
            if reach + d.sdm_encl > d.nsdm_top:
                self._fail(line, f"row {row} reaches {reach} nm from its rail and puts nsdm above "
                                 f"{d.nsdm_top} nm, where the hd tap's n+ tap implant needs room (nsdm.1)")
        if p_lo < d.nwell_lo + d.nwell_encl_diff or p_hi > d.nwell_hi - d.nwell_encl_diff:
            line = (self._line_at(("pl", "pu", "p"), 0, p_lo) if p_lo < d.nwell_lo + d.nwell_encl_diff
                    else self._line_at(("pl", "pu", "p"), 1, p_hi))
            self._fail(line, f"pmos W does not fit in the n-well: pdiff spans {p_lo} to {p_hi} nm, "
                             f"the n-well less difftap.8 allows {d.nwell_lo + d.nwell_encl_diff} to "
                             f"{d.nwell_hi - d.nwell_encl_diff} nm")
        self.rows_y = {"nb": (self.nb_lo, nb_hi), "p": (p_lo, p_hi), "nt": (nt_lo, self.nt_hi)}
        # gaps: what the poly and li1 in each needs against what the widths leave
        pmos_bands = ("pl", "pu", "p")
        beside = {"gb": (self._line_at(("nb",), 1, nb_hi), self._line_at(pmos_bands, 0, p_lo)),
                  "gt": (self._line_at(("nt",), 0, nt_lo), self._line_at(pmos_bands, 1, p_hi))}
        for gap, room in (("gb", p_lo - nb_hi), ("gt", nt_lo - p_hi)):
            need = gap_height(d, *self._gap_features(gap))
            if need > room:
                n_line, p_line = beside[gap]
                line, other = (n_line, p_line) if n_line else (p_line, None)
                self._fail(line, f"gap {gap} is {room} nm tall, its poly and li1 need {need} nm: narrow this "
                                 + (f"device or the pmos device at line {other}" if other else "device"))

    # LEVELS
    def level(self, at, u=None, line=None):
        """(lo, hi) in y of a named level, for a band its contact column at u; line is the row asking."""
        d = self.dim
        nb_hi = self.rows_y["nb"][1]
        p_lo, p_hi = self.rows_y["p"]
        nt_lo = self.rows_y["nt"][0]
        if at in BANDS:
            column = self.contact_li1.get((at, u))
            if column is None:
                self._fail(line, f"no contact column in band {at} at u {u}")
            return column.y0, column.y1
        if at.startswith("y:"):
            y = d.track_y0 + int(at[2:]) * d.track_dy
            return y - d.li_w // 2, y + d.li_w // 2
        rails = {"rail.b": 0, "rail.m": d.mid, "rail.t": d.height}
        if at in rails:
            return rails[at] - d.li_w // 2, rails[at] + d.li_w // 2
        licon_rows = {
            "gb.n": nb_hi + d.pc_diff,
            "gb.p": p_lo - d.pc_pdiff - d.licon,
            "gt.p": p_hi + d.pc_pdiff,
            "gt.n": nt_lo - d.pc_diff - d.licon,
        }
        return licon_rows[at], licon_rows[at] + d.licon

    def bar_y(self, at):
        d = self.dim
        nb_hi = self.rows_y["nb"][1]
        p_lo, p_hi = self.rows_y["p"]
        nt_lo = self.rows_y["nt"][0]
        return {
            "gb.n": (nb_hi + d.poly_diff, nb_hi + d.poly_diff + d.poly_w),
            "gb.p": (p_lo - d.poly_diff - d.poly_w, p_lo - d.poly_diff),
            "gt.p": (p_hi + d.poly_diff, p_hi + d.poly_diff + d.poly_w),
            "gt.n": (nt_lo - d.poly_diff - d.poly_w, nt_lo - d.poly_diff),
        }[at]

    # DRAWING
    def draw(self):
        self._check_strips()
        self._check_gap_items()
        self._draw_diffusion_and_contacts()
        self._draw_poly()
        self._draw_pads()
        self._draw_routes()
        self._draw_rails()
        self._draw_wells_and_implants()
        self._draw_pins()
        return self.out

    def _band_devices(self, band):
        return sorted((dev for dev in self.topo.devices if dev.band == band), key=lambda dev: dev.u)

    def _check_strips(self):
        """Adjacent devices share their node. Separate strips leave a node column empty between them."""
        self.nodes = {}
        for band in BANDS:
            for dev in self._band_devices(band):
                for u, net in ((dev.u - 1, dev.left), (dev.u + 1, dev.right)):
                    old = self.nodes.get((band, u))
                    if old is not None and old != net:
                        self._fail(dev.line, f"band {band} node u {u} is {old} on one side and {net} on the other")
                    self.nodes[(band, u)] = net
        for band, u in self.nodes:
            if band == "p" and (("pl", u) in self.nodes or ("pu", u) in self.nodes):
                strip, split = (next(dev for dev in self.topo.devices if dev.band in bands and u in (dev.u - 1, dev.u + 1))
                                for bands in (("p",), ("pl", "pu")))
                self._fail(split.line, f"node u {u} joins a pmos strip (line {strip.line}) to a split pmos device; "
                                       f"the template draws a strip only beside strips")
        for row in ROWS:
            us = sorted(u for band, u in self.nodes if row in ROWS_OF[band])
            for a, b in zip(us, us[1:]):
                if b - a == 2 and self.device_at(row, a + 1) is None:
                    self._fail(self.device_at(row, b + 1).line,
                               f"row {row} strips at u {a} and {b} (this device and the one at line "
                               f"{self.device_at(row, a - 1).line}) are closer than difftap.3 allows; "
                               f"leave a node column empty")

    def _check_gap_items(self):
        """Every pad and bar lands on poly of its own net, and a pad between gates sits on a bar."""
        for item in self.topo.items:
            if item.kind not in ("bar", "pad"):
                continue
            gap, side = item.at.split(".")
            lo, hi = sorted((item.u, item.u2))
            for u in range(lo, hi + 1):
                if u % 2 == 0:
                    continue
                segment = self._segment_facing(u, gap, side)
                if segment is not None and segment[1] != item.net:
                    self._fail(item.line, f"{item.kind} {item.net} at {item.at} touches the {segment[1]} gate at u {u}")
            on_bar = any(bar.net == item.net and bar.at == item.at and min(bar.u, bar.u2) <= item.u <= max(bar.u, bar.u2)
                         for bar in self.topo.of("bar"))
            if item.kind == "pad" and not on_bar and (item.u % 2 == 0 or self._segment_facing(item.u, gap, side) is None):
                self._fail(item.line, f"pad {item.net} at u {item.u} {item.at} is on no gate and no bar")

    def _net_uses(self):
        uses = Counter(self.nodes.values())
        for dev in self.topo.devices:
            uses[dev.gate] += 1
        for item in self.topo.items:
            uses[item.net] += 1
        return uses

    def _draw_diffusion_and_contacts(self):
        d = self.dim
        end_ext = d.licon // 2 + d.diff_encl
        self.contact_li1 = {}
        uses = self._net_uses()
        for band in BANDS:
            devices = {dev.u: dev for dev in self._band_devices(band)}
            for u, dev in devices.items():
                y0, y1 = self._device_y(dev)
                left = self.x(u - 1) - (end_ext if (u - 2) not in devices else 0)
                right = self.x(u + 1) + (end_ext if (u + 2) not in devices else 0)
                self.out.add("diff", Box(left, y0, right, y1))
            for (b, u), net in sorted(self.nodes.items()):
                if b != band or not (net in RAILS or uses[net] > 1):
                    continue
                spans = [self._device_y(devices[v]) for v in (u - 1, u + 1) if v in devices]
                y0, y1 = max(lo for lo, _ in spans), min(hi for _, hi in spans)
                line = next(devices[v].line for v in (u - 1, u + 1) if v in devices)
                self._contact_column(band, u, net, y0 + d.diff_encl_opp, y1 - d.diff_encl_opp, line)

    def _contact_column(self, band, u, net, y_lo, y_hi, line=None):
        d = self.dim
        count = (y_hi - y_lo + d.licon_space) // (d.licon + d.licon_space)
        if count < 1:
            self._fail(line, f"band {band} u {u}: no room for a licon1")
        used = count * d.licon + (count - 1) * d.licon_space
        start = y_lo + ((y_hi - y_lo - used) // 2 // d.grid) * d.grid
        x = self.x(u)
        for k in range(count):
            y = start + k * (d.licon + d.licon_space)
            self.out.add("licon1", Box(x - d.licon // 2, y, x + d.licon // 2, y + d.licon))
        li = Box(x - d.li_w // 2, start - d.li_encl_opp, x + d.li_w // 2, start + used + d.li_encl_opp)
        if net == "VGND" and band == "nb":
            li = li.hull(Box(li.x0, 0, li.x1, li.y0))
        if net == "VGND" and band == "nt":
            li = li.hull(Box(li.x0, li.y1, li.x1, d.height))
        if net == "VPWR":
            li = li.hull(Box(li.x0, d.mid - d.mcon // 2, li.x1, d.mid + d.mcon // 2))
            self.out.add("mcon", Box(x - d.mcon // 2, d.mid - d.mcon // 2, x + d.mcon // 2, d.mid + d.mcon // 2))
        self.contact_li1[(band, u)] = li
        self.out.add("li1", li)

    def _reaches_across(self, u, net, gap, side):
        """Whether gate column u's segment facing a gap from one side meets a bar or pad of its net at
        the far level, which it may where the far row has no gate in that column."""
        far = "p" if side == "n" else "n"
        if self._segment_facing(u, gap, far) is not None:
            return False
        return any(item.net == net and item.at == f"{gap}.{far}" and item.kind in ("bar", "pad")
                   and min(item.u, item.u2) <= u <= max(item.u, item.u2) for item in self.topo.items)

    def _poly_reach(self, u, net, gap, side):
        """y spans of this net's bars and pads in a gap that touch gate column u: those on its side,
        and those at the far level where the far row has no gate in that column."""
        d = self.dim
        spans = []
        far = "p" if side == "n" else "n"
        levels = {f"{gap}.{side}"}
        if self._segment_facing(u, gap, far) is None:
            levels.add(f"{gap}.{far}")
        for item in self.topo.items:
            if item.net != net or item.at not in levels:
                continue
            if item.kind == "bar" and min(item.u, item.u2) <= u <= max(item.u, item.u2):
                spans.append(self.bar_y(item.at))
            if item.kind == "pad" and item.u == u:
                lo, hi = self.level(item.at)
                half_y = self.pads[item][2] - d.licon // 2
                spans.append((lo - half_y, hi + half_y))
        return spans

    def _draw_poly(self):
        d = self.dim
        columns = sorted({dev.u for dev in self.topo.devices})
        for u in columns:
            for rows, net in self._segments(u):
                lo = self._device_y(self.device_at(rows[0], u))[0] - d.endcap
                hi = self._device_y(self.device_at(rows[-1], u))[1] + d.endcap
                for gap in GAP_ROWS:
                    for side in ("n", "p"):
                        if self._segment_facing(u, gap, side) != (rows, net):
                            continue
                        for s_lo, s_hi in self._poly_reach(u, net, gap, side):
                            lo, hi = min(lo, s_lo), max(hi, s_hi)
                x = self.x(u)
                self.out.add("poly", Box(x - d.gate_l // 2, lo, x + d.gate_l // 2, hi))
        for bar in self.topo.of("bar"):
            y0, y1 = self.bar_y(bar.at)
            x0, x1 = sorted((self.x(bar.u), self.x(bar.u2)))
            self.out.add("poly", Box(x0 - d.gate_l // 2, y0, x1 + d.gate_l // 2, y1))

    def _draw_pads(self):
        d = self.dim
        self.pad_licons = []
        for pad in self.topo.of("pad"):
            x, half_x, half_y = self.pads[pad]
            lo, hi = self.level(pad.at)
            self.out.add("licon1", Box(x - d.licon // 2, lo, x + d.licon // 2, hi))
            self.out.add("poly", Box(x - half_x, (lo + hi) // 2 - half_y, x + half_x, (lo + hi) // 2 + half_y))
            self.out.add("li1", Box(x - d.licon // 2 - d.li_encl_opp, lo, x + d.licon // 2 + d.li_encl_opp, hi))
            self.pad_licons.append((x - d.licon // 2, lo, x + d.licon // 2, hi))

    def _point(self, u, at, half, line):
        lo, hi = self.level(at, u, line)
        x = self.x(u)
        return Box(x - half, lo, x + half, hi)

    def _draw_routes(self):
        d = self.dim
        for item in self.topo.of("li1"):
            box = self._point(item.u, item.at, d.li_w // 2, item.line).hull(
                self._point(item.u2, item.at2, d.li_w // 2, item.line))
            self.out.add("li1", box)
        for item in self.topo.of("mcon"):
            lo, hi = self.level(item.at, item.u, item.line)
            y = (lo + hi) // 2
            x = self.x(item.u)
            self.out.add("mcon", Box(x - d.mcon // 2, y - d.mcon // 2, x + d.mcon // 2, y + d.mcon // 2))
        for item in self.topo.of("met1"):
            a, b = self._met1_end(item.u, item.at, item.line), self._met1_end(item.u2, item.at2, item.line)
            self.out.add("met1", a.hull(b))

    def _met1_end(self, u, at, line):
        """A met1 end that encloses an mcon there: m1.4 on every side, m1.5 on the two along x."""
        d = self.dim
        lo, hi = self.level(at, u, line)
        y = (lo + hi) // 2
        x = self.x(u)
        half_x, half_y = d.mcon // 2 + d.m1_encl_opp, d.mcon // 2 + d.m1_encl
        return Box(x - half_x, y - half_y, x + half_x, y + half_y)

    def _draw_rails(self):
        d = self.dim
        for y in (0, d.height // 2, d.height):
            self.out.add("met1", Box(0, y - d.rail_w // 2, self.width, y + d.rail_w // 2))
        for y in (0, d.height):
            self.out.add("li1", Box(0, y - d.li_w // 2, self.width, y + d.li_w // 2))
            x = d.track_x0
            while x + d.mcon // 2 <= self.width:
                self.out.add("mcon", Box(x - d.mcon // 2, y - d.mcon // 2, x + d.mcon // 2, y + d.mcon // 2))
                x += d.track_dx

    def _draw_wells_and_implants(self):
        d, w, h = self.dim, self.width, self.dim.height
        nb_hi, (p_lo, p_hi), nt_lo = self.rows_y["nb"][1], self.rows_y["p"], self.rows_y["nt"][0]
        self.out.add("nwell", Box(-d.nwell_over, d.nwell_lo, w + d.nwell_over, d.nwell_hi))
        self.out.add("nsdm", Box(0, -d.implant_over, w, nb_hi + d.sdm_encl))
        self.out.add("nsdm", Box(0, nt_lo - d.sdm_encl, w, h + d.implant_over))
        self.out.add("psdm", Box(0, p_lo - d.sdm_encl, w, p_hi + d.sdm_encl))
        self.out.add("hvtp", Box(0, d.hvtp_lo, w, h - d.hvtp_lo))
        self.out.add("areaid.standardc", Box(0, 0, w, h))
        self.out.add("prboundary", Box(0, 0, w, h))
        for box in self._npc_boxes():
            self.out.add("npc", box)

    def _npc_boxes(self):
        """npc around each poly licon1 (licon.15, at least npc.1 wide), merged where closer than npc.2."""
        d = self.dim
        grow = max(d.npc_encl, (d.npc_w - d.licon) // 2)
        boxes = [Box(x0 - grow, y0 - grow, x1 + grow, y1 + grow) for x0, y0, x1, y1 in self.pad_licons]
        merged = True
        while merged:
            merged = False
            for i in range(len(boxes)):
                for j in range(i + 1, len(boxes)):
                    a, b = boxes[i], boxes[j]
                    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
                    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
                    if dx * dx + dy * dy < d.npc_space * d.npc_space:
                        boxes[i] = a.hull(b)
                        del boxes[j]
                        merged = True
                        break
                if merged:
                    break
        return boxes

    def _draw_pins(self):
        d, w, h = self.dim, self.width, self.dim.height
        half = d.li_w // 2
        for pin in self.topo.of("pin"):
            x = d.track_x0 + pin.u * d.track_dx
            if not pin.at.startswith("y:"):
                self._fail(pin.line, "a pin sits on a track y:K")
            y = d.track_y0 + int(pin.at[2:]) * d.track_dy
            self.out.add("li1.pin", Box(x - half, y - half, x + half, y + half))
            self.out.label("li1.label", pin.net, x, y)
        for net, y in (("VGND", 0), ("VPWR", h // 2), ("VGND", h)):
            self.out.add("met1.pin", Box(0, y - d.rail_w // 2, w, y + d.rail_w // 2))
            self.out.label("met1.label", net, d.track_x0, y)
        mid = d.mid
        self.out.add("nwell.pin", Box(d.track_x0 - half, mid - half, d.track_x0 + half, mid + half))
        self.out.label("nwell.label", "VPB", d.track_x0, mid)
        self.out.add("pwell.pin", Box(d.track_x0 - half, -half, d.track_x0 + half, half))
        self.out.label("pwell.label", "VNB", d.track_x0, 0)


def merged_polygons(boxes):
    polygons = [gdstk.rectangle((b.x0 / 1000, b.y0 / 1000), (b.x1 / 1000, b.y1 / 1000)) for b in boxes]
    return gdstk.boolean(polygons, [], "or", precision=1e-4)


def write_gds(name, layout, path, layers):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(name)
    for layer, boxes in layout.shapes.items():
        gds_layer, datatype = layers[layer]
        for polygon in merged_polygons(boxes):
            polygon.layer, polygon.datatype = gds_layer, datatype
            cell.add(polygon)
    for layer, text, x, y in layout.labels:
        gds_layer, datatype = layers[layer]
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=gds_layer, texttype=datatype))
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, lambda part: lib.write_gds(str(part), timestamp=STAMP))


def check_pins(topology, info, table):
    """The topology's pin rows name the pins of the cell's row in cells/cells.csv, each of them."""
    for pin in topology.of("pin"):
        if pin.net not in info.pins:
            raise DrawError(f"{display_path(topology.path)}:{pin.line}: pin {pin.net} is not a pin of {info.name} "
                            f"in {display_path(table)} ({' '.join(info.pins)})")
    drawn = {pin.net for pin in topology.of("pin")}
    for name in info.pins:
        if name not in drawn:
            raise DrawError(f"{display_path(table)}:{info.line}: pin {name} of {info.name} has no pin row in "
                            f"{display_path(topology.path)}")


def build(cell, out_dir=ROOT / "build" / "gds", cells_dir=CELLS_DIR):
    info = cell_info(cell, cells_dir)
    topology = load_topology(cell, topology_path(cell, cells_dir))
    check_pins(topology, info, Path(cells_dir) / "cells.csv")
    drawer = CellDrawer(topology, load_rules(), load_template())
    layout = drawer.draw()
    path = Path(out_dir) / f"{cell}.gds"
    write_gds(cell, layout, path, load_layers())
    return path, drawer


INPUT_ERRORS = (CellTableError, TopologyError, DrawError, RuleTableError, TableError)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw each cell's layout into build/gds")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    for cell in args.cells:
        try:
            path, drawer = build(cell, args.out)
        except INPUT_ERRORS as error:
            # a layout from an earlier run no longer matches the inputs
            (Path(args.out) / f"{cell}.gds").unlink(missing_ok=True)
            print(error, file=sys.stderr)
            return 1
        print(f"{display_path(path)}: {drawer.width / 1000:.2f} x {drawer.dim.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
