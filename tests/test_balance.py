import re

import pytest

from adsel.balance import (DECK, DELAY_LIMIT, EDGES_PS, LONGEST_DELAY_PS, MUX2I, MUX4, PAIRS, REPORT_MD, RUN_DIR,
                           WINDOW_PS, Arc, BalanceError, Judgement, LibertyPoint, Pair, arcs_of, balance_problems,
                           cells_to_run, check_netlist, deck_text, deck_vdd, einv_bench, fill_deck, imbalance_percent,
                           liberty_point, liberty_points, liberty_problems, listed_pairs, log_names, parse_figures,
                           pending_list, probes, read_deck, slowest_arc, slowest_edges, source_line, worst_arc,
                           write_markdown)
from adsel.cells import CellInfo
from adsel.template import ROOT

CELL = "sky130_fd_sc_hd__einvp_4"
EINVP = einv_bench("TE", 1)
VDD = 1.8
POINT = LibertyPoint(slew_ns=0.122474, load_pf=0.0157621, rise_ns=0.1, fall_ns=0.1)

LOG = """
Circuit: * balance: sky130_fd_sc_hd__einvp_4
m_fall_w0           =  7.154017e-11 targ=  2.173602e-09 trig=  2.102062e-09
m_rise_w0           =  1.375312e-10 targ=  4.443716e-09 trig=  4.306185e-09
m_level_te_w0       =  1.800000e+00
rise_w0_ps = 1.375312e+02
fall_w0_ps = 7.154017e+01
level_te_w0 = 1.800000e+00
level_out1_w0 = 1.799998e+00
level_out2_w0 = -1.437504e-03
Note: Simulation executed from .control section
"""
NAMES = log_names(EINVP)


# NGSPICE LOG
def test_figures_parsed():
    assert parse_figures(LOG, *NAMES) == {"rise_w0_ps": pytest.approx(137.5312), "fall_w0_ps": pytest.approx(71.54017),
                                          "level_te_w0": 1.8, "level_out1_w0": pytest.approx(1.799998),
                                          "level_out2_w0": pytest.approx(-1.437504e-3)}


@pytest.mark.parametrize("line", ["fall_w0_ps = 7.154017e+01\n", "level_out2_w0 = -1.437504e-03\n"])
def test_missing_figure_fails(line):
    with pytest.raises(BalanceError, match="no figure"):
        parse_figures(LOG.replace(line, ""), *NAMES)


@pytest.mark.parametrize("line", ["fall_w0_ps = 7.15e+0x", "fall_w0_ps = nan", "fall_w0_ps = ", "fall_w0_ps = 71.5 ps",
                                  "level_te_w0 = 1.8 V"])
def test_garbled_figure_fails(line):
    text = LOG.replace("fall_w0_ps = 7.154017e+01", line) if line.startswith("fall") \
        else LOG.replace("level_te_w0 = 1.800000e+00", line)
    with pytest.raises(BalanceError, match="not understood"):
        parse_figures(text, *NAMES)


@pytest.mark.parametrize("line, kind", [("fall_w0_ps = -7.1e+01", "a delay"), ("level_te_w0 = 1e999", "finite")])
def test_figure_out_of_kind_fails(line, kind):
    name = line.split()[0]
    text = re.sub(rf"^{name} = .*$", line, LOG, flags=re.M)
    with pytest.raises(BalanceError, match=f"not {kind}"):
        parse_figures(text, *NAMES)


def test_error_line_fails():
    log = LOG + "Error: measure  m_rise_w0  trig(TRIG) : out of interval\n"
    with pytest.raises(BalanceError, match="ngspice error"):
        parse_figures(log, *NAMES)


def test_failed_measure_fails():
    log = LOG + " meas tran m_rise_w0 trig v(a) val=0.9 td=4000.0000p fall=1 failed!\n"
    with pytest.raises(BalanceError, match="failed measure"):
        parse_figures(log, *NAMES)


def test_figure_printed_twice_fails():
    with pytest.raises(BalanceError, match="twice"):
        parse_figures(LOG + "rise_w0_ps = 1.4e+02\n", *NAMES)


# ARCS
def good_figures(bench, rise=150.0, fall=100.0):
    """The figures of a clean run: each delay as given, each probe at its level."""
    delays, _ = log_names(bench)
    figures = {name: (rise if name.startswith("rise") else fall) for name in delays}
    for index in range(len(bench.cases)):
        figures.update({probe.name: probe.level * VDD for probe in probes(bench, index)})
    return figures


def test_arcs_carry_their_case():
    arcs = arcs_of(MUX4, good_figures(MUX4), VDD)
    assert [(arc.pin, arc.selects, arc.side) for arc in arcs[:4]] == [
        ("A0", "S1=0 S0=0", "low"), ("A1", "S1=0 S0=1", "low"), ("A2", "S1=1 S0=0", "low"), ("A3", "S1=1 S0=1", "low")]
    assert {arc.side for arc in arcs[4:]} == {"high"}
    assert arcs_of(EINVP, good_figures(EINVP), VDD) == [Arc("A", "TE=1", "-", 150.0, 100.0)]


@pytest.mark.parametrize("off, passes", [(0.17, True), (0.19, False)])
def test_select_level_just_past_its_limit_fails(off, passes):
    figures = good_figures(MUX4)
    assert figures["level_s0_w5"] == VDD
    figures["level_s0_w5"] = VDD - off
    if passes:
        arcs_of(MUX4, figures, VDD)
    else:
        with pytest.raises(BalanceError, match="S0 in window 5 is"):
            arcs_of(MUX4, figures, VDD)


@pytest.mark.parametrize("name, what", [("level_a3_w0", "A3 in window 0"), ("level_out1_w2", "X at edge 1 of window 2"),
                                        ("level_out2_w7", "X at edge 2 of window 7")])
def test_other_input_or_output_at_the_wrong_level_fails(name, what):
    figures = good_figures(MUX4)
    figures[name] = VDD - figures[name]
    with pytest.raises(BalanceError, match=what):
        arcs_of(MUX4, figures, VDD)


@pytest.mark.parametrize("delay, passes", [(LONGEST_DELAY_PS, True), (LONGEST_DELAY_PS + 0.1, False)])
def test_delay_past_the_next_edge_fails(delay, passes):
    figures = good_figures(MUX2I)
    figures["fall_w3_ps"] = delay
    if passes:
        arcs_of(MUX2I, figures, VDD)
    else:
        with pytest.raises(BalanceError, match="A1 in window 3: fall"):
            arcs_of(MUX2I, figures, VDD)


def mux4_arcs(imbalances):
    """mux4_4 arcs A0 to A3 with the given rise/fall ratios, every mean 100 ps."""
    return [Arc(f"A{k}", "", "low", 200 * ratio / (1 + ratio), 200 / (1 + ratio)) for k, ratio in enumerate(imbalances)]


@pytest.mark.parametrize("ratios, pin", [((1.6, 1.2, 1.1, 1.3), "A0"), ((1.3, 1.1, 1.2, 1.6), "A3")])
def test_worst_input_first_or_last(ratios, pin):
    assert worst_arc(mux4_arcs(ratios)).pin == pin


@pytest.mark.parametrize("means, pin", [((140, 110, 120, 100), "A0"), ((100, 120, 110, 140), "A3")])
def test_slowest_input_first_or_last(means, pin):
    arcs = [Arc(f"A{k}", "", "low", mean * 1.2, mean * 0.8) for k, mean in enumerate(means)]
    assert slowest_arc(arcs).pin == pin


def test_no_arc_fails():
    with pytest.raises(BalanceError, match="no arc"):
        worst_arc([])
    with pytest.raises(BalanceError, match="no arc"):
        slowest_arc([])


def test_imbalance_either_order():
    assert imbalance_percent(151.5, 74.5) == pytest.approx(100 * 77.0 / 113.0)
    assert imbalance_percent(74.5, 151.5) == imbalance_percent(151.5, 74.5)


@pytest.mark.parametrize("arcs, edges", [
    ([Arc("A0", "", "low", 150, 90), Arc("A0", "", "high", 180, 80)], (180, 90)),
    ([Arc("A0", "", "low", 180, 80), Arc("A0", "", "high", 150, 90)], (180, 90)),
])
def test_slowest_edges_over_side_states_either_order(arcs, edges):
    assert slowest_edges(arcs + [Arc("A1", "", "low", 300, 300)], "A0") == edges


# PAIRS AND CELLS
def cell_rows(*names, neighbour=None):
    return {name: CellInfo(name, "Z", ("A",), "!A", "", neighbour or next(p.hd for p in PAIRS if p.ours == name),
                           "central") for name in names}


def test_only_listed_cells_run_and_every_hd_neighbour_once():
    listed = listed_pairs(cell_rows("adsel_sc_dh__einvp_4", "adsel_sc_dh__tmux2i_2"))
    assert [pair.name for pair in listed] == ["einvp_4", "tmux2i_2"]
    runs = cells_to_run(listed)
    assert list(runs) == ["adsel_sc_dh__einvp_4", "adsel_sc_dh__tmux2i_2", "sky130_fd_sc_hd__einvp_4",
                          "sky130_fd_sc_hd__einvn_4", "sky130_fd_sc_hd__mux2i_2", "sky130_fd_sc_hd__mux4_4"]
    assert runs["adsel_sc_dh__tmux2i_2"].point_of == "sky130_fd_sc_hd__mux2i_2"


def test_listed_cell_with_no_bench_fails():
    with pytest.raises(BalanceError, match="no bench for it"):
        listed_pairs(cell_rows("adsel_sc_dh__einvp_8", neighbour="sky130_fd_sc_hd__einvp_8"))


def test_listed_cell_with_another_neighbour_fails():
    with pytest.raises(BalanceError, match="names sky130_fd_sc_hd__mux2i_4 as its hd neighbour"):
        listed_pairs(cell_rows("adsel_sc_dh__mux2i_2", neighbour="sky130_fd_sc_hd__mux2i_4"))


def test_one_hd_cell_under_two_benches_fails():
    pairs = (Pair("mux2i_2", "mux2i_2", MUX2I), Pair("tmux2i_2", "mux2i_2", MUX4))
    with pytest.raises(BalanceError, match="different benches"):
        cells_to_run([], pairs)


def test_every_case_sets_every_select_and_passes_its_input():
    for pair in PAIRS:
        bench = pair.bench
        for case in bench.cases:
            assert sorted(port for port, _ in case.selects) == sorted(bench.selects)
            assert case.pin in bench.data
    assert [dict(case.selects)["S"] for case in MUX2I.cases] == [0, 1, 0, 1]
    for case in MUX4.cases:
        levels = dict(case.selects)
        assert case.pin == f"A{2 * levels['S1'] + levels['S0']}"
    for bench in (MUX2I, MUX4):
        assert sorted((case.pin, case.side) for case in bench.cases) == sorted(
            (pin, side) for pin in bench.data for side in (0, 1))


# DECK
def pwl(line):
    values = [float(v.rstrip("p")) for v in re.search(r"pwl\((.*)\)", line).group(1).split()]
    return list(zip(values[::2], values[1::2]))


def level_at(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


@pytest.mark.parametrize("pair", PAIRS, ids=[pair.name for pair in PAIRS])
def test_sources_hold_what_the_probes_expect(pair):
    bench, ramp = pair.bench, 204.1233
    sources = {port.lower(): pwl(source_line(bench, port, ramp, VDD))
               for port in (*bench.data, *bench.selects)}
    for points in sources.values():
        assert all(t1 > t0 for (t0, _), (t1, _) in zip(points, points[1:]))
    for index, case in enumerate(bench.cases):
        for probe in probes(bench, index):
            if probe.net in sources:
                assert level_at(sources[probe.net], probe.time_ps) == pytest.approx(probe.level * VDD)
        start, own = index * WINDOW_PS, sources[case.pin.lower()]
        side = (case.side or 0) * VDD
        assert level_at(own, start + EDGES_PS[0]) == pytest.approx(side)
        assert level_at(own, start + EDGES_PS[0] + ramp) == pytest.approx(VDD - side)
        assert level_at(own, start + EDGES_PS[1] + ramp) == pytest.approx(side)


@pytest.mark.parametrize("pair", PAIRS, ids=[pair.name for pair in PAIRS])
def test_deck_is_filled_and_prints_every_name(pair):
    text = deck_text(read_deck(), pair.bench, pair.ours, "x.spice", "m.lib", POINT)
    assert "{" not in text
    assert re.search(r"^\.param slew = 122\.4740p$", text, re.M)
    assert re.search(r"^\.param load = 15\.762100f$", text, re.M)
    assert f"xdut {' '.join(port.lower() for port in pair.bench.ports)} {pair.ours}" in text
    printed = [name for line in text.splitlines() if line.startswith("print ") for name in line.split()[1:]]
    delays, levels = log_names(pair.bench)
    assert sorted(printed) == sorted(delays + levels)
    assert f"tran 1p {len(pair.bench.cases) * WINDOW_PS:.0f}p" in text


def test_deck_measures_the_output_edge_its_input_gives():
    text = deck_text(read_deck(), MUX4, "mux4", "x.spice", "m.lib", POINT)
    # non-inverting, other inputs low: A2 rises first and X rises with it
    assert "meas tran m_rise_w2 trig v(a2) val=0.9 td=14000.0000p rise=1 targ v(x) val=0.9 td=14000.0000p rise=1" \
        in text
    text = deck_text(read_deck(), MUX2I, "mux2i", "x.spice", "m.lib", POINT)
    # inverting, other inputs high: A1 falls first and Y rises
    assert "meas tran m_rise_w3 trig v(a1) val=0.9 td=20000.0000p fall=1 targ v(y) val=0.9 td=20000.0000p rise=1" \
        in text


def test_missing_deck_or_placeholder_fails(tmp_path):
    with pytest.raises(BalanceError, match="no deck"):
        read_deck(tmp_path / "balance.sp")
    with pytest.raises(BalanceError, match="no one fills"):
        fill_deck(read_deck(), {"dut": CELL})
    with pytest.raises(BalanceError, match="has no {nodes}"):
        fill_deck("* {dut}\n", {"dut": CELL, "nodes": "a"})


@pytest.mark.parametrize("line", ["", ".param vdd = 1.8 V\n", ".param vdd = 0\n"])
def test_missing_or_garbled_vdd_fails(line):
    text = read_deck()
    assert deck_vdd(text) == 1.8
    with pytest.raises(BalanceError):
        deck_vdd(text.replace(".param vdd = 1.8\n", line))


def test_netlist_missing_or_in_another_port_order_fails(tmp_path):
    ports = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")
    with pytest.raises(BalanceError, match="no netlist"):
        check_netlist(CELL, ports, tmp_path, tmp_path)
    (tmp_path / f"{CELL}.spice").write_text(f".subckt {CELL} TE A VGND VNB VPB VPWR Z\n.ends\n")
    with pytest.raises(BalanceError, match="the deck expects"):
        check_netlist(CELL, ports, tmp_path, tmp_path)


# LIBERTY
RISE_TABLE = """                cell_rise ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0053944000, 0.0157621000, 0.2411100000");
                    values("0.0349786000, 0.0403151000, 0.0540064000", \\
                           "0.0732169000, 0.1263650000, 0.2152691000", \\
                           "0.4656067000, 1.1393243000, 1.2000000000");
                }
"""
FALL_TABLE = """                cell_fall ("del_1_3_3") {
                    index_1("0.0100000000, 0.1224740000, 1.5000000000");
                    index_2("0.0053944000, 0.0157621000, 0.2411100000");
                    values("0.0181309000, 0.0199564000, 0.0246042000", \\
                           "0.0364937000, 0.0685850000, 0.0679596000", \\
                           "0.1545967000, 0.3954289000, 0.4000000000");
                }
"""


def timing(related, rise=RISE_TABLE, fall=FALL_TABLE):
    return f"""            timing () {{
{fall}{rise}                related_pin : "{related}";
                timing_type : "combinational";
            }}
"""


def library(cell, output, timings):
    return f"""library ("test") {{
    cell ("{cell}") {{
        pin ("{output}") {{
            direction : "output";
{timings}        }}
    }}
}}
"""


LIBERTY = library(CELL, "Z", timing("A") + f"""            timing () {{
{RISE_TABLE.replace("0.1263650000", "0.9990000000")}                related_pin : "TE";
                timing_type : "three_state_enable";
            }}
""")


@pytest.mark.parametrize("bench,passes", [(119.0, True), (81.0, True), (121.0, False), (79.0, False)])
def test_liberty_limit_both_signs(bench, passes):
    assert (liberty_problems(CELL, bench, 100.0, POINT) == []) == passes
    assert (liberty_problems(CELL, 100.0, bench, POINT) == []) == passes


def test_liberty_middle_point():
    assert liberty_point(LIBERTY, CELL) == LibertyPoint(0.122474, 0.0157621, 0.126365, 0.068585)


def test_swapped_edges_fail_against_liberty():
    point = liberty_point(LIBERTY, CELL)
    assert liberty_problems(CELL, 126.4, 68.6, point) == []
    assert len(liberty_problems(CELL, 68.6, 126.4, point)) == 2


def test_data_arcs_at_different_middle_points_fail():
    cell = "sky130_fd_sc_hd__mux2i_2"
    same = library(cell, "Y", timing("A0") + timing("A1"))
    assert set(liberty_points(same, cell, MUX2I)) == {"A0", "A1"}
    moved = library(cell, "Y", timing("A0") + timing("A1", RISE_TABLE.replace("0.0157621000", "0.0157622000"),
                                                      FALL_TABLE.replace("0.0157621000", "0.0157622000")))
    with pytest.raises(BalanceError, match="A1 to Y has its middle point"):
        liberty_points(moved, cell, MUX2I)


def test_missing_data_arc_fails():
    cell = "sky130_fd_sc_hd__mux2i_2"
    with pytest.raises(BalanceError, match="0 combinational arcs from A1"):
        liberty_points(library(cell, "Y", timing("A0")), cell, MUX2I)


def test_missing_liberty_table_fails():
    with pytest.raises(BalanceError, match="cell_fall: 0 tables"):
        liberty_point(LIBERTY.replace(FALL_TABLE, ""), CELL)


def test_missing_liberty_cell_fails():
    with pytest.raises(BalanceError, match="0 cell groups"):
        liberty_point(LIBERTY, "nokit__einvp_4")


def test_garbled_liberty_fails():
    with pytest.raises(BalanceError, match="Liberty: not understood"):
        liberty_point(LIBERTY.replace("{", "", 3), CELL)


# PENDING
@pytest.fixture
def pending(tmp_path):
    def write(*rows):
        path = tmp_path / "pending"
        path.write_text("# FIGURES WORSE THAN THE KIT'S\n\nadsel:area:einvp_4   17.52 um2 against 13.76\n"
                        + "".join(row + "\n" for row in rows))
        return pending_list(path)
    return write


def judgement(name="mux4_4", ours=(120.0, 100.0), hd=(130.0, 100.0)):
    """A pair with one arc each: ours and hd as (rise, fall) in ps."""
    pair = next(p for p in PAIRS if p.name == name)
    arc, hd_arc = Arc("A0", "", "low", *ours), Arc("A0", "", "low", *hd)
    return Judgement(pair, arc, hd_arc, arc, hd_arc)


def test_margin_below_zero_needs_pending_row(pending):
    worse = [judgement(ours=(130.2, 100.0))]
    assert worse[0].margin < 0
    assert balance_problems(worse, pending()) != []
    assert balance_problems(worse, pending("adsel:balance:mux4_4    imbalance 26.2 % against 26.1 %")) == []


@pytest.mark.parametrize("ours, problems", [((130.0, 100.0), 0), ((130.1, 100.0), 1), ((100.0, 130.1), 1)])
def test_margin_of_zero_needs_no_pending_row(pending, ours, problems):
    assert len(balance_problems([judgement(ours=ours)], pending())) == problems


def test_pending_row_with_no_reason_fails(pending):
    problems = balance_problems([judgement(ours=(140.0, 100.0))], pending("adsel:balance:mux4_4"))
    assert problems == ["adsel:balance:mux4_4: on signoff/pending with no reason"]


@pytest.mark.parametrize("ours", [(130.0, 100.0), (110.0, 100.0)])
def test_stale_balance_row_fails(pending, ours):
    problems = balance_problems([judgement(ours=ours)], pending("adsel:balance:mux4_4    was worse at review"))
    assert len(problems) == 1 and "not worse than hd" in problems[0]


def test_pending_row_for_no_pair_fails(pending):
    problems = balance_problems([judgement()], pending("adsel:balance:nokit_4    no such pair",
                                                      "adsel:delay:tmux2i_2    not listed yet"))
    assert problems == ["adsel:balance:nokit_4: on signoff/pending but names no cell of this run",
                        "adsel:delay:tmux2i_2: on signoff/pending but names no cell of this run"]


@pytest.mark.parametrize("mean, past", [(124.9, False), (125.0, False), (125.1, True)])
def test_delay_at_and_past_its_limit(pending, mean, past):
    assert DELAY_LIMIT == 1.25
    item = judgement(ours=(mean * 1.1, mean * 0.9), hd=(130.0, 70.0))
    problems = balance_problems([item], pending())
    assert (problems != []) == past
    row = balance_problems([item], pending("adsel:delay:mux4_4    slower than hd"))
    assert (row == []) == past
    if past:
        assert "past 1.25, and signoff/pending has no adsel:delay:mux4_4" in problems[0]
    else:
        assert "within 1.25" in row[0]


def test_delay_judges_the_slowest_inputs_not_the_worst():
    pair = next(p for p in PAIRS if p.name == "mux4_4")
    worst, slow = Arc("A0", "", "low", 120, 80), Arc("A3", "", "high", 140, 130)
    hd_worst, hd_slow = Arc("A0", "", "low", 150, 50), Arc("A3", "", "low", 110, 105)
    item = Judgement(pair, worst, hd_worst, slow, hd_slow)
    assert item.delay_ratio == pytest.approx(135 / 107.5)
    assert item.too_slow


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(BalanceError, match="no pending list"):
        pending_list(tmp_path / "pending")


# REPORT
def test_report_is_written_under_build_not_over_the_committed_copy(tmp_path):
    assert REPORT_MD == ROOT / "build" / "reports" / "balance.md"
    assert RUN_DIR == ROOT / "build" / "balance"
    assert DECK == ROOT / "tests" / "cases" / "balance.sp"
    item = judgement()
    arcs = {item.pair.ours: [item.worst], item.pair.hd: [item.hd_worst]}
    points = {item.pair.hd: {"A0": POINT}}
    path = tmp_path / "balance.md"
    write_markdown([item], arcs, points, [PAIRS[2]], {}, [], "python -m adsel.balance", "abc1234", 12.0, path)
    text = path.read_text()
    header, _, _, _, made = text.splitlines()[:5]
    assert "make reports" in header
    assert made.startswith("Made by `make balance` at commit abc1234, in 12 s.")
    assert "| adsel_sc_dh__mux4_4 | A0 |  | low | 120.0 | 100.0 | 110.0 | 20.0 | 18.2 | +7.9 |" in text
    assert "only their hd neighbours ran: adsel_sc_dh__mux2i_2." in text
