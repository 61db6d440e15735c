import re

import pytest

from adsel import three_state
from adsel.cells import CellInfo
from adsel.cells import evaluate
from adsel.three_state import (CORNERS, DEFINITION, EDGE_START_PS, ENABLE_DEFINITIONS, ENABLE_START_PS, PHASE_PS,
                               RUNS, DisablePoint, EnablePoint, LibertyFigures, Simulated, ThreeStateCell,
                               ThreeStateError, charge_capacitances, columns, crossing, deck_text, disable_delay,
                               enable_figures, judge, liberty_figures, read_library, read_waveform,
                               three_state_cell, three_state_cells)
from adsel.template import ROOT

CASE = ROOT / "tests" / "cases" / "three_state.lib"
TT, SS = CORNERS
EINVP = ThreeStateCell("adsel_sc_dh__einvp_4", "Z", "A", "TE", 0, (1, 0))
EINVN = ThreeStateCell("adsel_sc_dh__einvn_4", "Z", "A", "TE_B", 1, (1, 0))
CELLS = (EINVP, EINVN)
# the case's (4, 4) figures of einvp_4: disable rise and fall in ps, Z's capacitance in fF
RISE_PS, FALL_PS, Z_FF = 4.1, 103.2, 6.68
# the same of each cell
CASE_FIGURES = {EINVP.name: (RISE_PS, FALL_PS, Z_FF), EINVN.name: (5.2, 116.3, 7.01)}
ENABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# the case's three_state_enable tables at (4, 4), in ps, alike in both cells
ENABLE_PS = {"cell_rise": 210.0, "cell_fall": 130.0, "rise_transition": 190.0, "fall_transition": 120.0}
ENABLE_NAMES = ["three_state_enable cell_rise (Z to 1)", "three_state_enable cell_fall (Z to 0)",
                "three_state_enable rise_transition (Z to 1)", "three_state_enable fall_transition (Z to 0)"]
# the case's disable tables of einvp_4 hold these at (4, 4), each once in the file
RISE_TEXT, FALL_TEXT, Z_TEXT = "0.0041000", "0.1032000", "capacitance : 0.00668;"
PORTS = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")


def case_text():
    return CASE.read_text()


def figures_of(text, tmp_path, corner=TT):
    path = tmp_path / "adsel_sc_dh__tt_025C_1v80.lib"
    path.write_text(text)
    return liberty_figures(read_library(path), corner, CELLS, "case")


def simulated(rise=RISE_PS, fall=FALL_PS, capacitance=Z_FF, **enable):
    charges = tuple((data, edge, capacitance) for data in (0, 1) for edge in ("up", "down"))
    return Simulated(rise, fall, (0.25, 1.2), charges, {**ENABLE_PS, **enable}, (0.0, 1.8))


def simulated_of(cell):
    return simulated(*CASE_FIGURES[cell.name])


def rows_of(text, tmp_path, ours, cell=EINVP):
    figures = figures_of(text, tmp_path)
    return judge(figures[cell.name], TT, cell, ours)


def failed(rows):
    return [row.figure for row in rows if not row.passed]


# LIBERTY
def test_case_figures_read():
    figures = liberty_figures(read_library(CASE), TT, CELLS, "case")
    point = figures[EINVP.name].point
    # the load outside the cell: the (4, 4) load index less Z's capacitance
    assert (point.slew_ns, point.rise_ns, point.fall_ns) == (0.122474, 0.0041, 0.1032)
    assert point.load_pf == pytest.approx(0.0175481 - 0.00668, abs=1e-12)
    assert figures[EINVP.name].capacitance_pf == 0.00668
    assert figures[EINVN.name].point.fall_ns == 0.1163


def test_case_values_are_unique():
    text = case_text()
    assert text.count(RISE_TEXT) == 1 and text.count(FALL_TEXT) == 1 and text.count(Z_TEXT) == 1


def test_matching_figures_pass(tmp_path):
    rows = rows_of(case_text(), tmp_path, simulated())
    assert [row.figure for row in rows] == ["three_state_disable cell_rise (0 to Z)",
                                            "three_state_disable cell_fall (1 to Z)", *ENABLE_NAMES,
                                            "Z capacitance, driver off"]
    assert failed(rows) == []


@pytest.mark.parametrize("old, new, figure", [
    (FALL_TEXT, "0.2064000", "three_state_disable cell_fall (1 to Z)"),
    (FALL_TEXT, "0.0516000", "three_state_disable cell_fall (1 to Z)"),
    (RISE_TEXT, "0.0082000", "three_state_disable cell_rise (0 to Z)"),
    (Z_TEXT, "capacitance : 0.01336;", "Z capacitance, driver off"),
    (Z_TEXT, "capacitance : 0.00334;", "Z capacitance, driver off"),
])
def test_value_twice_or_half_fails(tmp_path, old, new, figure):
    assert failed(rows_of(case_text().replace(old, new), tmp_path, simulated())) == [figure]


def timing_arc(text, cell, timing_type="three_state_disable"):
    """The span of a cell's timing group of one type in the case."""
    start = text.index(f"cell (adsel_sc_dh__{cell})")
    kind = text.index(f"timing_type : {timing_type};", start)
    opening = text.rindex("timing () {", start, kind)
    closing = text.index("\n      }\n", kind) + len("\n      }\n")
    return opening, closing


def test_rise_and_fall_swapped_fails(tmp_path):
    text = case_text()
    opening, closing = timing_arc(text, "einvp_4")
    arc = text[opening:closing].replace("cell_rise", "cell_swap").replace("cell_fall", "cell_rise") \
        .replace("cell_swap", "cell_fall")
    assert failed(rows_of(text[:opening] + arc + text[closing:], tmp_path, simulated())) == [
        "three_state_disable cell_rise (0 to Z)", "three_state_disable cell_fall (1 to Z)"]


@pytest.mark.parametrize("cell", ["einvp_4", "einvn_4"])
def test_missing_disable_arc_fails(tmp_path, cell):
    text = case_text()
    opening, closing = timing_arc(text, cell)
    with pytest.raises(ThreeStateError, match="0 three_state_disable arcs"):
        figures_of(text[:opening] + text[closing:], tmp_path)


def test_disable_arc_from_another_pin_fails(tmp_path):
    text = case_text()
    opening, closing = timing_arc(text, "einvp_4")
    arc = text[opening:closing].replace('related_pin : "TE"', 'related_pin : "A"')
    with pytest.raises(ThreeStateError, match="0 three_state_disable arcs from TE"):
        figures_of(text[:opening] + arc + text[closing:], tmp_path)


@pytest.mark.parametrize("kind", ["cell_rise", "cell_fall"])
def test_missing_disable_table_fails(tmp_path, kind):
    text = case_text()
    opening, closing = timing_arc(text, "einvp_4")
    arc = text[opening:closing]
    table = re.search(rf"\n *{kind} \(delay_7x7\) {{.*?\n *}}", arc, re.S)
    with pytest.raises(ThreeStateError, match=f"{kind}: 0 tables"):
        figures_of(text[:opening] + arc[:table.start()] + arc[table.end():] + text[closing:], tmp_path)


def test_table_not_seven_by_seven_fails(tmp_path):
    text = case_text()
    opening, closing = timing_arc(text, "einvp_4")
    arc = re.sub(r'index_1 \("[^"]*"\)', 'index_1 ("0.01, 0.1, 1")', text[opening:closing], count=1)
    with pytest.raises(ThreeStateError, match="not 7 x 7"):
        figures_of(text[:opening] + arc + text[closing:], tmp_path)


def test_missing_cell_fails(tmp_path):
    text = case_text().replace("cell (adsel_sc_dh__einvn_4)", "cell (adsel_sc_dh__einvn_8)")
    with pytest.raises(ThreeStateError, match="0 cell groups adsel_sc_dh__einvn_4"):
        figures_of(text, tmp_path)


def test_missing_capacitance_fails(tmp_path):
    text = case_text().replace(f"      {Z_TEXT}\n", "")
    with pytest.raises(ThreeStateError, match="capacitance is missing"):
        figures_of(text, tmp_path)


def test_load_index_not_above_z_capacitance_fails(tmp_path):
    # einvp_4's disable tables indexed by the load outside the cell alone: 4.0 fF at (4, 4), below Z's 6.68 fF
    text = case_text().replace("0.0175481", "0.0040000")
    with pytest.raises(ThreeStateError, match="not above Z's own 0.00668 pF"):
        figures_of(text, tmp_path)


# ENABLE TABLES
def scaled_at_middle(text, cell, kind, ratio):
    """The case with the (4, 4) value of one of a cell's three_state_enable tables times ratio."""
    return scaled_at(text, cell, kind, 3, 3, ratio)


def test_enable_value_scaled_in_its_table_only():
    text = scaled_at_middle(case_text(), "einvn_4", "rise_transition", 1.07)
    changed = [(old, new) for old, new in zip(case_text().splitlines(), text.splitlines()) if old != new]
    assert len(changed) == 1
    assert changed[0][1] == changed[0][0].replace(", 0.1900000, ", ", 0.2033000, ")
    opening, closing = timing_arc(text, "einvn_4", "three_state_enable")
    assert opening < text.index("0.2033000") < closing


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
@pytest.mark.parametrize("kind", ENABLE_KINDS)
def test_enable_value_seven_percent_off_fails(tmp_path, cell, kind):
    text = scaled_at_middle(case_text(), cell.short, kind, 1.07)
    rows = rows_of(text, tmp_path, simulated_of(cell), cell)
    assert [figure.split(" (")[0] for figure in failed(rows)] == [f"three_state_enable {kind}"]


def scaled_at(text, cell, kind, row, column, ratio):
    """The case with one value of one of a cell's three_state_enable tables times ratio, 0-based."""
    opening, closing = timing_arc(text, cell, "three_state_enable")
    arc = text[opening:closing]
    table = re.search(rf"{kind} \(delay_7x7\) {{.*?\n *}}", arc, re.S)
    values = table.group(0).index("values (")
    found = list(re.finditer(r'"([^"]*)"', table.group(0)[values:]))[row]
    fields = found.group(1).split(", ")
    fields[column] = f"{float(fields[column]) * ratio:.7f}"
    start = opening + table.start() + values + found.start(1)
    end = opening + table.start() + values + found.end(1)
    return text[:start] + ", ".join(fields) + text[end:]


@pytest.mark.xfail(strict=True, reason="listed miss: the check simulates (4, 4) of each enable table only, so a "
                                       "value wrong at another point passes")
@pytest.mark.parametrize("row, column", [(0, 0), (6, 6), (3, 0)])
def test_enable_value_twice_away_from_the_middle_fails(tmp_path, row, column):
    text = scaled_at(case_text(), "einvp_4", "cell_rise", row, column, 2.0)
    assert text != case_text()
    assert failed(rows_of(text, tmp_path, simulated())) != []


def enable_arc_text(cell="einvp_4"):
    text = case_text()
    opening, closing = timing_arc(text, cell, "three_state_enable")
    return text, opening, closing


@pytest.mark.parametrize("cell", ["einvp_4", "einvn_4"])
def test_missing_enable_arc_fails(tmp_path, cell):
    text, opening, closing = enable_arc_text(cell)
    with pytest.raises(ThreeStateError, match="0 three_state_enable arcs"):
        figures_of(text[:opening] + text[closing:], tmp_path)


def test_enable_arc_from_another_pin_fails(tmp_path):
    text, opening, closing = enable_arc_text()
    arc = text[opening:closing].replace('related_pin : "TE"', 'related_pin : "A"')
    with pytest.raises(ThreeStateError, match="0 three_state_enable arcs from TE"):
        figures_of(text[:opening] + arc + text[closing:], tmp_path)


@pytest.mark.parametrize("kind", ENABLE_KINDS)
def test_missing_enable_table_fails(tmp_path, kind):
    text, opening, closing = enable_arc_text()
    arc = text[opening:closing]
    table = re.search(rf"\n *{kind} \(delay_7x7\) {{.*?\n *}}", arc, re.S)
    with pytest.raises(ThreeStateError, match=f"three_state_enable {kind}: 0 tables"):
        figures_of(text[:opening] + arc[:table.start()] + arc[table.end():] + text[closing:], tmp_path)


def test_enable_tables_of_another_index_fail(tmp_path):
    # the fall_transition table alone indexed at 0.2 ns in place of 0.122474 ns
    text, opening, closing = enable_arc_text()
    arc = text[opening:closing]
    table = re.search(r"\n *fall_transition \(delay_7x7\) {.*?\n *}", arc, re.S)
    changed = table.group(0).replace("0.1224740", "0.2000000", 1)
    with pytest.raises(ThreeStateError, match="three_state_enable cell_rise, cell_fall, rise_transition, "
                                              "fall_transition differ in their index at"):
        figures_of(text[:opening] + arc[:table.start()] + changed + arc[table.end():] + text[closing:], tmp_path)


def test_garbled_enable_table_fails(tmp_path):
    text = case_text().replace("0.1300000", "0.13x0000", 1)
    with pytest.raises(ThreeStateError, match="three_state_enable cell_fall: index_1, index_2 or values"):
        figures_of(text, tmp_path)


@pytest.mark.parametrize("first, second", [("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"),
                                           ("cell_rise", "rise_transition")])
def test_enable_tables_swapped_fail(tmp_path, first, second):
    text, opening, closing = enable_arc_text()
    arc = text[opening:closing].replace(f"{first} (", "swap (").replace(f"{second} (", f"{first} (") \
        .replace("swap (", f"{second} (")
    rows = rows_of(text[:opening] + arc + text[closing:], tmp_path, simulated())
    assert [figure.split(" (")[0] for figure in failed(rows)] == [
        f"three_state_enable {kind}" for kind in ENABLE_KINDS if kind in (first, second)]


# DEFINITION
def test_missing_comment_fails(tmp_path):
    text = re.sub(r'^  comment : ".*";\n', "", case_text(), flags=re.M)
    with pytest.raises(ThreeStateError, match="no library comment"):
        figures_of(text, tmp_path)


@pytest.mark.parametrize("old, new", [
    ("10 kOhm", "5 kOhm"),
    ("moving 10 % of vdd", "moving 50 % of vdd"),
    ("50 % crossing", "90 % crossing"),
    ("cell_rise is 0 to Z, cell_fall is 1 to Z", "cell_rise is 1 to Z, cell_fall is 0 to Z"),
    ("to the other rail", "to half of vdd"),
    ("with the load outside the cell", "with the table's load outside"),
])
def test_changed_definition_fails(tmp_path, old, new):
    assert old in DEFINITION
    with pytest.raises(ThreeStateError, match="does not hold the three_state_disable definition"):
        figures_of(case_text().replace(old, new), tmp_path)


@pytest.mark.parametrize("old, new", [
    ("50 % crossing to the output's last 50 %", "50 % crossing to the output's first 50 %"),
    ("slews from 20 to 80 % of vdd", "slews from 10 to 90 % of vdd"),
    ("with a straight input ramp", "with a smooth input edge"),
    ("drives Z with the same data", "drives Z with the other data"),
    ("disabled by a 50 ps edge at 0.1 ns", "disabled by a 100 ps edge at 0.1 ns"),
    ("through 50 Ohm", "through 5 kOhm"),
    ("from 10 ps after that edge to 1 ps before", "from 10 ps after that edge to 50 ps before"),
    ("the enable edge at 0.6 ns", "the enable edge at 1.6 ns"),
    ("pulled to the other rail", "pulled to the same rail"),
])
def test_changed_enable_definition_fails(tmp_path, old, new):
    assert sum(old in definition for definition in ENABLE_DEFINITIONS) == 1 and case_text().count(old) == 1
    with pytest.raises(ThreeStateError, match="does not hold the three_state_enable definition"):
        figures_of(case_text().replace(old, new), tmp_path)


def test_missing_enable_definition_fails(tmp_path):
    text = case_text().replace(ENABLE_DEFINITIONS[1] + "; ", "")
    assert text != case_text()
    with pytest.raises(ThreeStateError, match="does not hold the three_state_enable definition"):
        figures_of(text, tmp_path)


def test_definition_across_lines_passes(tmp_path):
    old = "with the load outside the cell"
    assert old in case_text()
    text = case_text().replace(old, "with the load\\\n  outside   the cell")
    assert figures_of(text, tmp_path)[EINVP.name].point.fall_ns == 0.1032


# LIBERTY FILE
def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ThreeStateError, match="no Liberty"):
        read_library(tmp_path / "adsel_sc_dh__tt_025C_1v80.lib")


@pytest.mark.parametrize("cut", [0.3, 0.5, 0.9])
def test_truncated_liberty_fails(tmp_path, cut):
    text = case_text()
    with pytest.raises(ThreeStateError, match="not understood"):
        figures_of(text[:int(len(text) * cut)], tmp_path)


def test_garbled_liberty_fails(tmp_path):
    with pytest.raises(ThreeStateError, match="not understood"):
        figures_of(case_text().replace("timing () {", "timing () {{", 1), tmp_path)


def test_garbled_table_fails(tmp_path):
    with pytest.raises(ThreeStateError):
        figures_of(case_text().replace(FALL_TEXT, "0.10x3200"), tmp_path)


def test_another_corner_fails(tmp_path):
    with pytest.raises(ThreeStateError, match="not adsel_sc_dh__ss_100C_1v60"):
        figures_of(case_text(), tmp_path, SS)


@pytest.mark.parametrize("old, new, what", [
    ("nom_voltage : 1.8;", "nom_voltage : 1.6;", "nom_voltage"),
    ("nom_temperature : 25.0;", "nom_temperature : 100.0;", "nom_temperature"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("slew_lower_threshold_pct_rise : 20;", "slew_lower_threshold_pct_rise : 10;", "slew_lower_threshold_pct_rise"),
    ("slew_derate_from_library : 1.0;", "", "slew_derate_from_library"),
])
def test_library_attribute_off_fails(tmp_path, old, new, what):
    with pytest.raises(ThreeStateError, match=what):
        figures_of(case_text().replace(old, new), tmp_path)


# LIMITS
# Liberty 103.2 ps: just past 5 % of our figure on either side fails, just inside passes.
@pytest.mark.parametrize("ratio, passes", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_delay_near_five_percent(tmp_path, ratio, passes):
    rows = rows_of(case_text(), tmp_path, simulated(fall=FALL_PS / ratio))
    assert failed(rows) == ([] if passes else ["three_state_disable cell_fall (1 to Z)"])


# Liberty 4.1 ps: 5 % of it is below 2 ps, so 2 ps is the limit.
@pytest.mark.parametrize("ours, passes", [(2.09, False), (2.11, True), (6.11, False), (6.09, True)])
def test_delay_near_two_picoseconds(tmp_path, ours, passes):
    rows = rows_of(case_text(), tmp_path, simulated(rise=ours))
    assert failed(rows) == ([] if passes else ["three_state_disable cell_rise (0 to Z)"])


@pytest.mark.parametrize("ratio, passes", [(1.1001, False), (1.0999, True), (0.8999, False), (0.9001, True)])
def test_capacitance_near_ten_percent(tmp_path, ratio, passes):
    rows = rows_of(case_text(), tmp_path, simulated(capacitance=Z_FF / ratio))
    assert failed(rows) == ([] if passes else ["Z capacitance, driver off"])


# Liberty 130 ps: just past 5 % of our figure on either side fails, just inside passes.
@pytest.mark.parametrize("kind", ["cell_fall", "fall_transition"])
@pytest.mark.parametrize("ratio, passes", [(1.0501, False), (1.0499, True), (0.9499, False), (0.9501, True)])
def test_enable_figure_near_five_percent(tmp_path, kind, ratio, passes):
    text = scaled_at_middle(case_text(), "einvp_4", kind, 130.0 / ENABLE_PS[kind])
    rows = rows_of(text, tmp_path, simulated(**{kind: 130.0 / ratio}))
    assert [figure.split(" (")[0] for figure in failed(rows)] == ([] if passes else [f"three_state_enable {kind}"])


# Liberty 30 ps: 5 % of it is below 2 ps, so 2 ps is the limit.
@pytest.mark.parametrize("ours, passes", [(27.99, False), (28.01, True), (32.01, False), (31.99, True)])
def test_enable_figure_near_two_picoseconds(tmp_path, ours, passes):
    text = scaled_at_middle(case_text(), "einvp_4", "cell_rise", 30.0 / ENABLE_PS["cell_rise"])
    rows = rows_of(text, tmp_path, simulated(cell_rise=ours))
    assert failed(rows) == ([] if passes else ["three_state_enable cell_rise (Z to 1)"])


def test_capacitance_is_the_mean_of_every_edge():
    charges = ((0, "up", 8.0), (0, "down", 7.0), (1, "up", 5.0), (1, "down", 6.0))
    assert Simulated(charges=charges).capacitance_ff == pytest.approx(6.5)


def test_missing_simulated_figure_fails():
    figures = case_figures()
    with pytest.raises(ThreeStateError, match="no simulated three_state_disable cell_fall"):
        judge(figures, TT, EINVP, Simulated(rise_ps=4.1))
    with pytest.raises(ThreeStateError, match="no simulated three_state_enable cell_rise"):
        judge(figures, TT, EINVP, Simulated(4.1, 103.2))
    enable = {kind: value for kind, value in ENABLE_PS.items() if kind != "fall_transition"}
    with pytest.raises(ThreeStateError, match="no simulated three_state_enable fall_transition"):
        judge(figures, TT, EINVP, Simulated(4.1, 103.2, enable=enable))
    with pytest.raises(ThreeStateError, match="no simulated capacitance"):
        judge(figures, TT, EINVP, Simulated(4.1, 103.2, enable=ENABLE_PS))


# CELLS
def info(name, inputs, function, three_state_expression):
    return CellInfo(name, "Z", tuple(inputs.split()), function, three_state_expression, "hd", "central", 2, "cells.csv")


def test_cells_from_their_rows():
    assert three_state_cell(info(EINVP.name, "A TE", "!A", "!TE")) == EINVP
    assert three_state_cell(info(EINVN.name, "A TE_B", "!A", "TE_B")) == EINVN
    assert three_state_cell(info("adsel_sc_dh__ebufn_8", "A TE_B", "A", "TE_B")).data_for == (0, 1)


def test_cell_list_with_no_three_state_output_fails():
    with pytest.raises(ThreeStateError, match="no cell with a three_state output"):
        three_state_cells({"mux": info("mux", "A0 A1 S", "!((A0&!S)|(A1&S))", "")})


@pytest.mark.parametrize("inputs, function, expression, problem", [
    ("A B TE", "!(A&B)", "!TE", "one enable and one data input"),
    ("A TE TE2", "!A", "!(TE&TE2)", "one enable and one data input"),
    ("A TE", "!A", "TE&!TE", "never true"),
    ("A TE", "!A", "TE|!TE", "always true"),
    ("A TE", "A&!A", "!TE", "not 0 for exactly one level of A"),
    ("A TE", "A|!A", "!TE", "not 0 for exactly one level of A"),
])
def test_cell_the_bench_cannot_take_fails(inputs, function, expression, problem):
    with pytest.raises(ThreeStateError, match=problem):
        three_state_cell(info("cell", inputs, function, expression))


@pytest.mark.parametrize("expression, levels, value", [
    ("!A", {"A": 0}, 1), ("A'", {"A": 1}, 0), ("A B", {"A": 1, "B": 0}, 0), ("A*B", {"A": 1, "B": 1}, 1),
    ("A+B", {"A": 0, "B": 1}, 1), ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1), ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A^B", {"A": 1, "B": 1}, 0), ("!A^B", {"A": 1, "B": 0}, 0), ("!(A^B)", {"A": 1, "B": 0}, 0), ("1", {}, 1),
])
def test_expressions(expression, levels, value):
    assert evaluate(expression, levels) == value


@pytest.mark.parametrize("expression", ["(A", "A&", "A)", "A$B", "B"])
def test_garbled_expression_fails(expression):
    with pytest.raises(ValueError):
        evaluate(expression, {"A": 1})


# DECK
def case_figures(slew_ns=0.122474, load_pf=0.0108681):
    point = DisablePoint(slew_ns, load_pf, 0.0041, 0.1032)
    enable = EnablePoint(slew_ns, load_pf, {kind: value / 1e3 for kind, value in ENABLE_PS.items()})
    return LibertyFigures(point, 0.00668, enable)


def test_deck():
    text = deck_text(EINVP, TT, case_figures(), PORTS, "cell.spice", "models.lib")
    assert text.startswith("* three_state: adsel_sc_dh__einvp_4, tt, 25 C, 1.8 V\n")
    assert "set num_threads=1" in text and ".meas" not in text.lower() and "\nmeas" not in text
    assert ".lib \"models.lib\" tt\n" in text and ".temp 25\n" in text
    # TE falls to disable einvp_4, over slew / 0.6
    assert "vd_enable d_enable 0 pwl(0 1.8 1000.0000p 1.8 1204.1233p 0)" in text
    assert "xdisable d_data d_enable vgnd vnb vpb vpwr d_z adsel_sc_dh__einvp_4" in text
    assert "rd_pull d_z d_pull 10000" in text and "cd_load d_z 0 10.868100f" in text
    # the rise run holds Z at 0 with A high and pulls it up, the fall run the other way
    assert "vd_data d_data 0 dc 1.8\n" in text and "vd_pull d_pull 0 dc 1.8\n" in text
    assert "alter vd_data dc = 0\nalter vd_pull dc = 0\n" in text
    assert "vc_enable c_enable 0 dc 0\n" in text
    assert text.count("tran 1p ") == 2 and "wrdata rise.txt v(d_z) v(d_enable) v(e_z) v(e_enable) v(c_z)" in text
    # the enable bench: TE disables the cell by a 50 ps slew edge at 0.1 ns and enables it at 0.6 ns
    assert "ve_enable e_enable 0 pwl(0 1.8 100.0000p 1.8 183.3333p 0 600.0000p 0 804.1233p 1.8)" in text
    assert "xenable e_data e_enable vgnd vnb vpb vpwr e_z adsel_sc_dh__einvp_4" in text
    # Z is pulled through 50 Ohm from 10 ps after the history edge to 1 ps before the enable edge
    assert ".model pullswitch sw vt=0.5 vh=0 ron=50 roff=1e12" in text
    assert "ve_switch e_switch 0 pwl(0 0 192.8333p 0 193.8333p 1 598.5000p 1 599.5000p 0)" in text
    assert "se_pull e_z e_pull e_switch 0 pullswitch" in text and "ce_load e_z 0 10.868100f" in text
    # the rise run drives Z to 1 with A low and pulls it down first, the fall run the other way
    assert "ve_data e_data 0 dc 0\n" in text and "ve_pull e_pull 0 dc 0\n" in text
    assert "alter ve_data dc = 1.8\nalter ve_pull dc = 1.8\n" in text


def test_deck_of_an_active_low_enable():
    figures = case_figures(0.223607, 0.0161293)
    text = deck_text(EINVN, SS, figures, ("A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"), "cell.spice", "models.lib")
    assert "vd_enable d_enable 0 pwl(0 0 1000.0000p 0 1372.6783p 1.6)" in text
    assert "ve_enable e_enable 0 pwl(0 0 100.0000p 0 183.3333p 1.6 600.0000p 1.6 972.6783p 0)" in text
    assert "vc_enable c_enable 0 dc 1.6\n" in text and ".lib \"models.lib\" ss\n" in text


@pytest.mark.parametrize("checks, wanted, unwanted", [
    (("disable",), "vd_enable", ("ic_z", "ve_enable")), (("capacitance",), "ic_z", ("vd_enable", "ve_enable")),
    (("enable",), "ve_enable", ("ic_z", "vd_enable"))])
def test_deck_of_one_check(checks, wanted, unwanted):
    text = deck_text(EINVP, TT, case_figures(), PORTS, "cell.spice", "models.lib", checks)
    assert wanted in text and not any(name in text for name in unwanted)
    assert f"wrdata rise.txt {' '.join(columns(checks))}" in text


# WAVEFORMS
NAMES = ["v(d_z)", "v(d_enable)"]


def write_rows(path, rows, header="time v(d_z) v(d_enable)"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_waveform_read(tmp_path):
    path = write_rows(tmp_path / "rise.txt", [(0, 0.1, 1.8), (1e-12, 0.2, 1.7)])
    wave = read_waveform(path, NAMES, 2)
    assert wave.times == [0, 1e-12] and wave.values["v(d_enable)"] == [1.8, 1.7]


@pytest.mark.parametrize("text, problem", [
    ("time v(d_z)\n0 0\n1e-12 0\n", "columns"),
    ("time v(d_z) v(d_enable)\n0 0 1.8\n1e-12 0.1x 1.8\n", "not a row of numbers"),
    ("time v(d_z) v(d_enable)\n0 0 1.8\n1e-12 0.1\n", "not 3 finite numbers"),
    ("time v(d_z) v(d_enable)\n0 0 1.8\n1e-12 nan 1.8\n", "not 3 finite numbers"),
    ("time v(d_z) v(d_enable)\n2e-12 0 1.8\n1e-12 0 1.8\n", "time goes back"),
    ("time v(d_z) v(d_enable)\n0 0 1.8\n", "fewer than two rows"),
    ("", "columns none"),
])
def test_garbled_waveform_fails(tmp_path, text, problem):
    path = tmp_path / "rise.txt"
    path.write_text(text)
    with pytest.raises(ThreeStateError, match=problem):
        read_waveform(path, NAMES)


def test_waveform_shorter_than_its_log_fails(tmp_path):
    path = write_rows(tmp_path / "rise.txt", [(0, 0.1, 1.8), (1e-12, 0.2, 1.7)])
    with pytest.raises(ThreeStateError, match="2 rows where ngspice wrote 3"):
        read_waveform(path, NAMES, 3.0)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(ThreeStateError, match="no waveform"):
        read_waveform(tmp_path / "rise.txt", NAMES)


def test_crossing_interpolates():
    times, values = [0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]
    assert crossing(times, values, 0.25, True, 0.0, "v") == pytest.approx(0.25)
    assert crossing(times, values, 0.25, False, 0.0, "v") == pytest.approx(1.75)
    assert crossing(times, values, 0.25, True, 1.5, "v") == pytest.approx(2.25)


def test_missing_crossing_fails():
    with pytest.raises(ThreeStateError, match="Z never rises through 1.5000 V"):
        crossing([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 1.5, True, 0.0, "Z")


def ramp(start, end, low, high, times):
    return [low if t <= start else high if t >= end else low + (high - low) * (t - start) / (end - start) for t in times]


def disable_wave(held, moved_ps, rising_z, rising_enable, vdd=1.8):
    """Z held at a level until the edge, then moving 0.2 V a picosecond from the edge plus moved_ps less 1 ps."""
    times = [k * 1e-12 for k in range(3000)]
    start, end = EDGE_START_PS * 1e-12, (EDGE_START_PS + 200) * 1e-12
    enable = ramp(start, end, 0.0, vdd, times) if rising_enable else ramp(start, end, vdd, 0.0, times)
    sign = 1 if rising_z else -1
    turn = start + moved_ps * 1e-12
    z = [held if t <= turn else held + sign * min(0.2e12 * (t - turn), vdd) for t in times]
    return three_state.Waveform(times, {"v(d_z)": z, "v(d_enable)": enable})


@pytest.mark.parametrize("cell, run, moved_ps, delay_ps", [
    (EINVP, RUNS[0], 150.0, 150.0 + 0.9 - 100.0),
    (EINVP, RUNS[1], 20.0, 20.0 + 0.9 - 100.0),
    (EINVN, RUNS[0], 300.0, 300.0 + 0.9 - 100.0),
])
def test_disable_delay(cell, run, moved_ps, delay_ps):
    held = 0.3 if run.held == 0 else 1.2
    wave = disable_wave(held, moved_ps, run.held == 0, cell.disabled == 1)
    delay, level = disable_delay(wave, run, cell, 1.8, "case")
    assert delay == pytest.approx(delay_ps, abs=1e-6) and level == held


def test_z_held_on_the_wrong_side_fails():
    wave = disable_wave(1.2, 150.0, True, False)
    with pytest.raises(ThreeStateError, match="where the enabled cell should hold it low"):
        disable_delay(wave, RUNS[0], EINVP, 1.8, "case")


def test_z_that_never_moves_fails():
    wave = disable_wave(0.3, 5000.0, True, False)
    with pytest.raises(ThreeStateError, match="Z never rises through 0.4800 V"):
        disable_delay(wave, RUNS[0], EINVP, 1.8, "case")


def test_last_crossing_interpolates():
    times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 0.0, 1.0, 1.0]
    assert crossing(times, values, 0.25, True, 0.0, "v", last=True) == pytest.approx(2.25)
    assert crossing(times, values, 0.25, False, 0.0, "v", last=True) == pytest.approx(1.75)
    with pytest.raises(ThreeStateError, match="v never falls through 0.2500 V after 2.0 ps"):
        crossing([t * 1e-12 for t in times], values, 0.25, False, 2e-12, "v", last=True)


def enable_wave(cell, rising, delay_ps=150.0, edge_ps=100.0, glitch=False, vdd=1.8, pulled=None, end=None):
    """Z pulled to one rail, then a straight edge to the other of edge_ps from 0 to 100 %, whose middle
    lies delay_ps after the enable's 50 % crossing; the enable ramp takes 200 ps from 0.6 ns. A glitch
    crosses every threshold once before the edge."""
    times = [k * 1e-12 for k in range(3000)]
    start = ENABLE_START_PS * 1e-12
    enable_rising = cell.disabled == 0
    enable = ramp(start, start + 200e-12, 0.0, vdd, times) if enable_rising else \
        ramp(start, start + 200e-12, vdd, 0.0, times)
    middle = start + 100e-12 + delay_ps * 1e-12
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    z = ramp(middle - edge_ps * 0.5e-12, middle + edge_ps * 0.5e-12, low, high, times)
    if glitch:
        z = [high if start + 20e-12 <= t <= start + 30e-12 else value for t, value in zip(times, z)]
    if pulled is not None:
        z = [pulled if t <= start else value for t, value in zip(times, z)]
    if end is not None:
        z[-1] = end
    return three_state.Waveform(times, {"v(e_z)": z, "v(e_enable)": enable})


@pytest.mark.parametrize("cell", CELLS, ids=lambda cell: cell.short)
@pytest.mark.parametrize("run", RUNS, ids=lambda run: run.name)
@pytest.mark.parametrize("glitch", [False, True])
def test_enable_figures(cell, run, glitch):
    rising = run.enable_to == 1
    found, pulled = enable_figures(enable_wave(cell, rising, glitch=glitch), run, cell, 1.8, "case")
    kinds = ("cell_rise", "rise_transition") if rising else ("cell_fall", "fall_transition")
    # the slew, 20 to 80 %, is 0.6 of the 100 ps edge
    assert found == {kinds[0]: pytest.approx(150.0, abs=1e-6), kinds[1]: pytest.approx(60.0, abs=1e-6)}
    assert pulled == (0.0 if rising else 1.8)


def test_enable_figures_of_a_slower_edge():
    found, _ = enable_figures(enable_wave(EINVP, False, 400.0, 500.0), RUNS[1], EINVP, 1.8, "case")
    assert found == {"cell_fall": pytest.approx(400.0, abs=1e-6), "fall_transition": pytest.approx(300.0, abs=1e-6)}


def test_z_pulled_to_the_wrong_rail_fails():
    wave = enable_wave(EINVP, True, pulled=1.0)
    with pytest.raises(ThreeStateError, match="Z is 1.000 V before the enable edge, where the pull should hold it low"):
        enable_figures(wave, RUNS[0], EINVP, 1.8, "case")


@pytest.mark.parametrize("run, end", [(RUNS[0], 1.76), (RUNS[1], 0.04)])
def test_z_that_does_not_settle_fails(run, end):
    wave = enable_wave(EINVN, run.enable_to == 1, end=end)
    with pytest.raises(ThreeStateError, match="not within 2 % of vdd"):
        enable_figures(wave, run, EINVN, 1.8, "case")


@pytest.mark.parametrize("run, end", [(RUNS[0], 1.765), (RUNS[1], 0.035)])
def test_z_just_within_its_rail_passes(run, end):
    wave = enable_wave(EINVN, run.enable_to == 1, end=end)
    assert enable_figures(wave, run, EINVN, 1.8, "case")[0]


def test_enable_that_never_enables_fails():
    wave = enable_wave(EINVP, True)
    wave = three_state.Waveform(wave.times, {**wave.values, "v(e_enable)": [0.0] * len(wave.times)})
    with pytest.raises(ThreeStateError, match="TE never rises through 0.9000 V"):
        enable_figures(wave, RUNS[0], EINVP, 1.8, "case")


def charge_wave(farads, low=-0.6, high=2.4, vdd=1.8, current=20e-6, step_ps=1.0):
    """Z of a constant capacitance under the bench's current, clamped outside low and high."""
    times, z, level = [], [], 0.9
    for k in range(int(3 * PHASE_PS / step_ps) + 1):
        t = k * step_ps * 1e-12
        sign = -1 if t < PHASE_PS * 1e-12 or t >= 2 * PHASE_PS * 1e-12 else 1
        times.append(t)
        z.append(level)
        level = min(max(level + sign * current * step_ps * 1e-12 / farads, low), high)
    return three_state.Waveform(times, {"v(c_z)": z})


@pytest.mark.parametrize("farads", [5e-15, 20e-15])
def test_charge_capacitance(farads):
    found = charge_capacitances(charge_wave(farads), 1.8, "case")
    assert [name for name, _ in found] == ["up", "down"]
    assert all(value == pytest.approx(farads * 1e15, rel=2e-3) for _, value in found)


def test_charge_that_never_reaches_vdd_fails():
    with pytest.raises(ThreeStateError, match="Z never rises through 1.8000 V"):
        charge_capacitances(charge_wave(60e-15), 1.8, "case")


def test_charge_crossing_during_the_current_edge_fails():
    # Z clamped just below 0 V crosses it within the current's edge
    with pytest.raises(ThreeStateError, match="not within the full current"):
        charge_capacitances(charge_wave(5e-15, low=-0.01), 1.8, "case")
