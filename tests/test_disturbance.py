import itertools
import re

import pytest

from adsel import disturbance
from adsel.balance import cell_text, liberty_path, liberty_point
from adsel.cells import load_cells
from adsel.disturbance import (CELLS, COMMITTED_DECK, METHOD_CELL, POINT, REPORT_MD, SPEEDS, Corner,
                               DisturbanceError, agreement_problems, assemble, cell_named, charge_estimate,
                               deck_text, edge_at, figure_lines, kit_cell, level_patterns, method_netlists,
                               method_problems, point_excursion, post, probes, read_excursions, read_limits,
                               select_tour, stop_ps, subcircuit_ports, timeline, worst, worst_by_cell,
                               write_markdown)

MUX2I = cell_named("adsel_sc_dh__mux2i_2")
MUX4 = cell_named("adsel_sc_dh__mux4_4")


def fake_log(cells=CELLS, values=None, at_ps=None):
    """A log with every probe's measure: value 1.0 at 50 ps into its first window, unless given."""
    values, at_ps = values or {}, at_ps or {}
    lines = ["Circuit: * source disturbance", "No. of Data Rows : 4000"]
    for probe in probes(cells):
        at = at_ps.get(probe.measure, probe.span[0] + 50.0)
        lines.append(f"{probe.measure:<28}=  {values.get(probe.measure, 1.0):.6e} at=  {at * 1e-12:.6e}")
    return "\n".join(lines) + "\n"


# LEVEL PATTERNS
@pytest.mark.parametrize("count", [2, 3, 4, 8])
def test_every_pair_of_pins_is_held_apart_both_ways(count):
    patterns = level_patterns(count)
    for first, second in itertools.permutations(range(count), 2):
        assert any(levels[first] == 1 and levels[second] == 0 for levels in patterns), (first, second)


@pytest.mark.parametrize("count", [2, 3, 4])
def test_every_pair_is_held_apart_under_every_level_of_the_others(count):
    patterns = set(level_patterns(count))
    for first, second in itertools.permutations(range(count), 2):
        others = [index for index in range(count) if index not in (first, second)]
        for rest in itertools.product((0, 1), repeat=len(others)):
            levels = [0] * count
            levels[first] = 1
            for index, level in zip(others, rest):
                levels[index] = level
            assert tuple(levels) in patterns, (first, second, rest)


def test_level_patterns_of_the_cells():
    assert level_patterns(2) == ((1, 0), (0, 1))
    four = level_patterns(4)
    assert len(four) == 14 and len(set(four)) == 14
    assert (0, 1, 1, 0) in four and (1, 0, 0, 1) in four
    assert (0, 0, 0, 0) not in four and (1, 1, 1, 1) not in four


def test_one_data_pin_has_no_pair():
    with pytest.raises(DisturbanceError, match="no pair"):
        level_patterns(1)


# EDGES
@pytest.mark.parametrize("count", [1, 2, 3])
def test_tour_toggles_each_select_both_ways_at_each_level_of_the_others(count):
    tour = select_tour(count)
    assert len(tour) == count * (1 << count)
    assert len(set(tour)) == len(tour)
    state = 0
    for index, rising, before in tour:
        assert before == state and rising == (not (state >> index) & 1)
        state ^= 1 << index
    assert state == 0


def test_timeline_of_mux4_4():
    edges = timeline(MUX4)
    kinds = [(edge.select, edge.rising, edge.speed, edge.held) for edge in edges]
    assert len(kinds) == len(set(kinds)) == 16
    for select, other in (("S0", "S1"), ("S1", "S0")):
        for rising, speed, level in itertools.product((True, False), SPEEDS, (0, 1)):
            assert (select, rising, speed, ((other, level),)) in kinds
    assert edges[0].start_ps == disturbance.START_PS
    assert all(later.start_ps == earlier.end_ps for earlier, later in zip(edges, edges[1:]))
    assert [edge.speed for edge in edges] == ["sharp"] * 8 + ["slow"] * 8


def test_timeline_of_mux2i_2():
    kinds = [(edge.select, edge.rising, edge.speed, edge.held) for edge in timeline(MUX2I)]
    assert kinds == [("S", True, "sharp", ()), ("S", False, "sharp", ()), ("S", True, "slow", ()),
                     ("S", False, "slow", ())]


def test_slews_are_hd_least_index_and_largest_at_tt():
    assert SPEEDS == {"sharp": 10.0, "slow": 1500.0}
    assert disturbance.ramp_ps("sharp") == pytest.approx(10.0 / 0.6)


# DECK
def test_committed_deck_is_the_generated_one():
    assert COMMITTED_DECK.read_text() == deck_text()


def test_a_deck_of_one_cell_runs_it_as_the_whole_deck_does():
    whole = set(deck_text().splitlines())
    assert [line for line in deck_text((MUX2I,)).splitlines() if line not in whole] == []


def test_deck_drives_every_data_pin_with_buf_1_and_measures_it():
    text = deck_text()
    for probe in probes():
        source = "vpwr" if probe.level else "vgnd"
        assert f"x{probe.net} {source} vgnd vgnd vpwr vpwr {probe.net} sky130_fd_sc_hd__buf_1" in text
        assert re.search(rf"^meas tran {probe.measure} max e_{probe.net} from=\S+ to=\S+$", text, re.M)
    # two-input cells: 2 patterns, 2 pins, 2 speeds; mux4_4: 14 patterns, 4 pins, 2 speeds
    assert len(probes()) == 2 * 2 * 2 * 2 + 14 * 4 * 2


def test_deck_instances_have_the_cells_ports():
    text = deck_text()
    for cell in CELLS:
        for line in re.findall(rf"^x{cell.short}_[01]+ .* {cell.name}$", text, re.M):
            assert len(line.split()) == len(cell.ports) + 2


def test_deck_ends_after_its_last_window_with_vdd_from_signoff():
    text = deck_text()
    assert f"tran 1p {disturbance.picoseconds(stop_ps())} 0 10p" in text
    assert "vvpwr vpwr 0 {vdd}" in text
    assert text.startswith("* source disturbance")


# RESULTS
def test_excursions_read_with_their_edges():
    excursions = read_excursions(fake_log(at_ps={"mux4_4_0011_a2_slow": 20000.0}))
    assert len(excursions) == len(probes())
    found = [item for item in excursions if item.probe.measure == "mux4_4_0011_a2_slow"][0]
    assert found.edge.start_ps <= 20000.0 <= found.edge.end_ps and found.edge.speed == "slow"


def test_missing_excursion_fails():
    log = fake_log().replace("mux4_4_1100_a3_slow", "mux4_4_1100_a3_slower")
    with pytest.raises(DisturbanceError, match="no figure mux4_4_1100_a3_slow"):
        read_excursions(log)


def test_garbled_excursion_fails():
    log = re.sub(r"(mux2i_2_01_a1_sharp\s+=\s+)\S+", r"\1 1.0e+0x", fake_log())
    with pytest.raises(DisturbanceError, match="not understood"):
        read_excursions(log)


def test_excursion_with_no_time_fails():
    log = re.sub(r"(mux2i_2_01_a1_sharp\s+=\s+\S+) at=\s+\S+", r"\1", fake_log())
    with pytest.raises(DisturbanceError, match="no at= time"):
        read_excursions(log)


def test_excursion_outside_its_windows_fails():
    with pytest.raises(DisturbanceError, match="lies in no sharp edge's window"):
        read_excursions(fake_log(at_ps={"mux2i_2_01_a1_sharp": 500.0}))


def test_excursion_at_the_start_of_the_first_window_is_in_its_edge():
    probe = next(p for p in probes() if p.speed == "sharp")
    start, _ = probe.span
    assert edge_at(probe, start) == timeline(probe.cell)[0]
    with pytest.raises(DisturbanceError, match="lies in no sharp edge's window"):
        edge_at(probe, start - 0.001)


def test_negative_excursion_fails():
    with pytest.raises(DisturbanceError, match="below zero"):
        read_excursions(fake_log(values={"tmux2i_2_10_a0_slow": -0.5}))


def test_ngspice_error_in_the_log_fails():
    with pytest.raises(DisturbanceError, match="ngspice error"):
        read_excursions(fake_log() + "Error: measure  mux4_4_0101_a0_sharp  : out of interval\n")


# WORST
@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_values_in_both_orders(order):
    excursions = read_excursions(fake_log(values={"mux2i_2_10_a1_sharp": 3.7, "mux4_4_1010_a3_sharp": 2.5}))
    found = worst(excursions[::order])
    assert found.probe.measure == "mux2i_2_10_a1_sharp" and found.percent == pytest.approx(3.7)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_cell_in_both_orders(order):
    values = {"mux2i_2_01_a0_slow": 0.4, "mux2i_2_10_a1_sharp": 3.7, "mux4_4_0011_a1_slow": 1.2,
              "mux4_4_1100_a0_sharp": 2.4, "tmux2i_2_01_a1_sharp": 1.9}
    by_cell = worst_by_cell(read_excursions(fake_log(values=values))[::order])
    assert {cell.short: item.probe.measure for cell, item in by_cell.items()} == {
        "mux2i_2": "mux2i_2_10_a1_sharp", "tmux2i_2": "tmux2i_2_01_a1_sharp", "mux4_4": "mux4_4_1100_a0_sharp"}


def test_worst_of_nothing_fails():
    with pytest.raises(DisturbanceError, match="no excursion"):
        worst([])


def test_figure_lines_give_worst_pct_and_places_with_no_equals_sign():
    lines = figure_lines(read_excursions(fake_log(values={"mux4_4_0101_a3_sharp": 2.75})))
    assert lines[0] == "worst_pct = 2.75"
    assert "mux4_4_worst_pct = 2.75" in lines
    places = [line for line in lines if "worst at:" in line]
    assert len(places) == 4 and not any("=" in line for line in places)
    assert places[0].startswith("worst at: adsel_sc_dh__mux4_4 A3 held at 1, with A0 A1 A2 A3 at 0 1 0 1, S0 rising")


# POST
def test_post_prints_the_figures(tmp_path, capsys, monkeypatch):
    (tmp_path / "run.log").write_text(fake_log(values={"tmux2i_2_01_a0_sharp": 1.5}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post() == 0
    assert "worst_pct = 1.5" in capsys.readouterr().out.splitlines()


def test_post_with_no_folder_or_no_log_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post() == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post() == 1


def test_post_of_a_garbled_log_fails(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(fake_log().replace("mux4_4_0011_a0_sharp", "mux4_4_0011_a0_shar"))
    assert post(log) == 1
    assert "worst_pct" not in capsys.readouterr().out


# LIMITS
def test_limits_from_the_locked_file():
    corners, limit = read_limits()
    assert [corner.name for corner in corners] == ["tt_025C_1v80", "ss_100C_1v60"]
    assert corners[1] == Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    assert limit == 10.0


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(DisturbanceError, match="no limits file"):
        read_limits(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]\nname = 'tt'\n")
    with pytest.raises(DisturbanceError, match="not understood"):
        read_limits(path)
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\ntemp = 25\n"
                    "[[spec]]\nname = 'skew_agreement'\nmax = 20\n")
    with pytest.raises(DisturbanceError, match="0 spec rows source_disturbance"):
        read_limits(path)
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 1.8\n[[spec]]\nname = 'source_disturbance'\n")
    with pytest.raises(DisturbanceError, match="not understood: KeyError 'temp'"):
        read_limits(path)
    path.write_text("[[corner]]\nname = 'tt'\nprocess = 'tt'\nvdd = 'high'\ntemp = 25\n")
    with pytest.raises(DisturbanceError, match="not understood: ValueError"):
        read_limits(path)


# METHOD CHECK
def method_excursions(value):
    return read_excursions(fake_log((MUX2I,), values={"mux2i_2_01_a1_sharp": value}), (MUX2I,))


@pytest.mark.parametrize("value, problems", [(20.0, 0), (19.99, 1), (58.9, 0)])
def test_method_check_must_reach_twice_the_limit(value, problems):
    assert len(method_problems("tt_025C_1v80", method_excursions(value), 10.0)) == problems


def test_method_case_puts_the_data_pins_on_diffusion():
    text = METHOD_CELL.read_text()
    assert subcircuit_ports(text, MUX2I.name) == MUX2I.ports
    devices = [line.split() for line in text.splitlines() if line.upper().startswith("XM")]
    for pin in ("A0", "A1"):
        assert any(pin in (drain, source) for _, drain, _, source, *_ in devices)
        assert not any(gate == pin for _, _, gate, *_ in devices)


def test_method_case_in_another_port_order_or_missing_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(METHOD_CELL.read_text().replace("A0 A1 S VGND", "A1 A0 S VGND"))
    with pytest.raises(DisturbanceError, match="the bench expects"):
        method_netlists(tmp_path / "run", path)
    with pytest.raises(DisturbanceError, match="no method-check schematic"):
        method_netlists(tmp_path / "run", tmp_path / "none.spice")


def test_kit_driver_is_read_from_the_kit(kit):
    text = kit_cell("sky130_fd_sc_hd__buf_1")
    assert subcircuit_ports(text, "sky130_fd_sc_hd__buf_1") == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert text.rstrip().lower().endswith(".ends")
    with pytest.raises(DisturbanceError, match="no subcircuit nokit__buf_1"):
        kit_cell("nokit__buf_1")


def test_assembled_deck_keeps_its_title_first(kit):
    text = assemble(deck_text((MUX2I,)), Corner("ss_100C_1v60", "ss", 1.6, 100.0), ["a.spice"])
    lines = text.splitlines()
    assert lines[0].startswith("* source disturbance")
    assert lines[1].startswith(".lib ") and lines[1].endswith(" ss")
    assert lines[2:5] == [".temp 100", ".param vdd=1.6", '.include "a.spice"']


# SECOND WAY
def test_charge_estimate():
    assert charge_estimate(1.5, 6.0) == pytest.approx(75.0)


@pytest.mark.parametrize("pin, joined", [(6.0, 6.0), (6.5, 6.0), (0.0, 6.0), (-1.0, 6.0)])
def test_charge_estimate_of_impossible_capacitances_fails(pin, joined):
    with pytest.raises(DisturbanceError, match="must be above zero"):
        charge_estimate(pin, joined)


@pytest.mark.parametrize("bench, problems", [(60.0, 0), (90.0, 0), (90.6, 1), (40.0, 0), (39.9, 1)])
def test_agreement_just_past_its_factor(bench, problems):
    assert len(agreement_problems(bench, 60.0)) == problems


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_a_bench_figure_off_by_two_fails(scale):
    estimate = charge_estimate(1.54, 5.65)
    assert agreement_problems(0.81 * estimate, estimate) == []
    assert len(agreement_problems(0.81 * estimate * scale, estimate)) == 1


def test_point_excursion_is_the_bench_at_the_point():
    found = point_excursion(method_excursions(58.9))
    assert (found.probe.levels, found.probe.pin, found.edge.select, found.edge.rising) == (
        POINT["levels"], POINT["pin"], "S", True)
    assert found.percent == pytest.approx(58.9)


def test_point_excursion_at_another_edge_or_missing_fails():
    falling = [edge for edge in timeline(MUX2I) if edge.speed == "sharp" and not edge.rising][0]
    excursions = read_excursions(fake_log((MUX2I,), at_ps={"mux2i_2_01_a1_sharp": falling.start_ps + 50.0}),
                                 (MUX2I,))
    with pytest.raises(DisturbanceError, match="not at the point's edge"):
        point_excursion(excursions)
    with pytest.raises(DisturbanceError, match="no excursion at the point"):
        point_excursion([item for item in excursions if item.probe.pin != "A1"])


# REPORT
def test_report_is_written_under_build_not_over_the_committed_copy(tmp_path):
    assert REPORT_MD == disturbance.ROOT / "build" / "reports" / "disturbance.md"
    corners = [Corner("tt_025C_1v80", "tt", 1.8, 25.0)]
    excursions = method_excursions(58.9)
    path = tmp_path / "disturbance.md"
    write_markdown(corners, 10.0, {"tt_025C_1v80": excursions},
                   ("tt_025C_1v80", {"c_pin_ff": 1.54, "c_joined_ff": 5.65}, 72.7), point_excursion(excursions),
                   [], "python -m adsel.disturbance check --jobs 2", "abc1234", 15.0, path)
    lines = path.read_text().splitlines()
    assert "make reports" in lines[0]
    assert lines[4].startswith("Made by `make disturbance` at commit abc1234, in 15 s.")
    assert "| tt_025C_1v80 | 58.90 | A1, A0=0 A1=1, S rising sharp (10 ps) | 58.90 | 1.00 |" in lines
    assert "## Failures" not in lines


# PORTS
# The deck wires each cell by position, so a port order other than the hand-kept schematic's would
# connect the drivers to the wrong pins with no ngspice error.
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_bench_ports_follow_the_schematic(cell):
    schematic = disturbance.ROOT / "cells" / cell.name / f"{cell.name}.cdl"
    assert subcircuit_ports(schematic.read_text(), cell.name) == cell.ports


# The deck carries the hd neighbours' middle loads as numbers, which the balance bench reads from
# hd's Liberty, so the two are held equal here.
@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
def test_bench_loads_are_the_hd_neighbours_middle_loads(cell):
    hd = load_cells()[cell.name].hd_neighbour
    point = liberty_point(cell_text(liberty_path(), hd), hd, cell.output, cell.data[0])
    assert cell.load_ff == pytest.approx(point.load_pf * 1e3, abs=1e-4)
