import re
from pathlib import Path

import pytest

from adsel import characterise
from adsel.cells import load_cells
from adsel.characterise import CharacteriseError, Index, Job, arc_deck, arcs_of, evaluate, read_arc, read_static, static_deck
from adsel.corners import Corner, CornerError, load_corners

CASES = Path(__file__).parent / "cases"
TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLEWS = tuple(s * 1e-9 for s in (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5))
LOADS = tuple(c * 1e-12 for c in (0.0005, 0.0014, 0.0039, 0.0109, 0.0303, 0.0846, 0.2362))


@pytest.fixture(scope="module")
def cells():
    return load_cells()


def job_of(cells, cell, arc_name=None):
    info = cells[cell]
    arc = next(arc for arc in arcs_of(info) if arc.name == arc_name) if arc_name else None
    ports = [*info.inputs, "VGND", "VNB", "VPB", "VPWR", info.output]
    return Job(info, TT, arc, Index(SLEWS, LOADS, info.hd_neighbour, 0.0), ports, Path("cell.spice"))


def every_name(job, names):
    """The names a run prints, with the grid of every state as if ngspice had swept them all."""
    return names + [name for edge in (1, 0) for case in range(len(job.arc.edge_cases(edge)))
                    for name in characterise.grid_names(job.arc, edge, case)]


def log_of(names, values):
    """An ngspice log printing each name once, with values(name) or a plain default."""
    lines = []
    for name in names:
        value = values(name)
        if value is not None:
            lines.append(f"{name:20s}= {value:.6e}")
    return "\n".join(lines) + "\n"


def plain(name):
    if name.startswith("win"):
        return 0 if name[-1] != "0" else 1
    if name.startswith("d"):
        return 100e-12
    if name.startswith("lo"):
        return 1.0e-9
    if name.startswith("hi"):
        return 1.05e-9
    if name.startswith("end"):
        return 1.8 if name[3:5] in ("gr", "sr") else 0.0
    if name.startswith("q"):
        return -10e-15
    if name.startswith("i"):
        return -1e-12
    if name.startswith("z"):
        return 0.0
    return 0.0


# CORNERS
def test_corners_are_the_limits_files():
    names = [corner.name for corner in load_corners()]
    assert names == ["tt_025C_1v80", "ss_100C_1v60"]


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(CornerError, match="No such file"):
        load_corners(tmp_path / "none.toml")


def test_corner_without_vdd_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\ntemp = 25\n')
    with pytest.raises(CornerError, match="lacks"):
        load_corners(path)


# LOGIC
def test_evaluate_mux_function(cells):
    function = cells["adsel_sc_dh__mux2i_2"].function
    assert evaluate(function, {"A0": 1, "A1": 0, "S": 0}) == 0
    assert evaluate(function, {"A0": 1, "A1": 0, "S": 1}) == 1
    assert evaluate("A B", {"A": 1, "B": 0}) == 0


def test_evaluate_refuses_a_garbled_expression():
    with pytest.raises(CharacteriseError, match="cannot evaluate"):
        evaluate("A & (B", {"A": 1, "B": 0})


def test_einvp_arcs_and_senses(cells):
    arcs = {arc.name: arc for arc in arcs_of(cells["adsel_sc_dh__einvp_4"])}
    assert set(arcs) == {"A", "TE_enable", "TE_disable"}
    assert arcs["A"].sense == "negative_unate"
    assert arcs["TE_enable"].sense == "positive_unate" and arcs["TE_enable"].kind == "three_state_enable"
    assert arcs["TE_disable"].sense == "negative_unate" and arcs["TE_disable"].kind == "three_state_disable"
    # 0 to Z (cell_rise of the disable arc) is the state with A high
    rise = arcs["TE_disable"].edge_cases(1)
    assert [dict(case.levels)["A"] for case in rise] == [1]


def test_einvn_enables_on_the_falling_edge(cells):
    arcs = {arc.name: arc for arc in arcs_of(cells["adsel_sc_dh__einvn_4"])}
    assert arcs["TE_B_enable"].sense == "negative_unate"
    assert arcs["TE_B_disable"].sense == "positive_unate"


def test_mux_side_states(cells):
    arcs = {arc.name: arc for arc in arcs_of(cells["adsel_sc_dh__mux4_4"])}
    assert arcs["A0"].sense == "positive_unate" and len(arcs["A0"].edge_cases(1)) == 8
    # a select moves the output both ways: one arc of each sense, each table of one input edge
    assert "S0" not in arcs
    assert arcs["S0_positive"].sense == "positive_unate" and len(arcs["S0_positive"].edge_cases(0)) == 8
    assert {case.start for case in arcs["S0_positive"].edge_cases(1)} == {0}
    assert {case.start for case in arcs["S0_negative"].edge_cases(1)} == {1}
    select = {arc.name: arc for arc in arcs_of(cells["adsel_sc_dh__mux2i_2"])}
    assert set(select) == {"A0", "A1", "S_positive", "S_negative"}
    assert [case.label() for case in select["S_positive"].edge_cases(1)] == ["A0=1 A1=0 S=0"]


# INDEX
def test_three_state_load_index_is_hd_less_its_own_pin(cells):
    index = characterise.hd_index(cells["adsel_sc_dh__einvp_4"], TT)
    # hd's first load is its own Z capacitance 4.894 fF plus 0.5 fF
    assert index.loads[0] == pytest.approx(0.5003e-15, rel=1e-3)
    assert index.hd_pin_capacitance == pytest.approx(4.894e-15, rel=1e-4)
    assert index.slews[-1] == pytest.approx(1.5e-9)


def test_plain_output_load_index_is_hd(cells):
    index = characterise.hd_index(cells["adsel_sc_dh__mux2i_2"], TT)
    # hd's own first load, 0.5 fF, unchanged
    assert index.hd_pin_capacitance == 0.0
    assert index.loads[0] == pytest.approx(0.5e-15)


def test_ss_slew_index_runs_to_five_ns(cells):
    ss = Corner("ss_100C_1v60", "ss", 1.6, 100.0)
    assert characterise.hd_index(cells["adsel_sc_dh__einvp_4"], ss).slews[-1] == pytest.approx(5.0e-9)


# NETLIST
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="no extracted netlist"):
        characterise.netlist_ports(tmp_path / "none.spice", "cell")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A Y\n.ends\n")
    with pytest.raises(CharacteriseError, match="no .subckt cell"):
        characterise.netlist_ports(path, "cell")


def test_netlist_ports_follow_continuations(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text(".subckt cell A B\n+ Y VPWR\n.ends\n")
    assert characterise.netlist_ports(path, "cell") == ["A", "B", "Y", "VPWR"]


# ARC RUN
def test_arc_reads_tables(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)
    result = read_arc(job, log_of(every_name(job, names), plain), 1.0, names, screen)
    assert result.tables[1].delay[3][3] == pytest.approx(100e-12)
    assert result.tables[0].slew[0][0] == pytest.approx(50e-12)
    # rise: drawn energy less the load's C vdd^2; fall: drawn energy
    drawn = 1.8 * (10e-15 - 1e-12 * (characterise.window(SLEWS[3], LOADS[3], TT)[0] - characterise.EDGE_START))
    assert result.tables[1].energy[3][3] == pytest.approx(drawn - LOADS[3] * 1.8 ** 2)
    assert result.tables[0].energy[3][3] == pytest.approx(drawn)
    assert result.transients == 98


def test_arc_energy_counts_both_supplies(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)
    result = read_arc(job, log_of(every_name(job, names), lambda name: -20e-15 if name.startswith("qvpb") else plain(name)),
                      1.0, names, screen)
    baseline = read_arc(job, log_of(every_name(job, names), plain), 1.0, names, screen)
    assert result.tables[0].energy[0][0] - baseline.tables[0].energy[0][0] == pytest.approx(1.8 * 10e-15)


def test_unsettled_output_fails(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)

    def values(name):
        return 1.7635 if name == "endgr0x66" else plain(name)
    # 36.5 mV short of the rail is 2.03 % of vdd, just past the 2 % allowed
    with pytest.raises(CharacteriseError, match="ends at 1.76 V"):
        read_arc(job, log_of(every_name(job, names), values), 1.0, names, screen)


def test_output_just_inside_the_settled_share_passes(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)
    read_arc(job, log_of(every_name(job, names), lambda name: 1.8 - 0.035 if name == "endgr0x66" else plain(name)), 1.0, names, screen)


def test_missing_figure_fails(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)
    with pytest.raises(Exception, match="no figure dgf0x33"):
        read_arc(job, log_of(every_name(job, names), lambda name: None if name == "dgf0x33" else plain(name)), 1.0, names, screen)


def test_failed_measure_fails(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "A")
    deck, names, screen = arc_deck(job)
    text = log_of(every_name(job, names), plain) + "meas dgr0x00 failed!\n"
    with pytest.raises(Exception, match="failed measure"):
        read_arc(job, text, 1.0, names, screen)


def screened(cells, wins, delays):
    """read_arc of mux2i_2's A0 arc, where ngspice swept the states wins and delays(edge, case, point) are the
    screen's, delay_grid(case) each swept state's grid delay."""
    job = job_of(cells, "adsel_sc_dh__mux2i_2", "A0")
    deck, names, screen = arc_deck(job)
    lookup = {name: key for key, name in screen.items()}

    def values(name):
        if name.startswith("win"):
            return int(int(name[-1]) in wins)
        if name in lookup:
            return delays(*lookup[name])
        if name.startswith("dg"):
            return 100e-12 + 10e-12 * int(name[3])
        return plain(name)
    return read_arc(job, log_of(every_name(job, names), values), 1.0, names, screen), job


def test_grid_takes_the_slowest_swept_state(cells):
    result, job = screened(cells, {0, 1}, lambda edge, case, point: 100e-12 if case == 0 or point == 0 else 90e-12)
    assert result.picked[1] == job.arc.edge_cases(1)
    # the second state's grid is 10 ps slower
    assert result.tables[1].delay[3][3] == pytest.approx(110e-12)
    assert result.transients == 2 * (2 * 5 + 2 * 49)


def test_grid_of_one_swept_state_in_both_orders(cells):
    result, job = screened(cells, {1}, lambda edge, case, point: 120e-12 if case == 1 else 100e-12)
    assert result.picked[1] == [job.arc.edge_cases(1)[1]]
    result, job = screened(cells, {0}, lambda edge, case, point: 120e-12 if case == 0 else 100e-12)
    assert result.picked[1] == [job.arc.edge_cases(1)[0]]
    assert result.tables[0].delay[0][0] == pytest.approx(100e-12)


def test_a_slowest_state_left_unswept_fails(cells):
    # ngspice swept state 0 alone, but state 1 is slower at the last screen point
    with pytest.raises(CharacteriseError, match=r"did not sweep A0=1 A1=1 S=0, 20 ps slower than every swept state at screen point \(6, 6\)"):
        screened(cells, {0}, lambda edge, case, point: 120e-12 if (case, point) == (1, 4) else 100e-12)


def test_a_state_just_past_the_screen_slack_must_be_swept(cells):
    # at (1, 1): slack 0.25 % of (100 ps + ramp/2 of 8.33 ps) + 0.2 ps = 0.471 ps
    with pytest.raises(CharacteriseError, match="did not sweep"):
        screened(cells, {0}, lambda edge, case, point: 100.48e-12 if (case, point) == (1, 0) else 100e-12)
    screened(cells, {0}, lambda edge, case, point: 100.46e-12 if (case, point) == (1, 0) else 100e-12)


def test_no_swept_state_fails(cells):
    with pytest.raises(CharacteriseError, match="swept no state of the r edge"):
        screened(cells, set(), lambda edge, case, point: 100e-12)


def test_a_swept_grid_figure_missing_fails(cells):
    job = job_of(cells, "adsel_sc_dh__mux2i_2", "A0")
    deck, names, screen = arc_deck(job)

    def values(name):
        if name.startswith("win"):
            return 1
        return None if name == "dgr1x25" else plain(name)
    with pytest.raises(Exception, match="no figure dgr1x25"):
        read_arc(job, log_of(every_name(job, names), values), 1.0, names, screen)


def test_the_deck_sweeps_only_what_ngspice_picked(cells):
    job = job_of(cells, "adsel_sc_dh__mux2i_2", "A0")
    deck, names, screen = arc_deck(job)
    assert "if $winr1 > 0" in deck and "if $slowest = 1" in deck and "if $top > $have + $room" in deck
    assert len(screen) == 2 * 2 * 5


def test_disable_arc_reads_delay_only(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "TE_disable")
    deck, names, screen = arc_deck(job)
    assert "rpull z pullrail 10000" in deck
    result = read_arc(job, log_of(every_name(job, names), plain), 1.0, names, screen)
    assert result.tables[1].slew is None and result.tables[1].energy is None


def test_enable_arc_starts_at_the_other_rail(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "TE_enable")
    deck, names, screen = arc_deck(job)
    control = deck.split(".control")[1]
    # the rise table's runs pull Z to 0 first, the fall table's to 1
    rise, fall = control.split("alterparam pull=0", 1)[1], control.split("alterparam pull=1", 1)[1]
    assert "tran" in rise and "tran" in fall
    assert control.index("alterparam pull=0") < control.index("alterparam pull=1")


# STATIC RUN
def test_static_run_reads_leakage_and_capacitance(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4")
    deck, names, states, charges, off = static_deck(job)

    def values(name):
        if name.startswith("leak"):
            return 10e-12
        if name.startswith("cz"):
            return 9e-15
        if name.startswith("ca"):
            return -10.8e-15 if charges[[f"c{p.lower()}{s}" for p, s, _ in charges].index(name)][2] else 10.8e-15
        return 7.2e-15
    result = read_static(job, log_of(names, values), 1.0, names, states, charges, off)
    assert result.capacitance["A"][0] == pytest.approx(6e-15)
    assert result.capacitance["TE"][0] == pytest.approx(4e-15)
    assert result.off_capacitance == pytest.approx(5e-15)
    assert len(result.leakage) == 4


def test_negative_leakage_fails(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4")
    deck, names, states, charges, off = static_deck(job)
    with pytest.raises(CharacteriseError, match="leakage"):
        read_static(job, log_of(names, lambda name: -1e-12 if name == "leak2" else 1e-15), 1.0,
                    names, states, charges, off)


def test_enable_arc_drives_disables_and_pulls_before_its_edge(cells):
    job = job_of(cells, "adsel_sc_dh__einvp_4", "TE_enable")
    deck, names, screen = arc_deck(job)
    assert "alterparam pre_te=1" in deck and "alterparam pre_a=0" in deck
    assert f"t0={characterise.number(characterise.ENABLE_START)}" in deck
    # the pull closes after the quick disabling edge and opens just before the measured one
    assert "vpullon pullon 0 pwl(0 0 'tpre+quick+10p' 0 'tpre+quick+11p' 1 't0-2p' 1 't0-1p' 0)" in deck
    plain_arc = arc_deck(job_of(cells, "adsel_sc_dh__einvp_4", "A"))[0]
    assert "alterparam pre_" not in plain_arc and f"t0={characterise.number(characterise.EDGE_START)}" in plain_arc


@pytest.mark.parametrize("arc_name", [None, "A", "TE_enable", "TE_disable"])
def test_every_source_steps_forward_in_time(cells, arc_name):
    job = job_of(cells, "adsel_sc_dh__einvp_4", arc_name)
    deck = (characterise.static_deck(job) if arc_name is None else arc_deck(job))[0]
    params = {"t0": characterise.edge_start(job.arc.kind if job.arc else ""), "tpre": characterise.HISTORY_START,
              "quick": characterise.QUICK_SLEW * characterise.RAMP_PER_SLEW, "ramp": 1e-12}
    for line in deck.splitlines():
        if " pwl(" not in line:
            continue
        words = line.split("pwl(")[1].rstrip(")").split()
        times = [eval(re.sub(r"(\d)p\b", r"\1e-12", word.strip("'")), {}, dict(params)) for word in words[0::2]]
        assert times == sorted(times) and len(set(times)) == len(times), line


def test_delays_start_at_the_measured_edge(cells):
    # an enable pin crosses 50 % twice, the measured edge last
    deck = arc_deck(job_of(cells, "adsel_sc_dh__einvp_4", "TE_enable"))[0]
    delays = [line for line in deck.splitlines() if line.startswith("meas tran d")]
    assert delays and all(" trig v(te) val=0.9 cross=LAST " in line for line in delays)


def test_leakage_operating_points_take_a_small_gmin(cells):
    deck = static_deck(job_of(cells, "adsel_sc_dh__einvp_4"))[0]
    lines = deck.split(".control")[1].splitlines()
    # reset brings back the default gmin: each op has the small one given after its reset, and no
    # transient has
    runs = [number for number, line in enumerate(lines) if line == "op" or line.startswith("tran ")]
    assert sum(lines[number] == "op" for number in runs) == 4
    for number in runs:
        since = lines[max(n for n in range(number) if lines[n] == "reset"):number]
        assert ("option gmin=1e-15" in since) == (lines[number] == "op"), lines[number]
