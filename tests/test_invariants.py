from pathlib import Path

import gdstk
import pytest

from adsel import invariants
from adsel.invariants import Limits, check_cell
from adsel.rules import load_rules
from adsel.template import load_layers, load_template

ROOT = Path(__file__).resolve().parent.parent
T = load_template()
LAYERS = load_layers()
H, RAIL = T["cell_height"], T["rail_width"]
W = 6 * T["site_width"]
PIN_X = T["track_x0"] + 1 * T["track_dx"]  # 0.69 um
PIN_Y = T["track_y0"] + 9 * T["track_dy"]  # 3.23 um
# device row limits, um
NMOS_TOP, NMOS_BOTTOM = 0.89, 4.55
PMOS_BOTTOM, CUT_BOTTOM, CUT_TOP, PMOS_TOP = 1.485, 2.485, 2.955, 3.955
# fet() y of the good cell's gates: the nfet ends at NMOS_TOP and the pfet at CUT_BOTTOM
NFET_Y, PFET_Y = 0.71, 2.015


def fet(x, y, width, length, prefix):
    """Diff and poly of one vertical gate, W along y and L along x, near (x, y).

    The gate's lower left corner stays put, so that a W or L one grid step short keeps every edge on
    the 0.005 um grid."""
    x0, y0 = x - 0.075, y - 0.18
    return {
        f"{prefix}_diff": ("diff", (x - 0.42, y0, x + 0.42, y0 + width)),
        f"{prefix}_poly": ("poly", (x0, y0 - 0.13, x0 + length, y0 + width + 0.13)),
    }


# GOOD CELL

# Each bad case below changes one thing of this cell one 0.005 um grid step past its limit
def good_cell():
    """(shapes, labels): name -> (layer, (x0, y0, x1, y1)) and name -> (layer, text, (x, y))."""
    shapes = {
        "boundary": ("prboundary", (0, 0, W, H)),
        "rail_bottom": ("met1", (0, -RAIL / 2, W, RAIL / 2)),
        "rail_middle": ("met1", (0, H / 2 - RAIL / 2, W, H / 2 + RAIL / 2)),
        "rail_top": ("met1", (0, H - RAIL / 2, W, H + RAIL / 2)),
        "nwell": ("nwell", (-0.19, T["nwell_lo"], W + 0.19, T["nwell_hi"])),
        "nsdm_bottom": ("nsdm", (0, -0.19, W, T["nwell_lo"])),
        "psdm": ("psdm", (0, T["nwell_lo"], W, T["nwell_hi"])),
        "nsdm_top": ("nsdm", (0, T["nwell_hi"], W, H + 0.19)),
        "hvtp": ("hvtp", (0, T["hvtp_lo"], W, H - T["hvtp_lo"])),
        "standardc": ("areaid.standardc", (0, 0, W, H)),
        "li1_A": ("li1", (PIN_X - 0.085, PIN_Y - 0.3, PIN_X + 0.085, PIN_Y + 0.3)),
        "pin_A": ("li1.pin", (PIN_X - 0.085, PIN_Y - 0.085, PIN_X + 0.085, PIN_Y + 0.085)),
        **fet(0.92, NFET_Y, 0.36, 0.15, "nfet"),
        **fet(0.92, PFET_Y, 0.65, 0.15, "pfet"),
    }
    labels = {
        "rail_bottom": ("met1.label", "VGND", (W / 2, 0)),
        "rail_middle": ("met1.label", "VPWR", (W / 2, H / 2)),
        "rail_top": ("met1.label", "VGND", (W / 2, H)),
        "pin_A": ("li1.label", "A", (PIN_X, PIN_Y)),
    }
    return shapes, labels


def pin_on_li1(shapes, labels, name, text, x, y):
    """A li1 strip with a pin square and its label centred on (x, y)."""
    shapes[f"li1_{name}"] = ("li1", (x - 0.085, y - 0.3, x + 0.085, y + 0.3))
    shapes[f"pin_{name}"] = ("li1.pin", (x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    labels[f"pin_{name}"] = ("li1.label", text, (x, y))


def write(tmp_path, shapes, labels, name="adsel_sc_dh__case"):
    cell = gdstk.Cell(name)
    for layer_name, (x0, y0, x1, y1) in shapes.values():
        layer, datatype = LAYERS[layer_name]
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    for layer_name, text, origin in labels.values():
        layer, texttype = LAYERS[layer_name]
        cell.add(gdstk.Label(text, origin, layer=layer, texttype=texttype))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = tmp_path / f"{name}.gds"
    library.write_gds(str(path))
    return path


def findings_for(tmp_path, shapes, labels):
    return check_cell(write(tmp_path, shapes, labels))


def only(findings, *words):
    """Exactly one finding, and it holds every word."""
    assert len(findings) == 1, findings
    for word in words:
        assert word in findings[0], findings
    return findings[0]


def test_good_cell_keeps_the_template(tmp_path):
    assert findings_for(tmp_path, *good_cell()) == []


def test_good_cell_under_a_reference_keeps_the_template(tmp_path):
    inner = gdstk.read_gds(str(write(tmp_path, *good_cell(), name="inner"))).cells[0]
    top = gdstk.Cell("adsel_sc_dh__top")
    top.add(gdstk.Reference(inner))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(inner, top)
    path = tmp_path / "top.gds"
    library.write_gds(str(path))
    assert check_cell(path) == []


@pytest.mark.parametrize("rail, y", [("rail_bottom", 0), ("rail_middle", H / 2), ("rail_top", H)])
@pytest.mark.parametrize("tall", [RAIL - 0.005, RAIL + 0.005])
def test_rail_one_step_off_its_width(tmp_path, rail, y, tall):
    shapes, labels = good_cell()
    shapes[rail] = ("met1", (0, y - RAIL / 2, W, y - RAIL / 2 + tall))  # lower edge kept, on the grid
    only(findings_for(tmp_path, shapes, labels), f"y = {y:.3f}", f"{tall:.3f} um tall")


@pytest.mark.parametrize("rail, y", [("rail_bottom", 0), ("rail_middle", H / 2), ("rail_top", H)])
def test_missing_rail(tmp_path, rail, y):
    shapes, labels = good_cell()
    del shapes[rail]
    only(findings_for(tmp_path, shapes, labels), f"y = {y:.3f}", "missing")


def test_rail_short_of_the_cell_side(tmp_path):
    shapes, labels = good_cell()
    shapes["rail_middle"] = ("met1", (0, H / 2 - RAIL / 2, W - 0.005, H / 2 + RAIL / 2))
    only(findings_for(tmp_path, shapes, labels), "VPWR rail", "missing")


@pytest.mark.parametrize("rail, y", [("rail_bottom", 0), ("rail_middle", H / 2), ("rail_top", H)])
@pytest.mark.parametrize("side", [1, -1])
def test_rail_bulge_in_the_middle(tmp_path, rail, y, side):
    shapes, labels = good_cell()
    edge = y + side * RAIL / 2
    shapes["bulge"] = ("met1", (1.2, edge, 1.5, edge + side * 0.005))
    only(findings_for(tmp_path, shapes, labels), f"y = {y:.3f}", "outside its band", "x 1.200 to 1.500")


@pytest.mark.parametrize("rail, y", [("rail_bottom", 0), ("rail_middle", H / 2), ("rail_top", H)])
@pytest.mark.parametrize("side", [1, -1])
def test_rail_notch_in_the_middle(tmp_path, rail, y, side):
    shapes, labels = good_cell()
    edge = y + side * RAIL / 2
    inner = edge - side * 0.005
    del shapes[rail]
    shapes[rail + "_core"] = ("met1", (0, y - side * RAIL / 2, W, inner))
    shapes[rail + "_left"] = ("met1", (0, inner, 1.2, edge))
    shapes[rail + "_right"] = ("met1", (1.5, inner, W, edge))
    only(findings_for(tmp_path, shapes, labels), f"y = {y:.3f}", "notch", "x 1.200 to 1.500")


def test_strap_joined_to_a_rail_is_reported(tmp_path):
    shapes, labels = good_cell()
    shapes["strap"] = ("met1", (1.2, H / 2, 1.5, H / 2 + 1.0))
    only(findings_for(tmp_path, shapes, labels), "VPWR rail", "outside its band")


def test_strap_one_spacing_off_a_rail_passes(tmp_path):
    shapes, labels = good_cell()
    shapes["strap"] = ("met1", (1.2, H / 2 + RAIL / 2 + 0.14, 1.5, H / 2 + 1.0))
    assert findings_for(tmp_path, shapes, labels) == []


def test_rail_past_the_cell_side_is_reported(tmp_path):
    shapes, labels = good_cell()
    shapes["rail_middle"] = ("met1", (0, H / 2 - RAIL / 2, W + 0.005, H / 2 + RAIL / 2))
    only(findings_for(tmp_path, shapes, labels), "VPWR rail", "outside its band", f"x {W:.3f} to {W + 0.005:.3f}")


def test_middle_rail_labelled_vgnd(tmp_path):
    shapes, labels = good_cell()
    labels["rail_middle"] = ("met1.label", "VGND", (W / 2, H / 2))
    findings = findings_for(tmp_path, shapes, labels)
    assert len(findings) == 2, findings
    assert any("VPWR rail" in f and "no met1 label VPWR" in f for f in findings), findings
    assert any("VPWR rail" in f and "labelled VGND" in f for f in findings), findings


def test_top_rail_labelled_vpwr_on_the_pin_purpose(tmp_path):
    shapes, labels = good_cell()
    labels["rail_top"] = ("met1.pin", "VPWR", (W / 2, H))
    findings = findings_for(tmp_path, shapes, labels)
    assert len(findings) == 2 and all(f"y = {H:.3f}" in f for f in findings), findings


def test_rail_label_on_met1_pin_purpose_counts(tmp_path):
    shapes, labels = good_cell()
    labels["rail_middle"] = ("met1.pin", "VPWR", (W / 2, H / 2))
    assert findings_for(tmp_path, shapes, labels) == []


@pytest.mark.parametrize("dx, dy", [(0.005, 0), (-0.005, 0), (0, 0.005), (0, -0.005)])
def test_pin_centre_one_step_off_the_track_grid(tmp_path, dx, dy):
    shapes, labels = good_cell()
    pin_on_li1(shapes, labels, "A", "A", PIN_X + dx, PIN_Y + dy)
    only(findings_for(tmp_path, shapes, labels), "li1 pin", "off the track grid")


def test_pin_outside_li1_drawing(tmp_path):
    shapes, labels = good_cell()
    del shapes["li1_A"]
    only(findings_for(tmp_path, shapes, labels), "li1 pin", "not inside li1 drawing")


def test_label_off_its_pin(tmp_path):
    shapes, labels = good_cell()
    labels["pin_A"] = ("li1.label", "A", (PIN_X, PIN_Y + 0.2))
    findings = findings_for(tmp_path, shapes, labels)
    assert len(findings) == 2, findings
    assert "li1 pin at" in findings[0] and "0 label names (none)" in findings[0], findings
    assert "li1 label A" in findings[1] and "not on a li1 pin" in findings[1], findings


def two_nfets(first, second, length=(0.15, 0.15)):
    shapes, labels = good_cell()
    shapes.update(fet(0.92, NFET_Y, first, length[0], "nfet"))
    shapes.update(fet(1.84, NFET_Y, second, length[1], "nfet2"))
    return shapes, labels


@pytest.mark.parametrize("widths, bad_x", [((0.36, 0.355), 1.84), ((0.355, 0.36), 0.92)])
def test_narrowest_nfet_found_in_either_order(tmp_path, widths, bad_x):
    findings = findings_for(tmp_path, *two_nfets(*widths))
    only(findings, "nfet gate", f"({bad_x:.1f}", "W = 0.355 um")


@pytest.mark.parametrize("lengths, bad_x", [((0.15, 0.145), 1.84), ((0.145, 0.15), 0.92)])
def test_shortest_nfet_found_in_either_order(tmp_path, lengths, bad_x):
    findings = findings_for(tmp_path, *two_nfets(0.36, 0.36, lengths))
    only(findings, "nfet gate", f"({bad_x:.1f}", "L = 0.145 um")


def test_gate_that_is_no_rectangle(tmp_path):
    # a diff nub under the gate's foot makes poly AND diff an L, with no W or L
    shapes, labels = good_cell()
    shapes["diff_nub"] = ("diff", (0.845, NFET_Y - 0.22, 0.92, NFET_Y - 0.18))
    only(findings_for(tmp_path, shapes, labels), "nfet gate", "not a rectangle")


def test_short_pfet(tmp_path):
    shapes, labels = good_cell()
    shapes.update(fet(0.92, PFET_Y, 0.65, 0.145, "pfet"))
    only(findings_for(tmp_path, shapes, labels), "pfet gate", "L = 0.145 um")


@pytest.mark.parametrize("width", [0.36, 0.355])
def test_pfet_at_and_past_the_standard_cell_width(tmp_path, width):
    shapes, labels = good_cell()
    shapes.update(fet(0.92, PFET_Y, width, 0.15, "pfet"))
    findings = findings_for(tmp_path, shapes, labels)
    if width < 0.36:
        only(findings, "pfet gate", "W = 0.355 um < 0.360 um (difftap.2)")
    else:
        assert findings == []


def test_gate_across_the_nwell_edge(tmp_path):
    shapes, labels = good_cell()
    shapes.update(fet(1.84, T["nwell_lo"], 0.36, 0.15, "split"))
    findings = findings_for(tmp_path, shapes, labels)
    assert f"gate at (1.840, {T['nwell_lo']:.3f})" in findings[0] and "neither" in findings[0], findings
    # its p half starts at the nwell edge, where nsdm ends and psdm begins
    assert f"nwell 0.000 um past its bottom side at y = {T['nwell_lo']:.3f} um" in findings[1], findings
    rest = findings[2:]
    assert any("n diff" in f and "(nsd.5a)" in f for f in rest) and any("p diff" in f and "(psd.5a)" in f for f in rest)
    assert all("(nsd.5a)" in f or "(psd.5a)" in f for f in rest), findings


def test_gate_under_both_implants(tmp_path):
    # psdm over the nfet also makes its diff in the p-well a tap
    shapes, labels = good_cell()
    shapes["psdm_over_nfet"] = ("psdm", (0.8, 0.7, 1.0, 0.85))
    findings = findings_for(tmp_path, shapes, labels)
    assert f"gate at (0.920, {NFET_Y:.3f})" in findings[0] and "neither" in findings[0], findings
    assert "tap: diff under psdm outside nwell" in findings[1], findings
    # and the small psdm leaves the diffusion under it without its enclosure
    assert findings[2:] and all("(psd.5a)" in finding for finding in findings[2:]), findings


@pytest.mark.parametrize("implant, where, word", [
    ("nsdm", (1.5, 3.3, 2.2, 3.9), "under nsdm inside nwell"),
    ("psdm", (1.5, 0.3, 2.2, 0.9), "under psdm outside nwell"),
])
def test_tap_diffusion_in_the_cell(tmp_path, implant, where, word):
    shapes, labels = good_cell()
    x0, y0, x1, y1 = where
    shapes["tap_implant"] = (implant, where)
    shapes["tap_diff"] = ("diff", (x0 + 0.125, y0 + 0.125, x1 - 0.125, y1 - 0.125))
    only(findings_for(tmp_path, shapes, labels), "tap", word)


def test_boundary_one_row_high(tmp_path):
    shapes, labels = good_cell()
    shapes["boundary"] = ("prboundary", (0, 0, W, H / 2))
    only(findings_for(tmp_path, shapes, labels), "prBoundary", "2.720")


def test_boundary_not_a_whole_number_of_sites(tmp_path):
    shapes, labels = good_cell()
    wider = W + 0.005
    shapes["boundary"] = ("prboundary", (0, 0, wider, H))
    for name in ("rail_bottom", "rail_middle", "rail_top", "nwell", "standardc"):
        layer, (x0, y0, x1, y1) = shapes[name]
        shapes[name] = (layer, (x0, y0, x1 + 0.005, y1))
    only(findings_for(tmp_path, shapes, labels), "prBoundary", "whole number")


@pytest.mark.parametrize("shape, words", [
    ("boundary", "prBoundary: 0 shapes"),
    ("nwell", "nwell: not one rectangle (0 pieces)"),
])
def test_missing_layer(tmp_path, shape, words):
    shapes, labels = good_cell()
    del shapes[shape]
    findings = findings_for(tmp_path, shapes, labels)
    assert any(words in f for f in findings), findings


def test_missing_gds_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        check_cell(tmp_path / "absent.gds")


def test_garbled_gds_raises(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a GDS stream" * 8)
    with pytest.raises(OSError):
        check_cell(path)


def test_gds_without_a_cell_raises(tmp_path):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    with pytest.raises(invariants.UnreadableCell):
        check_cell(path)


def test_command_exits_1_and_prints_findings(tmp_path, capsys):
    good = write(tmp_path, *good_cell(), name="good")
    shapes, labels = good_cell()
    del shapes["rail_top"]
    bad = write(tmp_path, shapes, labels, name="bad")
    assert invariants.main([str(good)]) == 0
    assert invariants.main([str(good), str(bad), str(tmp_path / "absent.gds")]) == 1
    out = capsys.readouterr().out
    assert f"{bad}: VGND rail at y = {H:.3f} um: missing" in out
    assert "absent.gds: cannot be checked" in out
    assert str(good) + ":" not in out


CELLS = sorted(p.parent.name for p in (ROOT / "cells").glob("*/topology.csv"))


@pytest.mark.parametrize("cell", CELLS)
def test_built_cell_keeps_the_template(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built: run `make views-built` first (make unit does)"
    assert check_cell(gds) == []


def horizontal_fet(x, y, width, length, prefix):
    """Diff and poly of one horizontal gate, W along x and L along y, lower left corner at (x, y)."""
    return {
        f"{prefix}_diff": ("diff", (x, y - 0.25, x + width, y + length + 0.25)),  # poly.7
        f"{prefix}_poly": ("poly", (x - 0.13, y, x + width + 0.13, y + length)),
    }


@pytest.mark.parametrize("length, bad", [(0.15, False), (0.145, True)])
def test_horizontal_gate_has_its_length_along_y(tmp_path, length, bad):
    shapes, labels = good_cell()
    shapes.update(horizontal_fet(1.6, 0.4, 0.5, length, "hfet"))
    findings = findings_for(tmp_path, shapes, labels)
    if bad:
        only(findings, "nfet gate", "L = 0.145 um")
    else:
        assert findings == []


def test_gate_without_source_and_drain_is_reported(tmp_path):
    shapes, labels = good_cell()
    # poly over the whole diffusion
    shapes["blob_diff"] = ("diff", (1.6, 0.4, 2.0, 0.8))
    shapes["blob_poly"] = ("poly", (1.55, 0.35, 2.05, 0.85))
    only(findings_for(tmp_path, shapes, labels), "gate at", "no source and drain")


# WELLS AND COVER LAYERS

NWELL = (-T["nwell_overhang"], T["nwell_lo"], W + T["nwell_overhang"], T["nwell_hi"])


@pytest.mark.parametrize("edge", range(4))
@pytest.mark.parametrize("step", [0.005, -0.005])
def test_nwell_edge_one_step_off(tmp_path, edge, step):
    shapes, labels = good_cell()
    moved = list(NWELL)
    moved[edge] += step
    shapes["nwell"] = ("nwell", tuple(moved))
    only(findings_for(tmp_path, shapes, labels), "nwell spans", f"{moved[edge]:.3f}")


def test_nwell_in_two_pieces(tmp_path):
    shapes, labels = good_cell()
    x0, y0, x1, y1 = NWELL
    # the left piece keeps the pfet's diff inside by difftap.8
    shapes["nwell"] = ("nwell", (x0, y0, 1.52, y1))
    shapes["nwell_right"] = ("nwell", (1.72, y0, x1, y1))
    only(findings_for(tmp_path, shapes, labels), "nwell: not one rectangle (2 pieces)")


def test_nwell_with_a_notch(tmp_path):
    shapes, labels = good_cell()
    x0, y0, x1, y1 = NWELL
    shapes["nwell"] = ("nwell", (x0, y0 + 0.005, x1, y1))
    shapes["nwell_foot"] = ("nwell", (x0, y0, 1.5, y0 + 0.005))
    only(findings_for(tmp_path, shapes, labels), "nwell: not one rectangle (1 piece)")


@pytest.mark.parametrize("edge", range(4))
def test_standardc_one_step_short(tmp_path, edge):
    shapes, labels = good_cell()
    cover = [0, 0, W, H]
    cover[edge] += 0.005 if edge < 2 else -0.005
    shapes["standardc"] = ("areaid.standardc", tuple(cover))
    only(findings_for(tmp_path, shapes, labels), "areaid.standardc leaves")


def test_missing_standardc(tmp_path):
    shapes, labels = good_cell()
    del shapes["standardc"]
    only(findings_for(tmp_path, shapes, labels), "areaid.standardc leaves", f"x 0.000 to {W:.3f}")


PFET_LO, PFET_HI = PFET_Y - 0.18, PFET_Y - 0.18 + 0.65  # the good cell's pfet gate, um


@pytest.mark.parametrize("cover, short", [
    ((T["hvtp_lo"], PFET_HI), False),
    ((T["hvtp_lo"], PFET_HI - 0.005), True),
    ((PFET_LO, H - T["hvtp_lo"]), False),
    ((PFET_LO + 0.005, H - T["hvtp_lo"]), True),
])
def test_hvtp_over_the_pfet(tmp_path, cover, short):
    shapes, labels = good_cell()
    shapes["hvtp"] = ("hvtp", (0, cover[0], W, cover[1]))
    findings = findings_for(tmp_path, shapes, labels)
    if short:
        only(findings, "pfet gate", "not wholly under hvtp")
    else:
        assert findings == []


# PIN SIZE AND NET

@pytest.mark.parametrize("shrink", [(0, 0.005), (1, 0.005), (0, 0), (1, 0)])
def test_pin_smaller_than_the_hd_pins(tmp_path, shrink):
    axis, step = shrink
    shapes, labels = good_cell()
    x0, y0, x1, y1 = shapes["pin_A"][1]
    shapes["pin_A"] = ("li1.pin", (x0, y0, x1 - step, y1) if axis == 0 else (x0, y0, x1, y1 - step))
    findings = findings_for(tmp_path, shapes, labels)
    if step:
        assert any("smaller than the hd pins' 0.170 x 0.170 um" in f for f in findings), findings
        assert all("li1 pin at" in f for f in findings), findings
    else:
        assert findings == []


def test_pin_on_a_net_named_otherwise_through_met1(tmp_path):
    shapes, labels = good_cell()
    shapes["mcon_A"] = ("mcon", (PIN_X - 0.085, PIN_Y + 0.12, PIN_X + 0.085, PIN_Y + 0.29))
    shapes["met1_Z"] = ("met1", (PIN_X - 0.115, PIN_Y + 0.09, PIN_X + 0.6, PIN_Y + 0.32))
    labels["met1_Z"] = ("met1.label", "Z", (PIN_X + 0.4, PIN_Y + 0.2))
    only(findings_for(tmp_path, shapes, labels), "li1 pin A", "on the net of Z")


def test_pin_on_the_li1_of_another_pin(tmp_path):
    shapes, labels = good_cell()
    x = PIN_X + T["track_dx"]
    shapes["li1_A"] = ("li1", (PIN_X - 0.085, PIN_Y - 0.3, x + 0.085, PIN_Y + 0.3))
    shapes["pin_B"] = ("li1.pin", (x - 0.085, PIN_Y - 0.085, x + 0.085, PIN_Y + 0.085))
    labels["pin_B"] = ("li1.label", "B", (x, PIN_Y))
    findings = findings_for(tmp_path, shapes, labels)
    assert len(findings) == 2, findings
    assert "li1 pin A" in findings[0] and "on the net of B" in findings[0], findings
    assert "li1 pin B" in findings[1] and "on the net of A" in findings[1], findings


def test_pins_of_one_name_on_two_nets(tmp_path):
    shapes, labels = good_cell()
    pin_on_li1(shapes, labels, "A2", "A", PIN_X + 2 * T["track_dx"], PIN_Y)
    only(findings_for(tmp_path, shapes, labels), "li1 pin A", "another net than the first pin A")


def test_pin_with_two_names(tmp_path):
    shapes, labels = good_cell()
    labels["pin_A_again"] = ("li1.label", "B", (PIN_X + 0.05, PIN_Y))
    only(findings_for(tmp_path, shapes, labels), "li1 pin at", "2 label names (A, B)")


@pytest.mark.xfail(strict=True, reason="listed miss: a pin name on a net that carries no other label is "
                                       "taken as that net's name; the check reads no schematic")
def test_pin_moved_onto_an_unlabelled_net(tmp_path):
    shapes, labels = good_cell()
    # the old li1_A stays, unlabelled
    pin_on_li1(shapes, labels, "moved", "A", PIN_X + 2 * T["track_dx"], PIN_Y)
    del shapes["pin_A"], labels["pin_A"]
    assert findings_for(tmp_path, shapes, labels) != []


# DEVICE ROWS

def test_row_limits_from_the_tables():
    rows = Limits(T, load_rules()).rows
    assert {row: tuple(None if limit is None else round(limit[0], 3) for limit in edges)
            for row, edges in rows.items()} == {
        "bottom nmos row": (None, NMOS_TOP),
        "top nmos row": (NMOS_BOTTOM, None),
        "lower pmos row": (PMOS_BOTTOM, CUT_BOTTOM),
        "upper pmos row": (CUT_TOP, PMOS_TOP),
        "pmos strip across the VPWR rail": (PMOS_BOTTOM, PMOS_TOP),
    }


# case: gate bottom with the gate at its limit, W, step past the limit, words of the finding
ROW_CASES = {
    "bottom_nmos_top": (NMOS_TOP - 0.36, 0.36, 0.005,
                        f"above the top limit {NMOS_TOP:.3f} um of the bottom nmos row", "nsd.5a"),
    "top_nmos_bottom": (NMOS_BOTTOM, 0.36, -0.005,
                        f"below the bottom limit {NMOS_BOTTOM:.3f} um of the top nmos row", "nsd.5a"),
    "lower_pmos_bottom": (PMOS_BOTTOM, 0.65, -0.005,
                          f"below the bottom limit {PMOS_BOTTOM:.3f} um of the lower pmos row", "difftap.8"),
    "lower_pmos_top": (CUT_BOTTOM - 0.65, 0.65, 0.005,
                       f"above the top limit {CUT_BOTTOM:.3f} um of the lower pmos row",
                       "the poly cut under the VPWR rail"),
    "upper_pmos_bottom": (CUT_TOP, 0.65, -0.005,
                          f"below the bottom limit {CUT_TOP:.3f} um of the upper pmos row",
                          "the poly cut under the VPWR rail"),
    "upper_pmos_top": (PMOS_TOP - 0.65, 0.65, 0.005,
                       f"above the top limit {PMOS_TOP:.3f} um of the upper pmos row", "difftap.8"),
    "strip_bottom": (PMOS_BOTTOM, 2.0, -0.005,
                     f"below the bottom limit {PMOS_BOTTOM:.3f} um of the pmos strip across the VPWR rail",
                     "difftap.8"),
    "strip_top": (PMOS_TOP - 2.0, 2.0, 0.005,
                  f"above the top limit {PMOS_TOP:.3f} um of the pmos strip across the VPWR rail", "difftap.8"),
}


@pytest.mark.parametrize("case", sorted(ROW_CASES))
@pytest.mark.parametrize("past", [False, True])
def test_gate_at_and_one_step_past_its_row_limit(tmp_path, case, past):
    bottom, width, step, *words = ROW_CASES[case]
    y0 = bottom + (step if past else 0)
    shapes, labels = good_cell()
    shapes.update(fet(1.84, y0 + 0.18, width, 0.15, "case"))
    findings = findings_for(tmp_path, shapes, labels)
    if not past:
        assert findings == []
    elif "difftap.8" in words:
        # the row limit is difftap.8's, which the well check also reports on the diffusion's side
        assert len(findings) == 2, findings
        only(findings[:1], "gate at (1.840", f"spans y {y0:.3f} to {y0 + width:.3f} um", *words)
        side, y = ("bottom", y0) if step < 0 else ("top", y0 + width)
        only(findings[1:], "p diff at (1.840", f"nwell 0.175 um past its {side} side at y = {y:.3f} um")
    else:
        only(findings, "gate at (1.840", f"spans y {y0:.3f} to {y0 + width:.3f} um", *words)


@pytest.mark.parametrize("past", [False, True])
def test_horizontal_gate_counts_its_source_and_drain(tmp_path, past):
    # the gate stays low in the row, its drain reaches the limit
    shapes, labels = good_cell()
    y = NMOS_TOP - 0.25 - 0.15 + (0.005 if past else 0)
    shapes.update(horizontal_fet(1.6, y, 0.5, 0.15, "hfet"))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, "nfet gate", f"to {NMOS_TOP + 0.005:.3f} um", "bottom nmos row")
    else:
        assert findings == []


# DIFFUSION PAST THE GATE

EXTENSION, WELL_COVER, CONTACT_PSDM = 0.25, 0.18, 0.11  # poly.7, difftap.8, licon.9


def test_stand_in_limits_from_the_table():
    limits = Limits(T, load_rules())
    assert [(rule.value, rule.kit_rule) for rule in (limits.extension, limits.well_cover, limits.contact_psdm)] == [
        (EXTENSION, "poly.7"), (WELL_COVER, "difftap.8"), (CONTACT_PSDM, "licon.9")]


def fet_with_ends(x, y, width, left, right, prefix):
    """fet(), with its diffusion left and right um past the gate's left and right edges."""
    shapes = fet(x, y, width, 0.15, prefix)
    x0, y0 = x - 0.075, y - 0.18
    shapes[f"{prefix}_diff"] = ("diff", (x0 - left, y0, x0 + 0.15 + right, y0 + width))
    return shapes


@pytest.mark.parametrize("kind, y, width", [("nfet", NFET_Y, 0.36), ("pfet", PFET_Y, 0.65)])
@pytest.mark.parametrize("side", ["left", "right"])
@pytest.mark.parametrize("past", [False, True])
def test_diffusion_past_a_vertical_gate_at_the_rule_and_one_step_short(tmp_path, kind, y, width, side, past):
    shapes, labels = good_cell()
    end = EXTENSION - (0.005 if past else 0)
    ends = (end, 0.345) if side == "left" else (0.345, end)
    shapes.update(fet_with_ends(0.92, y, width, *ends, kind))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, f"{kind} gate at (0.920", f"diff 0.245 um past its {side} edge < 0.250 um (poly.7)")
    else:
        assert findings == []


@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("past", [False, True])
def test_diffusion_past_a_horizontal_gate_at_the_rule_and_one_step_short(tmp_path, side, past):
    shapes, labels = good_cell()
    shapes.update(horizontal_fet(1.6, 0.4, 0.5, 0.15, "hfet"))
    if past:
        x0, y0, x1, y1 = shapes["hfet_diff"][1]
        shapes["hfet_diff"] = ("diff", (x0, y0 + 0.005, x1, y1) if side == "bottom" else (x0, y0, x1, y1 - 0.005))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, "nfet gate at (1.850, 0.475)", f"diff 0.245 um past its {side} edge < 0.250 um (poly.7)")
    else:
        assert findings == []


@pytest.mark.parametrize("short_half", ["lower", "upper"])
def test_diffusion_short_over_part_of_the_gate_width(tmp_path, short_half):
    # the nfet's gate spans y 0.53 to 0.89 um, its diffusion ends 0.245 um past it over one half
    shapes, labels = good_cell()
    shapes.update(fet_with_ends(0.92, NFET_Y, 0.36, 0.345, 0.245, "nfet"))
    x0, y0, x1, y1 = shapes["nfet_diff"][1]
    middle = (y0 + y1) / 2
    full = (middle, y1) if short_half == "lower" else (y0, middle)
    shapes["nfet_diff_full"] = ("diff", (x1, full[0], x1 + 0.1, full[1]))
    only(findings_for(tmp_path, shapes, labels), "nfet gate at (0.920", "diff 0.245 um past its right edge")


@pytest.mark.parametrize("gap, bad", [(EXTENSION, False), (EXTENSION - 0.005, True)])
def test_neighbour_gate_ends_the_diffusion(tmp_path, gap, bad):
    # a second poly line on the nfet's diffusion, gap um right of its gate
    shapes, labels = good_cell()
    shapes.update(fet_with_ends(0.92, NFET_Y, 0.36, 0.345, gap + 0.15 + 0.345, "nfet"))
    x = 0.995 + gap
    shapes["nfet_poly2"] = ("poly", (x, NFET_Y - 0.18 - 0.13, x + 0.15, NFET_Y - 0.18 + 0.36 + 0.13))
    findings = findings_for(tmp_path, shapes, labels)
    if bad:
        assert len(findings) == 2, findings
        only(findings[:1], "nfet gate at (0.920", "diff 0.245 um past its right edge")
        only(findings[1:], f"nfet gate at ({x + 0.075:.3f}", "diff 0.245 um past its left edge")
    else:
        assert findings == []


# N-WELL AROUND P DIFFUSION

# side: the p diffusion island at the rule, drawn with psdm 0.125 um past it on every side
WELL_CASES = {
    "left": (-T["nwell_overhang"] + WELL_COVER, 2.9, 0.4, 3.3),
    "right": (W - 0.4, 2.9, W + T["nwell_overhang"] - WELL_COVER, 3.3),
    "bottom": (1.6, T["nwell_lo"] + WELL_COVER, 2.0, 1.6),
    "top": (1.6, 3.7, 2.0, T["nwell_hi"] - WELL_COVER),
}


@pytest.mark.parametrize("side", sorted(WELL_CASES))
@pytest.mark.parametrize("past", [False, True])
def test_p_diffusion_at_and_one_step_past_the_nwell_cover(tmp_path, side, past):
    shapes, labels = good_cell()
    island = list(WELL_CASES[side])
    edge = {"left": 0, "bottom": 1, "right": 2, "top": 3}[side]
    if past:
        island[edge] += -0.005 if edge < 2 else 0.005
    x0, y0, x1, y1 = island
    shapes["island"] = ("diff", (x0, y0, x1, y1))
    shapes["island_psdm"] = ("psdm", (x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        at = f"x = {island[edge]:.3f}" if side in ("left", "right") else f"y = {island[edge]:.3f}"
        only(findings, "p diff at", f"nwell 0.175 um past its {side} side at {at} um < 0.180 um (difftap.8)")
    else:
        assert findings == []


def test_l_shaped_p_diffusion(tmp_path):
    # the foot of the L reaches one step past the rule, its stem stays clear
    shapes, labels = good_cell()
    low = T["nwell_lo"] + WELL_COVER - 0.005
    shapes["island"] = ("diff", (1.6, low, 1.9, 1.8))
    shapes["island_stem"] = ("diff", (1.6, 1.8, 2.2, 2.2))
    only(findings_for(tmp_path, shapes, labels), "p diff at",
         f"nwell 0.175 um past its bottom side at y = {low:.3f} um")


def test_slanted_p_diffusion_is_reported_unmeasured(tmp_path):
    path = write(tmp_path, *good_cell())
    library = gdstk.read_gds(str(path))
    layer, datatype = LAYERS["diff"]
    slanted = gdstk.Polygon([(1.6, 2.9), (2.0, 2.9), (2.0, 3.3), (1.7, 3.3)], layer=layer, datatype=datatype)
    library.cells[0].add(slanted)
    library.write_gds(str(path))
    findings = check_cell(path)
    assert len(findings) == 2, findings
    assert "an edge neither along x nor along y, difftap.8 not measured" in findings[0], findings
    assert "an edge neither along x nor along y, psd.5a not measured" in findings[1], findings


# POLY CONTACTS AND PSDM

def poly_contact(x0, y0, prefix, npc=(0.1, 0.1, 0.1, 0.1)):
    """A licon1 with its lower left corner at (x0, y0) on a poly pad (licon.8 and licon.8a), and npc
    past its left, bottom, right and top sides by npc."""
    left, bottom, right, top = npc
    return {
        f"{prefix}_licon": ("licon1", (x0, y0, x0 + 0.17, y0 + 0.17)),
        f"{prefix}_poly": ("poly", (x0 - 0.08, y0 - 0.05, x0 + 0.25, y0 + 0.22)),
        f"{prefix}_npc": ("npc", (x0 - left, y0 - bottom, x0 + 0.17 + right, y0 + 0.17 + top)),
    }


PSDM_ISLAND = (1.9, 0.2, 2.3, 0.6)  # over no diffusion, in the bottom p-well


# side of the psdm edge: (psdm island or None for the good cell's psdm, licon1 lower left corner at the rule)
CONTACT_CASES = {
    "below": (None, (1.8, T["nwell_lo"] - CONTACT_PSDM - 0.17)),
    "above": (None, (1.8, T["nwell_hi"] + CONTACT_PSDM)),
    "left": (PSDM_ISLAND, (PSDM_ISLAND[0] - CONTACT_PSDM - 0.17, 0.315)),
    "right": (PSDM_ISLAND, (PSDM_ISLAND[2] + CONTACT_PSDM, 0.315)),
}


@pytest.mark.parametrize("side", sorted(CONTACT_CASES))
@pytest.mark.parametrize("past", [False, True])
def test_poly_contact_at_and_one_step_past_psdm(tmp_path, side, past):
    shapes, labels = good_cell()
    island, (x0, y0) = CONTACT_CASES[side]
    if island:
        shapes["psdm_island"] = ("psdm", island)
    if past:
        step = {"below": (0, 0.005), "above": (0, -0.005), "left": (0.005, 0), "right": (-0.005, 0)}[side]
        x0, y0 = x0 + step[0], y0 + step[1]
    shapes.update(poly_contact(x0, y0, "pc"))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, f"poly licon1 at ({x0 + 0.085:.3f}, {y0 + 0.085:.3f}) um",
             "0.105 um from psdm < 0.110 um (licon.9)")
    else:
        assert findings == []


@pytest.mark.parametrize("gaps", [(0.11, 0.105), (0.105, 0.11)])
def test_nearer_psdm_found_on_either_side_of_a_contact(tmp_path, gaps):
    # psdm islands left and right of one contact
    shapes, labels = good_cell()
    x0, y0 = 2.0, 0.315
    left, right = gaps
    shapes["psdm_left"] = ("psdm", (1.4, 0.2, x0 - left, 0.6))
    shapes["psdm_right"] = ("psdm", (x0 + 0.17 + right, 0.2, W, 0.6))
    shapes.update(poly_contact(x0, y0, "pc"))
    only(findings_for(tmp_path, shapes, labels), "poly licon1 at (2.085, 0.400) um", "0.105 um from psdm")


def test_poly_contact_on_psdm(tmp_path):
    shapes, labels = good_cell()
    shapes["psdm_island"] = ("psdm", PSDM_ISLAND)
    shapes.update(poly_contact(2.0, 0.315, "pc"))
    only(findings_for(tmp_path, shapes, labels), "poly licon1 at (2.085, 0.400) um", "overlaps psdm", "(licon.9)")


def test_diffusion_contact_on_psdm_is_no_poly_contact(tmp_path):
    # a licon1 on the pfet's source, under psdm, as every pmos row draws them
    shapes, labels = good_cell()
    shapes["source_licon"] = ("licon1", (0.56, 2.0, 0.73, 2.17))
    assert findings_for(tmp_path, shapes, labels) == []


# CUT SIZES

@pytest.mark.parametrize("layer, rule", [("licon1", "licon.1"), ("mcon", "ct.1")])
@pytest.mark.parametrize("size, bad", [((0.17, 0.17), False), ((0.175, 0.17), True), ((0.17, 0.165), True)])
def test_cut_at_and_one_step_off_its_size(tmp_path, layer, rule, size, bad):
    # on the pfet's source, as every pmos row draws them
    shapes, labels = good_cell()
    shapes["cut"] = (layer, (0.56, 2.0, 0.56 + size[0], 2.0 + size[1]))
    findings = findings_for(tmp_path, shapes, labels)
    if bad:
        only(findings, f"{layer} at", f"{size[0]:.3f} x {size[1]:.3f} um, not the 0.170 um square of {rule}")
    else:
        assert findings == []


def test_two_abutting_cuts_are_one_cut_too_large(tmp_path):
    shapes, labels = good_cell()
    shapes["cut_left"] = ("licon1", (0.56, 2.0, 0.73, 2.17))
    shapes["cut_right"] = ("licon1", (0.73, 2.0, 0.90, 2.17))
    only(findings_for(tmp_path, shapes, labels), "0.340 x 0.170 um", "square of licon.1")


# IMPLANTS AROUND DIFFUSION

# The nfet's and pfet's diffusion starts 0.42 um left of fet()'s x, and both implants start at x = 0.
@pytest.mark.parametrize("kind, y, implant, rule", [("nfet", NFET_Y, "nsdm", "nsd.5a"), ("pfet", PFET_Y, "psdm", "psd.5a")])
@pytest.mark.parametrize("past", [False, True])
def test_device_diffusion_at_and_one_step_past_its_implant_side(tmp_path, kind, y, implant, rule, past):
    shapes, labels = good_cell()
    width = 0.36 if kind == "nfet" else 0.65
    shapes.update(fet(0.42 + 0.125 - (0.005 if past else 0), y, width, 0.15, kind))
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, f"{implant} 0.120 um past its left side at x = 0.120 um < 0.125 um ({rule})")
    else:
        assert findings == []


# Bare diffusion under the implants' inner edges: nsdm ends at the nwell, and psdm here at y = 3.5 um.
@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("past", [False, True])
def test_diffusion_at_and_one_step_past_its_implant_top_or_bottom(tmp_path, kind, past):
    shapes, labels = good_cell()
    step = 0.005 if past else 0
    if kind == "n":
        top = T["nwell_lo"] - 0.125 + step
        shapes["bare"] = ("diff", (1.5, 0.9, 1.9, top))
        words = f"nsdm 0.120 um past its top side at y = {top:.3f} um < 0.125 um (nsd.5a)"
    else:
        shapes["psdm"] = ("psdm", (0, T["nwell_lo"], W, 3.5))
        top = 3.5 - 0.125 + step
        shapes["bare"] = ("diff", (1.5, 3.0, 1.9, top))
        words = f"psdm 0.120 um past its top side at y = {top:.3f} um < 0.125 um (psd.5a)"
    findings = findings_for(tmp_path, shapes, labels)
    if past:
        only(findings, f"{kind} diff at", words)
    else:
        assert findings == []


# NPC AROUND POLY CONTACTS

@pytest.mark.parametrize("side", range(4))
@pytest.mark.parametrize("past", [False, True])
def test_npc_at_and_one_step_short_around_a_poly_contact(tmp_path, side, past):
    shapes, labels = good_cell()
    npc = [0.1] * 4
    npc[side] = 0.1 - (0.005 if past else 0)
    shapes.update(poly_contact(2.0, 0.315, "pc", tuple(npc)))
    findings = findings_for(tmp_path, shapes, labels)
    name = ("left", "bottom", "right", "top")[side]
    if past:
        only(findings, "poly licon1 at (2.085, 0.400) um", f"npc 0.095 um past its {name} side", "< 0.100 um (licon.15)")
    else:
        assert findings == []


def test_diffusion_contact_needs_no_npc(tmp_path):
    shapes, labels = good_cell()
    shapes["source_licon"] = ("licon1", (0.56, 0.585, 0.73, 0.755))
    assert findings_for(tmp_path, shapes, labels) == []


# BUILT CELLS ONE STEP PAST EACH LIMIT

def built(cell):
    gds = ROOT / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is not built: run `make views-built` first (make unit does)"
    top = gdstk.read_gds(str(gds)).top_level()[0].flatten()
    (_, _), (width, _) = [p for p in top.polygons if (p.layer, p.datatype) == LAYERS["prboundary"]][0].bounding_box()
    return top, width


def layer_of(top, name):
    return [p for p in top.polygons if (p.layer, p.datatype) == LAYERS[name]]


def replace(top, name, polygons):
    for polygon in layer_of(top, name):
        top.remove(polygon)
    layer, datatype = LAYERS[name]
    for polygon in polygons:
        polygon.layer, polygon.datatype = layer, datatype
        top.add(polygon)


def rectangle(x0, y0, x1, y1):
    return gdstk.rectangle((x0, y0), (x1, y1))


def rectangle_on(name, x0, y0, x1, y1):
    layer, datatype = LAYERS[name]
    return gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype)


def rail_bulge(top, width):
    top.add(rectangle_on("met1", width / 2 - 0.2, H / 2 + RAIL / 2, width / 2 + 0.2, H / 2 + RAIL / 2 + 0.005))


def rail_notch(top, width):
    bite = rectangle(width / 2 - 0.2, H / 2 + RAIL / 2 - 0.005, width / 2 + 0.2, H / 2 + RAIL / 2)
    replace(top, "met1", gdstk.boolean(layer_of(top, "met1"), bite, "not"))


def nwell_edge(edge):
    def mutate(top, width):
        moved = [-T["nwell_overhang"], T["nwell_lo"], width + T["nwell_overhang"], T["nwell_hi"]]
        moved[edge] += 0.005 if edge < 2 else -0.005
        replace(top, "nwell", [rectangle(*moved)])
    return mutate


def standardc_short(top, width):
    replace(top, "areaid.standardc", [rectangle(0, 0, width - 0.005, H)])


def hvtp_short(top, width):
    pfets = gdstk.boolean(gdstk.boolean(layer_of(top, "poly"), layer_of(top, "diff"), "and"),
                          layer_of(top, "nwell"), "and")
    top_edge = max(p.bounding_box()[1][1] for p in pfets)
    cut = rectangle(-1, top_edge - 0.005, width + 1, H + 1)
    replace(top, "hvtp", gdstk.boolean(layer_of(top, "hvtp"), cut, "not"))


def pin_narrow(top, width):
    pin = sorted(layer_of(top, "li1.pin"), key=lambda p: p.bounding_box()[0])[0]
    (x0, y0), (x1, y1) = pin.bounding_box()
    top.remove(pin)
    top.add(rectangle_on("li1.pin", x0, y0, x1 - 0.005, y1))


def pin_renamed(top, width):
    first, second = sorted({label.text for label in top.labels
                            if (label.layer, label.texttype) == LAYERS["li1.label"]})[:2]
    for label in top.labels:
        if (label.layer, label.texttype) == LAYERS["li1.label"] and label.text == first:
            label.text = second


def grown_diffusion(top, pick, to_y):
    """Grow the leftmost diffusion that pick accepts from its top edge up to to_y."""
    piece = next(p for p in sorted(layer_of(top, "diff"), key=lambda p: p.bounding_box()[0]) if pick(p))
    (x0, _), (x1, y1) = piece.bounding_box()
    for edge in gdstk.boolean(piece, rectangle(x0, y1 - 0.005, x1, y1), "and"):
        (e0, _), (e1, _) = edge.bounding_box()
        top.add(rectangle_on("diff", e0, y1, e1, to_y))


# The drawer puts the lower pmos row at its limit, so one step past it is one grid step toward the rail.
def lower_pmos_toward_rail(top, width):
    grown_diffusion(top, lambda p: T["nwell_lo"] < p.bounding_box()[0][1] < H / 2, CUT_BOTTOM + 0.005)


# The bottom nmos row ends well below its limit, so it grows to one step past it. nsdm grows with it,
# as the drawer would draw it, so that its gates stay nfets.
def bottom_nmos_up(top, width):
    grown_diffusion(top, lambda p: p.bounding_box()[1][1] < T["nwell_lo"], NMOS_TOP + 0.005)
    top.add(rectangle_on("nsdm", 0, 0, width, NMOS_TOP + 0.005 + load_rules()("nsdm", "enclosure", "diff")))


def gates_of(top):
    return gdstk.boolean(layer_of(top, "poly"), layer_of(top, "diff"), "and")


# The row ends leave more diffusion past their end gates than poly.7 asks, so the cut leaves one step less.
def row_end_short(kind):
    def mutate(top, width):
        nwell = layer_of(top, "nwell")
        gate = min((g for g in gates_of(top) if bool(gdstk.boolean(g, nwell, "and")) == (kind == "pfet")),
                   key=lambda g: g.bounding_box()[0])
        (x0, y0), (_, y1) = gate.bounding_box()
        cut = rectangle(-1, y0, x0 - EXTENSION + 0.005, y1)
        replace(top, "diff", gdstk.boolean(layer_of(top, "diff"), cut, "not"))
    return mutate


# p diffusion stops at the cell side, 0.19 um inside the nwell edge: it grows past the side, psdm with it.
def p_diffusion_past_cell_side(top, width):
    pdiff = gdstk.boolean(layer_of(top, "diff"), layer_of(top, "psdm"), "and")
    piece = min(pdiff, key=lambda p: p.bounding_box()[0][0])
    (x0, y0), (_, y1) = piece.bounding_box()
    to_x = -T["nwell_overhang"] + WELL_COVER - 0.005
    top.add(rectangle_on("diff", to_x, y0, x0 + 0.005, y1))
    top.add(rectangle_on("psdm", to_x - 0.125, y0 - 0.125, x0 + 0.005, y1 + 0.125))


# psdm grows with the diffusion, as the drawer would draw it, so that a strip's gates stay pfets.
def p_diffusion_toward_nwell_bottom(top, width):
    pdiff = gdstk.boolean(layer_of(top, "diff"), layer_of(top, "psdm"), "and")
    piece = min(pdiff, key=lambda p: (p.bounding_box()[0][1], p.bounding_box()[0][0]))
    (x0, y0), (x1, _) = piece.bounding_box()
    to_y = T["nwell_lo"] + WELL_COVER - 0.005
    top.add(rectangle_on("diff", x0, to_y, x1, y0 + 0.005))
    top.add(rectangle_on("psdm", x0 - 0.125, to_y - 0.125, x1 + 0.125, y0 + 0.005))


# psdm grows over the width of the poly contact nearest it to one step short of licon.9.
def psdm_toward_poly_contact(top, width):
    diff, poly, psdm = layer_of(top, "diff"), layer_of(top, "poly"), layer_of(top, "psdm")
    contacts = [c for c in layer_of(top, "licon1")
                if gdstk.boolean(c, poly, "and") and not gdstk.boolean(c, diff, "and")]
    assert len(psdm) == 1, "the mutation grows one psdm rectangle"
    (px0, py0), (px1, py1) = psdm[0].bounding_box()

    def gap(contact):
        (_, cy0), (_, cy1) = contact.bounding_box()
        return max(py0 - cy1, cy0 - py1)

    contact = min(contacts, key=gap)
    (cx0, cy0), (cx1, cy1) = contact.bounding_box()
    if cy1 <= py0:
        top.add(rectangle_on("psdm", cx0, cy1 + CONTACT_PSDM - 0.005, cx1, py0 + 0.005))
    else:
        top.add(rectangle_on("psdm", cx0, py1 - 0.005, cx1, cy0 - CONTACT_PSDM + 0.005))


def cut_wider(layer):
    def mutate(top, width):
        cut = min(layer_of(top, layer), key=lambda c: tuple(c.bounding_box()[0]))
        (x0, y0), (x1, y1) = cut.bounding_box()
        top.add(rectangle_on(layer, x1, y0, x1 + 0.005, y1))
    return mutate


# The implant's edge moves to one step short of its enclosure of the diffusion nearest that edge.
def implant_short(implant):
    def mutate(top, width):
        region = layer_of(top, implant)
        inside = gdstk.boolean(layer_of(top, "diff"), region, "and")
        (_, ry0), (_, ry1) = gdstk.Polygon(
            [p for polygon in region for p in polygon.points]).bounding_box()
        if implant == "nsdm":
            # the bottom nmos row's top side, below the nwell
            lower = [d for d in inside if d.bounding_box()[1][1] < T["nwell_lo"]]
            edge = max(d.bounding_box()[1][1] for d in lower)
            cut = rectangle(-1, edge + 0.12, width + 1, T["nwell_lo"])
        else:
            edge = min(d.bounding_box()[0][1] for d in inside)
            cut = rectangle(-1, ry0 - 1, width + 1, edge - 0.12)
        replace(top, implant, gdstk.boolean(region, cut, "not"))
    return mutate


def npc_short(top, width):
    poly, diff = layer_of(top, "poly"), layer_of(top, "diff")
    contact = min((c for c in layer_of(top, "licon1")
                   if gdstk.boolean(c, poly, "and") and not gdstk.boolean(c, diff, "and")),
                  key=lambda c: tuple(c.bounding_box()[0]))
    (x0, y0), (x1, y1) = contact.bounding_box()
    cut = rectangle(-1, y0 - 1, x0 - 0.04, y1 + 1)
    replace(top, "npc", gdstk.boolean(layer_of(top, "npc"), cut, "not"))


MUTATIONS = {
    "rail_bulge": (rail_bulge, "outside its band"),
    "rail_notch": (rail_notch, "notch"),
    **{f"nwell_edge_{edge}": (nwell_edge(edge), "nwell spans") for edge in range(4)},
    "standardc_short": (standardc_short, "areaid.standardc leaves"),
    "hvtp_short": (hvtp_short, "not wholly under hvtp"),
    "pin_narrow": (pin_narrow, "smaller than the hd pins"),
    "pin_renamed": (pin_renamed, "another net than the first pin"),
    "lower_pmos_toward_rail": (lower_pmos_toward_rail, f"above the top limit {CUT_BOTTOM:.3f} um of the lower "
                                                       f"pmos row (the poly cut under the VPWR rail"),
    "bottom_nmos_up": (bottom_nmos_up, f"above the top limit {NMOS_TOP:.3f} um of the bottom nmos row (nsd.5a"),
    "nmos_row_end_short": (row_end_short("nfet"), "diff 0.245 um past its left edge < 0.250 um (poly.7)"),
    "pmos_row_end_short": (row_end_short("pfet"), "diff 0.245 um past its left edge < 0.250 um (poly.7)"),
    "p_diffusion_past_cell_side": (p_diffusion_past_cell_side,
                                   "nwell 0.175 um past its left side at x = -0.015 um < 0.180 um (difftap.8)"),
    "p_diffusion_toward_nwell_bottom": (p_diffusion_toward_nwell_bottom,
                                        "nwell 0.175 um past its bottom side at y = 1.480 um < 0.180 um (difftap.8)"),
    "psdm_toward_poly_contact": (psdm_toward_poly_contact, "0.105 um from psdm < 0.110 um (licon.9)"),
    "licon1_wider": (cut_wider("licon1"), "0.175 x 0.170 um, not the 0.170 um square of licon.1"),
    "mcon_wider": (cut_wider("mcon"), "0.175 x 0.170 um, not the 0.170 um square of ct.1"),
    "nsdm_short": (implant_short("nsdm"), "nsdm 0.120 um past its top side"),
    "psdm_short": (implant_short("psdm"), "psdm 0.120 um past its bottom side"),
    "npc_short": (npc_short, "npc 0.040 um past its left side"),
}


def has_lower_pmos_row(cell):
    text = (ROOT / "cells" / cell / "topology.csv").read_text()
    return any(line.split(",")[:1] == ["device"] and line.split(",")[2] == "pl" for line in text.splitlines())


# A cell whose pmos are all strips has no lower pmos row to grow: the nwell mutations hold its strips.
APPLIES = {"lower_pmos_toward_rail": has_lower_pmos_row}
CASES = [(cell, mutation) for mutation in sorted(MUTATIONS) for cell in CELLS
         if APPLIES.get(mutation, lambda cell: True)(cell)]


def test_every_mutation_runs_on_a_built_cell():
    assert {mutation for _, mutation in CASES} == set(MUTATIONS)


@pytest.mark.parametrize("cell, mutation", CASES)
def test_built_cell_one_step_past_a_limit(tmp_path, cell, mutation):
    top, width = built(cell)
    mutate, words = MUTATIONS[mutation]
    mutate(top, width)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top)
    path = tmp_path / f"{cell}.gds"
    library.write_gds(str(path))
    findings = check_cell(path)
    assert any(words in finding for finding in findings), findings



@pytest.mark.xfail(strict=True, reason="listed miss: the row check measures the diffusion in the gate's "
                                       "column only, so a wider drain beside the gate is not held to its row")
def test_drain_beside_a_gate_past_its_row(tmp_path):
    shapes, labels = good_cell()
    # the nfet's diffusion spans x 0.50 to 1.34 um, its gate 0.845 to 0.995 um
    x0, y0, x1, y1 = shapes["nfet_diff"][1]
    shapes["nfet_drain"] = ("diff", (1.0, y1, x1, y1 + 0.005))
    assert findings_for(tmp_path, shapes, labels) != []
