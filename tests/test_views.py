from pathlib import Path

import gdstk
import pytest

from adsel.area import AreaError, macro_size
from adsel.draw import CellDrawer, DrawError
from adsel.lef import cell_lef, rectangles
from adsel.rules import STANDARD_CELL, load_rules
from adsel.template import load_layers, load_template
from adsel.topology import load_topology
from adsel.verilog import verilog_expression
from adsel.cells import load_cells

ROOT = Path(__file__).resolve().parent.parent
HEADER = "row,net,band,u,at,u2,at2,left,right,w_um\n"


def drawer(tmp_path, rows):
    path = tmp_path / "topology.csv"
    path.write_text(HEADER + rows)
    return CellDrawer(load_topology("x", path), load_rules(), load_template())


def test_nmos_band_too_wide_for_the_hd_tap_is_refused(tmp_path):
    # At W 0.61 um nsdm stops at 1.010 um, inside the 1.015 um hd uses, so the hd tap's n+ implant
    # keeps nsdm.1. At W 0.62 um nsdm reaches 1.020 um.
    drawer(tmp_path, "device,A,nb,1,,,,VGND,Y,0.61\ndevice,A,p,1,,,,VPWR,Y,1.0\n")
    with pytest.raises(DrawError, match="nsdm above"):
        drawer(tmp_path, "device,A,nb,1,,,,VGND,Y,0.62\ndevice,A,p,1,,,,VPWR,Y,1.0\n")


@pytest.mark.parametrize("left, right", [(0.42, 0.61), (0.61, 0.42)])
def test_nsdm_reaches_the_widest_bottom_nmos_device(tmp_path, left, right):
    d = drawer(tmp_path, f"device,A,nb,1,,,,Y,VGND,{left}\ndevice,B,nb,3,,,,VGND,Y,{right}\n"
                         "device,A,p,1,,,,VPWR,Y,1.0\n")
    layout = d.draw()
    enclosure = round(load_rules().inside(STANDARD_CELL)("nsdm", "enclosure", "diff") * 1000)
    top = max(b.y1 for b in layout.shapes["diff"] if b.y1 < d.dim.nwell_lo)
    assert top == d.nb_lo + 610
    bottom_nsdm = [b for b in layout.shapes["nsdm"] if b.y0 < 0]
    assert bottom_nsdm and max(b.y1 for b in bottom_nsdm) >= top + enclosure


NMOS = "device,A,nb,1,,,,VGND,Y,0.61\n"


@pytest.mark.parametrize("band", ["pl", "pu"])
def test_pmos_row_past_the_nwell_enclosure_is_refused(tmp_path, band):
    # each pmos row runs 1.0 um from the poly cut to the n-well less difftap.8
    drawer(tmp_path, NMOS + f"device,A,{band},1,,,,VPWR,Y,1.0\n")
    with pytest.raises(DrawError, match="does not fit in the n-well"):
        drawer(tmp_path, NMOS + f"device,A,{band},1,,,,VPWR,Y,1.005\n")


def test_strip_past_the_nwell_enclosure_is_refused(tmp_path):
    drawer(tmp_path, "device,A,p,1,,,,VPWR,Y,2.47\n")
    with pytest.raises(DrawError, match="does not fit in the n-well"):
        drawer(tmp_path, "device,A,p,1,,,,VPWR,Y,2.48\n")


def poly_spans(layout, x):
    """y spans of the poly boxes that cover x, bottom to top."""
    return sorted((b.y0, b.y1) for b in layout.shapes["poly"] if b.x0 <= x <= b.x1)


def test_pmos_rows_meet_at_the_poly_cut(tmp_path):
    d = drawer(tmp_path, NMOS + "device,B,pl,1,,,,VPWR,Y,1.0\ndevice,C,pu,1,,,,VPWR,Y,1.0\n")
    layout = d.draw()
    spans = poly_spans(layout, d.x(1))
    lower = next(s for s in spans if s[0] < d.dim.mid < s[1] + d.dim.poly_space)
    upper = next(s for s in spans if s[0] > d.dim.mid)
    # two poly.8 end caps and poly.2 between them, centred on the rail
    assert upper[0] - lower[1] == d.dim.poly_space
    assert d.pl_hi + d.dim.endcap == lower[1] and d.pu_lo - d.dim.endcap == upper[0]
    assert d.pu_lo - d.pl_hi == 2 * d.dim.endcap + d.dim.poly_space


def test_one_gate_net_in_both_pmos_rows_crosses_the_rail(tmp_path):
    d = drawer(tmp_path, NMOS + "device,B,pl,1,,,,VPWR,Y,1.0\ndevice,B,pu,1,,,,VPWR,Y,1.0\n")
    spans = poly_spans(d.draw(), d.x(1))
    assert any(lo < d.pl_hi and hi > d.pu_lo for lo, hi in spans)


def test_gap_too_short_for_its_pad_is_refused(tmp_path):
    # teb pad over the end cap of the TE gate below: 0.455 + poly.2 + 0.13 = 0.795 um
    rows = "device,TE,nb,1,,,,VGND,Y,0.61\npad,teb,,1,gb.p,,,,,\n"
    drawer(tmp_path, rows + "device,teb,pl,1,,,,VPWR,Y,0.805\n")
    with pytest.raises(DrawError, match="gap gb is 790 nm tall, its poly and li1 need 795 nm"):
        drawer(tmp_path, rows + "device,teb,pl,1,,,,VPWR,Y,0.81\n")


def test_strip_beside_a_split_device_is_refused(tmp_path):
    with pytest.raises(DrawError, match="joins a pmos strip"):
        drawer(tmp_path, NMOS + "device,A,p,1,,,,VPWR,Y,2.0\ndevice,B,pl,3,,,,Y,VPWR,1.0\n").draw()


def test_pad_on_a_gate_of_another_net_is_refused(tmp_path):
    rows = NMOS + "device,A,pl,1,,,,VPWR,Y,1.0\n"
    with pytest.raises(DrawError, match="pad B at gb.n touches the A gate at u 1"):
        drawer(tmp_path, rows + "pad,B,,1,gb.n,,,,,\n").draw()


def test_pad_on_no_gate_and_no_bar_is_refused(tmp_path):
    rows = NMOS + "device,A,pl,1,,,,VPWR,Y,1.0\n"
    with pytest.raises(DrawError, match="pad A at u 2 gb.n is on no gate and no bar"):
        drawer(tmp_path, rows + "pad,A,,2,gb.n,,,,,\n").draw()
    drawer(tmp_path, rows + "bar,A,,1,gb.n,3,,,,\npad,A,,2,gb.n,,,,,\n").draw()


@pytest.mark.parametrize("pads", ["pad,TE,,1,gb.n,,,,,\npad,A,,3,gb.p,,,,,\n",
                                  "pad,A,,3,gb.p,,,,,\npad,TE,,1,gb.n,,,,,\n"])
def test_pads_of_two_nets_one_pitch_apart_move_clear(tmp_path, pads):
    rows = ("device,TE,nb,1,,,,VGND,Y,0.42\ndevice,A,nb,3,,,,Y,VGND,0.42\n"
            "device,teb,pl,1,,,,VPWR,Y,0.7\ndevice,A,pl,3,,,,Y,VPWR,0.7\n")
    d = drawer(tmp_path, rows + pads)
    dim = d.dim
    (x0, half0, _), (x1, half1, _) = sorted(d.pads.values())
    # poly.2 between the pads and li.3 between their li1
    assert x1 - half1 - (x0 + half0) >= dim.poly_space
    assert x1 - x0 >= dim.licon + 2 * dim.li_encl_opp + dim.li_space
    # the moved pad still covers its gate
    assert x1 - half1 <= d.x(3) - dim.gate_l // 2


def test_pads_of_one_net_one_pitch_apart_stay_on_their_gates(tmp_path):
    rows = ("device,A,nb,1,,,,VGND,Y,0.42\ndevice,A,nb,3,,,,Y,VGND,0.42\n"
            "device,A,pl,1,,,,VPWR,Y,0.7\ndevice,A,pl,3,,,,Y,VPWR,0.7\n"
            "pad,A,,1,gb.n,,,,,\npad,A,,3,gb.n,,,,,\n")
    d = drawer(tmp_path, rows)
    assert sorted(x for x, _, _ in d.pads.values()) == [d.x(1), d.x(3)]


def test_strips_one_node_apart_are_refused(tmp_path):
    pmos = "device,A,p,1,,,,VPWR,Y,1.0\n"
    # strips at u 0-2 and 6-8, node u 4 empty
    drawer(tmp_path, "device,A,nb,1,,,,VGND,Y,0.61\ndevice,B,nb,7,,,,W,VGND,0.61\n" + pmos).draw()
    # strips at u 0-2 and 4-6, too close
    with pytest.raises(DrawError, match="difftap.3"):
        drawer(tmp_path, "device,A,nb,1,,,,VGND,Y,0.61\ndevice,B,nb,5,,,,W,VGND,0.61\n" + pmos).draw()


def test_unequal_devices_step_at_their_shared_node(tmp_path):
    # W 0.61 um at u 1 and 0.42 um at u 3 share the VGND node at u 2
    d = drawer(tmp_path, "device,A,nb,1,,,,Y,VGND,0.61\ndevice,B,nb,3,,,,VGND,Y,0.42\n"
                         "device,A,p,1,,,,VPWR,Y,1.0\n")
    layout = d.draw()
    dim, end_ext, node = d.dim, d.dim.licon // 2 + d.dim.diff_encl, d.x(2)
    diffusion = sorted((b.x0, b.y0, b.x1, b.y1) for b in layout.shapes["diff"] if b.y1 < dim.nwell_lo)
    wide = (d.x(0) - end_ext, d.nb_lo, node, d.nb_lo + 610)
    narrow = (node, d.nb_lo, d.x(4) + end_ext, d.nb_lo + 420)
    assert diffusion == [wide, narrow]
    licons = [b for b in layout.shapes["licon1"] if b.x0 < node < b.x1 and b.y1 < dim.nwell_lo]
    assert licons
    assert min(b.y0 for b in licons) >= d.nb_lo + dim.diff_encl_opp
    assert max(b.y1 for b in licons) <= d.nb_lo + 420 - dim.diff_encl_opp


def test_node_with_two_nets_is_refused(tmp_path):
    with pytest.raises(DrawError, match="on one side"):
        drawer(tmp_path, "device,A,nb,1,,,,VGND,Y,0.61\ndevice,B,nb,3,,,,Q,VGND,0.61\n"
                         "device,A,p,1,,,,VPWR,Y,1.0\n").draw()


def test_rectangles_cover_an_l_shape_exactly():
    shape = gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 3), (0, 3)])
    rects = rectangles(shape)
    assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) == pytest.approx(shape.area())
    assert len(rects) == 2


def test_rectangles_of_a_u_shape_merge_the_taller_arm():
    # base 5 x 1, left arm 3 tall, right arm 2 tall: the left arm's two slabs merge into one
    shape = gdstk.Polygon([(0, 0), (5, 0), (5, 3), (4, 3), (4, 1), (1, 1), (1, 4), (0, 4)])
    rects = rectangles(shape)
    assert rects == [[0, 0, 5, 1], [0, 1, 1, 4], [4, 1, 5, 3]]
    union = gdstk.boolean([gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in rects], [], "or")
    assert gdstk.boolean(union, shape, "xor") == []
    assert sum((r[2] - r[0]) * (r[3] - r[1]) for r in rects) == pytest.approx(shape.area())


def lef_of_built(cell):
    """The LEF of a cell from its built GDS, so that a change to adsel.lef shows without a make."""
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built: run `make views-built` first (make unit does)"
    return cell_lef(cell, gds)


@pytest.mark.parametrize("cell", sorted(load_cells()))
def test_lef_names_every_pin_of_the_cell_table(cell):
    text = lef_of_built(cell)
    info = load_cells()[cell]
    for pin in (*info.inputs, info.output, "VPWR", "VGND", "VPB", "VNB"):
        assert f"  PIN {pin}\n" in text
    direction = "OUTPUT TRISTATE" if info.three_state else "OUTPUT"
    assert "SITE adsel_dh ;" in text and f"  PIN {info.output}\n    DIRECTION {direction} ;" in text


def signal_pin_rects(text, pin):
    """(layer, RECT line) of each RECT in one PIN's PORT."""
    body = text.split(f"  PIN {pin}\n", 1)[1].split(f"  END {pin}\n", 1)[0]
    layer, rects = None, []
    for line in body.splitlines():
        if line.strip().startswith("LAYER "):
            layer = line.split()[1]
        elif line.strip().startswith("RECT "):
            rects.append((layer, line.strip()))
    return rects


def drawn_on(cell, layer):
    """The built cell's shapes on li1 or met1, merged."""
    gds = gdstk.read_gds(str(ROOT / "build" / "gds" / f"{cell}.gds"))
    number = load_layers()[layer]
    top = next(c for c in gds.cells if c.name == cell)
    return gdstk.boolean([p for p in top.polygons if (p.layer, p.datatype) == number], [], "or", precision=1e-4)


# A pin reaches the router on li1. met1 of the same net, where li1 can't cross a gap, joins its PORT.
@pytest.mark.parametrize("cell", sorted(load_cells()))
def test_signal_pin_rects_sit_on_their_layer_and_li1_first(cell):
    text = lef_of_built(cell)
    info = load_cells()[cell]
    drawn = {layer: drawn_on(cell, layer) for layer in ("li1", "met1")}
    for pin in info.pins:
        rects = signal_pin_rects(text, pin)
        assert rects, f"PIN {pin} has no RECT"
        assert any(layer == "li1" for layer, _ in rects), f"PIN {pin} has no li1"
        for layer, rect in rects:
            assert layer in drawn, (pin, layer, rect)
            x0, y0, x1, y1 = (float(v) for v in rect.split()[1:5])
            outside = gdstk.boolean(gdstk.rectangle((x0, y0), (x1, y1)), drawn[layer], "not", precision=1e-4)
            assert not outside, f"PIN {pin}: {rect} under LAYER {layer} is not drawn on {layer}"


def test_macro_size_reads_and_refuses():
    lef = "MACRO a\n  SIZE 3.680 BY 5.440 ;\nEND a\nMACRO b\n  CLASS CORE ;\nEND b\n"
    assert macro_size(lef, "a", "t") == (3.68, 5.44)
    with pytest.raises(AreaError, match="has no SIZE"):
        macro_size(lef, "b", "t")
    with pytest.raises(AreaError, match="no MACRO c"):
        macro_size(lef, "c", "t")


def test_verilog_expression():
    assert verilog_expression("!A") == "!A"
    assert verilog_expression("A B") == "A & B"
    with pytest.raises(ValueError):
        verilog_expression("A + B'")


def dims():
    from adsel.draw import Dimensions
    return Dimensions(load_rules(), load_template())


def test_gap_stacks_only_features_of_other_nets_that_come_close():
    from adsel.draw import GapFeature, gap_height
    d = dims()
    pad_n = GapFeature("poly", 0, 330, 410, "TE")
    pad_p = lambda x, net: GapFeature("poly", x, x + 330, 455, net)
    # one pad alone: licon.14 + licon + licon.9 with psd.5a = 0.19 + 0.17 + 0.235 um
    assert gap_height(d, [pad_n], [], True) == 595
    # another net straight above: 0.41 + poly.2 + 0.455 um
    assert gap_height(d, [pad_n], [pad_p(0, "teb")], True) == 1075
    # same net straight above
    assert gap_height(d, [pad_n], [pad_p(0, "TE")], True) == 595
    # 0.205 um apart in x, inside poly.2
    assert gap_height(d, [pad_n], [pad_p(330 + 205, "teb")], True) == 1075
    # 0.21 um apart in x
    assert gap_height(d, [pad_n], [pad_p(330 + 210, "teb")], True) == 595


def test_gap_takes_the_largest_pair_in_either_order():
    from adsel.draw import GapFeature, gap_height
    d = dims()
    bar = GapFeature("poly", 0, 300, 225, "TE")
    pad = GapFeature("poly", 0, 300, 410, "TE")
    end = GapFeature("poly", 0, 150, 130, "teb")
    assert gap_height(d, [bar, pad], [end], False) == gap_height(d, [pad, bar], [end], False) == 750


def test_li1_rows_stack_with_li1_spacing():
    from adsel.draw import GapFeature, gap_height
    d = dims()
    row_n = GapFeature("li1", 0, 2000, 360, "TE")
    row_p = GapFeature("li1", 500, 900, 405, "A")
    assert gap_height(d, [row_n], [row_p], True) == 360 + 170 + 405


def test_li1_run_in_a_gap_reaches_half_its_width_past_each_end(tmp_path):
    d = drawer(tmp_path, NMOS + "device,A,pl,1,,,,VPWR,Y,1.0\nli1,Y,,0,gb.n,2,gb.n,,,\n")
    half = round(load_rules().inside(STANDARD_CELL)("li1", "width") * 1000) // 2
    n_side, _, _ = d._gap_features("gb")
    assert [(f.x0, f.x1) for f in n_side if f.layer == "li1"] == [(d.x(0) - half, d.x(2) + half)]


# A strip's gate with no nmos gate below it in the column reaches down to a bar of its net at the
# nmos level, as in the transmission gates of mux2i_2.
FAR_REACH = ("device,B,nb,1,,,,VGND,Y,0.5\ndevice,C,p,1,,,,VPWR,Y,1.6\ndevice,B,p,3,,,,Y,VPWR,1.6\n"
             "pad,B,,1,gb.n,,,,,\npad,C,,1,gt.p,,,,,\n")


def test_gate_reaches_a_far_level_bar_of_its_net_where_the_far_row_is_empty(tmp_path):
    d = drawer(tmp_path, FAR_REACH + "bar,B,,1,gb.n,3,,,,\n")
    layout = d.draw()
    bar_lo, _ = d.bar_y("gb.n")
    assert min(lo for lo, _ in poly_spans(layout, d.x(3))) == bar_lo


def test_gate_without_a_far_level_bar_keeps_its_end_cap(tmp_path):
    d = drawer(tmp_path, FAR_REACH)
    layout = d.draw()
    assert min(lo for lo, _ in poly_spans(layout, d.x(3))) == d.rows_y["p"][0] - d.dim.endcap


def test_far_level_bar_under_a_gate_of_another_net_is_refused(tmp_path):
    rows = FAR_REACH.replace("device,B,nb,1,,,,VGND,Y,0.5\n",
                             "device,B,nb,1,,,,VGND,Y,0.5\ndevice,D,nb,3,,,,Y,VGND,0.5\n")
    with pytest.raises(DrawError, match="bar B at gb.n touches the D gate at u 3"):
        drawer(tmp_path, rows + "bar,B,,1,gb.n,3,,,,\n").draw()
