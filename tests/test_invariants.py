"""adsel.invariants.check_cell on small GDS cases drawn here with gdstk, and on every built cell.

The good case is a 6-site (2.76 um) double-height cell: prBoundary, the three met1 rails with their
labels, one li1 pin A on the track grid, one nfet (W 0.36 um, L 0.15 um) under nsdm in the bottom
p-well, one pfet (W 0.65 um, L 0.15 um) under psdm in the n-well. Each bad case changes one thing
just past its limit (one 0.005 um grid step) and must be reported, and nothing else may be.
"""
from pathlib import Path

import gdstk
import pytest

from adsel import invariants
from adsel.invariants import check_cell
from adsel.template import load_layers, load_template

ROOT = Path(__file__).resolve().parent.parent
T = load_template()
LAYERS = load_layers()
H, RAIL = T["cell_height"], T["rail_width"]
W = 6 * T["site_width"]
PIN_X = T["track_x0"] + 1 * T["track_dx"]  # 0.69 um
PIN_Y = T["track_y0"] + 9 * T["track_dy"]  # 3.23 um
NFET_Y, PFET_Y = 0.78, 2.075  # gate centres, um


def fet(x, y, width, length, prefix):
    """Diff and poly for one vertical gate (W along y, L along x) near (x, y).

    The gate's lower-left corner stays at (x - 0.075, y - 0.18) um, so that a W or L one grid step
    short still has every edge on the 0.005 um grid (the GDS database unit is 1 nm)."""
    x0, y0 = x - 0.075, y - 0.18
    return {
        f"{prefix}_diff": ("diff", (x - 0.42, y0, x + 0.42, y0 + width)),
        f"{prefix}_poly": ("poly", (x0, y0 - 0.13, x0 + length, y0 + width + 0.13)),
    }


def good_cell():
    """(shapes, labels): shapes name -> (layer, (x0, y0, x1, y1)); labels name -> (layer, text, (x, y))."""
    shapes = {
        "boundary": ("prboundary", (0, 0, W, H)),
        "rail_bottom": ("met1", (0, -RAIL / 2, W, RAIL / 2)),
        "rail_middle": ("met1", (0, H / 2 - RAIL / 2, W, H / 2 + RAIL / 2)),
        "rail_top": ("met1", (0, H - RAIL / 2, W, H + RAIL / 2)),
        "nwell": ("nwell", (-0.19, T["nwell_lo"], W + 0.19, T["nwell_hi"])),
        "nsdm_bottom": ("nsdm", (0, -0.19, W, T["nwell_lo"])),
        "psdm": ("psdm", (0, T["nwell_lo"], W, T["nwell_hi"])),
        "nsdm_top": ("nsdm", (0, T["nwell_hi"], W, H + 0.19)),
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
    """check_cell flattens: the same shapes one level down, placed by a reference, pass too."""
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


def test_rail_with_a_strap_inside_the_cell_keeps_its_width(tmp_path):
    """A met1 strap joined to a rail away from the cell sides does not widen the rail."""
    shapes, labels = good_cell()
    shapes["strap"] = ("met1", (1.2, H / 2, 1.5, H / 2 + 1.0))
    assert findings_for(tmp_path, shapes, labels) == []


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
    x, y = PIN_X + dx, PIN_Y + dy
    shapes["pin_A"] = ("li1.pin", (x - 0.085, y - 0.085, x + 0.085, y + 0.085))
    shapes["li1_A"] = ("li1", (x - 0.085, y - 0.3, x + 0.085, y + 0.3))
    labels["pin_A"] = ("li1.label", "A", (x, y))
    only(findings_for(tmp_path, shapes, labels), "li1 pin", "off the track grid")


def test_pin_outside_li1_drawing(tmp_path):
    shapes, labels = good_cell()
    del shapes["li1_A"]
    only(findings_for(tmp_path, shapes, labels), "li1 pin", "not inside li1 drawing")


def test_label_off_its_pin(tmp_path):
    shapes, labels = good_cell()
    labels["pin_A"] = ("li1.label", "A", (PIN_X, PIN_Y + 0.2))
    only(findings_for(tmp_path, shapes, labels), "li1 label A", "not on a li1 pin")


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
    """A diff notch beside the gate makes poly AND diff an L: W and L are then not defined."""
    shapes, labels = good_cell()
    shapes["diff_nub"] = ("diff", (0.845, 0.96, 0.92, 1.0))
    only(findings_for(tmp_path, shapes, labels), "nfet gate", "not a rectangle")


def test_short_pfet(tmp_path):
    shapes, labels = good_cell()
    shapes.update(fet(0.92, PFET_Y, 0.65, 0.145, "pfet"))
    only(findings_for(tmp_path, shapes, labels), "pfet gate", "L = 0.145 um")


def test_narrow_pfet_is_allowed(tmp_path):
    """The 0.36 um minimum is the nfet's (architecture, section 2); a 0.355 um pfet passes."""
    shapes, labels = good_cell()
    shapes.update(fet(0.92, PFET_Y, 0.355, 0.15, "pfet"))
    assert findings_for(tmp_path, shapes, labels) == []


def test_gate_across_the_nwell_edge(tmp_path):
    """Half under nsdm in the p-well, half under psdm in the n-well: neither device."""
    shapes, labels = good_cell()
    shapes.update(fet(1.84, T["nwell_lo"], 0.36, 0.15, "split"))
    only(findings_for(tmp_path, shapes, labels), f"gate at (1.840, {T['nwell_lo']:.3f})", "neither")


def test_gate_under_both_implants(tmp_path):
    """psdm over the nfet gate: not a device, and its diff under psdm in the p-well is a tap."""
    shapes, labels = good_cell()
    shapes["psdm_over_nfet"] = ("psdm", (0.8, 0.7, 1.0, 0.85))
    findings = findings_for(tmp_path, shapes, labels)
    assert len(findings) == 2, findings
    assert "gate at (0.920, 0.780)" in findings[0] and "neither" in findings[0], findings
    assert "tap: diff under psdm outside nwell" in findings[1], findings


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
    shapes["boundary"] = ("prboundary", (0, 0, W + 0.005, H))
    shapes.update({rail: ("met1", (0, y0, W + 0.005, y1)) for rail, (_, (_, y0, _, y1)) in
                   ((r, shapes[r]) for r in ("rail_bottom", "rail_middle", "rail_top"))})
    only(findings_for(tmp_path, shapes, labels), "prBoundary", "whole number")


def test_missing_boundary(tmp_path):
    shapes, labels = good_cell()
    del shapes["boundary"]
    findings = findings_for(tmp_path, shapes, labels)
    assert any("prBoundary: 0 shapes" in f for f in findings), findings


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
    """Diff and poly for one horizontal gate (W along x, L along y), lower-left gate corner at (x, y)."""
    return {
        f"{prefix}_diff": ("diff", (x, y - 0.42, x + width, y + length + 0.42)),
        f"{prefix}_poly": ("poly", (x - 0.13, y, x + width + 0.13, y + length)),
    }


@pytest.mark.parametrize("length, bad", [(0.15, False), (0.145, True)])
def test_horizontal_gate_has_its_length_along_y(tmp_path, length, bad):
    shapes, labels = good_cell()
    shapes.update(horizontal_fet(1.6, 0.55, 0.5, length, "hfet"))
    findings = findings_for(tmp_path, shapes, labels)
    if bad:
        only(findings, "nfet gate", "L = 0.145 um")
    else:
        assert findings == []


def test_gate_without_source_and_drain_is_reported(tmp_path):
    shapes, labels = good_cell()
    # poly that covers the whole diffusion: no source or drain beside it
    shapes["blob_diff"] = ("diff", (1.6, 0.4, 2.0, 0.8))
    shapes["blob_poly"] = ("poly", (1.55, 0.35, 2.05, 0.85))
    only(findings_for(tmp_path, shapes, labels), "gate at", "no source and drain")
