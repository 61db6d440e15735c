import pytest

from adsel.sta_agreement import (LIMIT_FLOOR_PS, AgreementError, Point, Row, deck_text, edge_figures, judge,
                                 read_sta, sta_script)
from adsel.three_state import CORNERS, ThreeStateCell

TT, SS = CORNERS
EINVP = ThreeStateCell("adsel_sc_dh__einvp_4", "Z", "A", "TE", 0, (1, 0))
EINVN = ThreeStateCell("adsel_sc_dh__einvn_4", "Z", "A", "TE_B", 1, (1, 0))
PORTS = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")
POINTS = (Point(1, 10.0, 0.5), Point(4, 122.474, 10.8681))


# OPENSTA TEXT
def block(data_edge, z_edge, delay, slew):
    return "\n".join([f"A {data_edge} -> Z {z_edge}", "P = 1.00000 V = 1.80000 T = 25.00000",
                      "------- input_net_transition = 0.12247", "Table value = 0.10560",
                      f"Delay = {delay}", "", f"Slew = {slew}", f"Driver waveform slew = {slew}", "",
                      "............................................."])


def sta_text(points=POINTS, skip=None, garble=None):
    lines = ["Library: adsel_sc_dh__tt_025C_1v80", "Cell: adsel_sc_dh__einvp_4"]
    for point in points:
        lines.append(f"== point {point.place}")
        for data_edge, z_edge, delay, slew in (("^", "v", "0.087100", "0.060800"), ("v", "^", "0.145000", "0.130100")):
            if skip == (point.place, z_edge):
                continue
            if garble == (point.place, z_edge):
                delay = "0.14x"
            lines.append(block(data_edge, z_edge, delay, slew))
    return "\n".join(lines) + "\n"


def test_sta_figures_read_in_ps():
    figures = read_sta(sta_text(), EINVP, POINTS)
    assert figures[4, "fall", "delay"] == pytest.approx(87.1)
    assert figures[4, "rise", "delay"] == pytest.approx(145.0)
    assert figures[1, "rise", "slew"] == pytest.approx(130.1)
    assert len(figures) == 8


BAD_OUTPUTS = {
    "missing edge": (lambda: sta_text(skip=(4, "^")), "delay of Z rise at point 4"),
    "missing point": (lambda: sta_text(points=POINTS[:1]), "at point 4"),
    "garbled number": (lambda: sta_text(garble=(1, "v")), "not a number"),
    "error line": (lambda: "Error: sta.tcl line 1, cannot read file.\n" + sta_text(), "Error: sta.tcl line 1"),
    "other arc": (lambda: sta_text().replace("A ^ -> Z v", "TE ^ -> Z v", 1), "is not A to Z"),
    "second figure": (lambda: sta_text() + block("^", "v", "0.1", "0.1") + "\n", "a second delay"),
    "empty output": (lambda: "", "no figure"),
}


@pytest.mark.parametrize("case", BAD_OUTPUTS)
def test_bad_sta_output_fails(case):
    text, message = BAD_OUTPUTS[case]
    with pytest.raises(AgreementError, match=message):
        read_sta(text(), EINVP, POINTS)


def test_sta_script_units_and_enable():
    script = sta_script(EINVP, "/x/lib.lib", POINTS)
    assert "set_case_analysis 1 [get_ports enable]" in script
    assert "set_input_transition 0.122474 [get_ports data]" in script
    assert "set_load 0.0108681 [get_ports z]" in script
    assert "set_load 0.0005 [get_ports z]" in script
    assert "set_case_analysis 0 [get_ports enable]" in sta_script(EINVN, "/x/lib.lib", POINTS)


# LIMIT
def row(sta, spice):
    return Row("cell", "tt", POINTS[1], "rise", "delay", sta, spice)


@pytest.mark.parametrize("sta, passed", [(104.99, True), (105.01, False), (95.01, True), (94.99, False)])
def test_percent_limit_both_ways(sta, passed):
    assert row(sta, 100.0).passed is passed


@pytest.mark.parametrize("sta, passed", [(21.99, True), (22.01, False), (18.01, True), (17.99, False)])
def test_floor_limit_both_ways(sta, passed):
    assert row(sta, 20.0).limit == LIMIT_FLOOR_PS
    assert row(sta, 20.0).passed is passed


def test_factor_of_two_fails():
    assert not row(290.0, 145.0).passed
    assert not row(72.5, 145.0).passed


def test_judge_missing_figure_fails():
    figures = {(p.place, e, f): 100.0 for p in POINTS for e in ("rise", "fall") for f in ("delay", "slew")}
    rows = judge("cell", "tt", POINTS, figures, dict(figures))
    assert len(rows) == 8 and all(r.passed for r in rows)
    partial = dict(figures)
    del partial[4, "fall", "slew"]
    with pytest.raises(AgreementError, match="no ngspice slew of Z fall at \\(4, 4\\)"):
        judge("cell", "tt", POINTS, figures, partial)
    with pytest.raises(AgreementError, match="no OpenSTA slew of Z fall"):
        judge("cell", "tt", POINTS, partial, figures)


# WAVEFORMS
def ramp(times, start, end, first, last):
    return [first if t <= start else last if t >= end else first + (last - first) * (t - start) / (end - start)
            for t in times]


TIMES = [k * 1e-12 for k in range(1001)]


def test_edge_figures_against_straight_ramps():
    vdd = 1.8
    data = ramp(TIMES, 100e-12, 200e-12, vdd, 0.0)  # 50 % at 150 ps
    z = ramp(TIMES, 160e-12, 360e-12, 0.0, vdd)  # 50 % at 260 ps, 20 to 80 % in 120 ps
    delay, slew = edge_figures(TIMES, data, z, "rise", vdd, "case")
    assert delay == pytest.approx(110.0)
    assert slew == pytest.approx(120.0)


def test_edge_figures_swapped_edge_fails():
    vdd = 1.8
    data = ramp(TIMES, 100e-12, 200e-12, vdd, 0.0)
    z = ramp(TIMES, 160e-12, 360e-12, 0.0, vdd)
    with pytest.raises(AgreementError, match="before the edge"):
        edge_figures(TIMES, data, z, "fall", vdd, "case")


def test_edge_figures_no_output_edge_fails():
    vdd = 1.8
    data = ramp(TIMES, 100e-12, 200e-12, 0.0, vdd)
    with pytest.raises(AgreementError, match="never rises"):
        edge_figures(TIMES, data, [0.0] * len(TIMES), "rise", vdd, "case")


# DECK
def test_deck_loads_outside_and_enable():
    deck = deck_text(EINVP, TT, POINTS, PORTS, "/x/cell.spice", "/x/models.lib")
    assert "crise4 rise4_z 0 10.868100f" in deck
    assert "cfall1 fall1_z 0 0.500000f" in deck
    assert "venable enable 0 dc 1.8" in deck
    # Z rises when A falls: A starts high
    assert "vrise4 rise4_data 0 pwl(0 1.8 100.0000p 1.8 304.1233p 0)" in deck
    assert "xrise4 rise4_data enable vgnd vnb vpb vpwr rise4_z adsel_sc_dh__einvp_4" in deck
    # each point's own transient and waveform: 1 ps at most where the ramp is short
    assert "tran 1p 2133p 0 1p\nwrdata point1.txt v(rise1_data) v(rise1_z) v(fall1_data) v(fall1_z)" in deck
    assert "tran 1p 2508p 0 1p\nwrdata point4.txt" in deck
    ports = tuple("TE_B" if port == "TE" else port for port in PORTS)
    assert "venable enable 0 dc 0" in deck_text(EINVN, SS, POINTS, ports, "/x/cell.spice", "/x/models.lib")


def test_slow_point_steps_at_a_thousandth_of_its_ramp():
    slow = Point(7, 1500.0, 236.216)
    deck = deck_text(EINVP, TT, (slow,), PORTS, "/x/cell.spice", "/x/models.lib")
    # ramp 2500 ps: step 2.5 ps, stop 100 + 2 x 2500 + 2000 ps
    assert "tran 2.5p 7100p 0 2.5p\nwrdata point7.txt" in deck
