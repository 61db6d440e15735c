import re
import shutil
import subprocess

import pytest

from adsel.cells import load_cells
from adsel.template import ROOT
from adsel.verilog import Liberty, VerilogError, main, model

CASE = ROOT / "tests" / "cases" / "specify_tt.lib"
EINVP = "adsel_sc_dh__einvp_4"
EINVN = "adsel_sc_dh__einvn_4"
MUX2I = "adsel_sc_dh__mux2i_2"

# ENTRIES OF THE TEST LIBERTY
# Entry (row, column) of each table is its base + 0.01 (row - 1) + 0.001 (column - 1), so a
# neighbouring entry or a swapped table shows. These are entry (4, 4) of each table.
A_RISE, A_FALL = 0.133, 0.233                    # einvp_4 A combinational
ENABLE_RISE, ENABLE_FALL = 0.533, 0.633          # einvp_4 TE three_state_enable
DISABLE_FROM_0, DISABLE_FROM_1 = 0.933, 1.033    # einvp_4 TE three_state_disable cell_rise, cell_fall
A0_RISE, A0_FALL = 1.533, 1.633                  # mux2i_2 A0 combinational
A1_RISE, A1_FALL = 1.933, 2.033
S_RISE, S_FALL = 2.333, 2.433
EINVP_POINT = "entry (4, 4) at slew 0.122 ns, load 0.0089 pF"
MUX2I_POINT = "entry (4, 4) at slew 0.122 ns, load 0.0057 pF"


def write_models(tmp_path, text=None, cells=(EINVP, MUX2I)):
    """(exit status, {cell: model text} of the models written) for the test Liberty or text in its place."""
    liberty = CASE
    if text is not None:
        tmp_path.mkdir(parents=True, exist_ok=True)
        liberty = tmp_path / "changed.lib"
        liberty.write_text(text)
    out = tmp_path / "verilog"
    status = main([*cells, "--liberty", str(liberty), "--out", str(out)])
    return status, {path.stem: path.read_text() for path in out.glob("*.v")}


def arc_span(text, cell, pin, kind):
    """Where the timing group of one arc lies in the Liberty text."""
    start = text.index(f"cell ({cell})")
    match = re.compile(rf'      timing \(\) {{\n        related_pin : "{pin}";\n        timing_sense : \w+;\n'
                       rf"        timing_type : {kind};\n.*?\n      }}\n", re.S).search(text, start)
    return match.span()


def with_arc(text, cell, pin, kind, change):
    begin, end = arc_span(text, cell, pin, kind)
    return text[:begin] + change(text[begin:end]) + text[end:]


def swapped(group):
    return group.replace("cell_rise (", "swap (").replace("cell_fall (", "cell_rise (").replace("swap (", "cell_fall (")


def path_delays(text, pin):
    line = re.search(rf"^    \({pin} => \w+\) = \(([^)]*)\);$", text, re.M).group(1)
    return [float(value) for value in line.split(", ")]


# DELAYS
def test_each_kind_of_path_takes_the_middle_entry(tmp_path):
    status, models = write_models(tmp_path)
    assert status == 0
    einvp, mux2i = models[EINVP], models[MUX2I]
    assert path_delays(einvp, "A") == [A_RISE, A_FALL]
    assert path_delays(einvp, "TE") == [ENABLE_RISE, ENABLE_FALL, DISABLE_FROM_0, ENABLE_RISE, DISABLE_FROM_1,
                                        ENABLE_FALL]
    assert [path_delays(mux2i, pin) for pin in ("A0", "A1", "S")] == [[A0_RISE, A0_FALL], [A1_RISE, A1_FALL],
                                                                      [S_RISE, S_FALL]]
    assert f"    // A => Z: combinational cell_rise and cell_fall, {EINVP_POINT}\n    (A => Z) =" in einvp
    assert f"    // S => Y: combinational cell_rise and cell_fall, {MUX2I_POINT}\n    (S => Y) =" in mux2i
    assert ("    // TE => Z: tz1 tz0 three_state_enable cell_rise cell_fall, t0z t1z three_state_disable cell_rise "
            "cell_fall, t01 t10 three_state_enable cell_rise cell_fall (TE can't cause 0 to 1 or 1 to 0), "
            f"{EINVP_POINT}\n    (TE => Z) =") in einvp


def test_three_state_delays_sit_in_verilogs_order(tmp_path):
    _, models = write_models(tmp_path, cells=(EINVP,))
    delays = dict(zip(("t01", "t10", "t0z", "tz1", "t1z", "tz0"), path_delays(models[EINVP], "TE")))
    assert delays == {"t01": ENABLE_RISE, "t10": ENABLE_FALL, "t0z": DISABLE_FROM_0, "tz1": ENABLE_RISE,
                      "t1z": DISABLE_FROM_1, "tz0": ENABLE_FALL}


@pytest.mark.parametrize("cell, pin, kind, delays", [
    (EINVP, "A", "combinational", [A_FALL, A_RISE]),
    (MUX2I, "S", "combinational", [S_FALL, S_RISE]),
    (EINVP, "TE", "three_state_enable", [ENABLE_FALL, ENABLE_RISE, DISABLE_FROM_0, ENABLE_FALL, DISABLE_FROM_1,
                                         ENABLE_RISE]),
    (EINVP, "TE", "three_state_disable", [ENABLE_RISE, ENABLE_FALL, DISABLE_FROM_1, ENABLE_RISE, DISABLE_FROM_0,
                                          ENABLE_FALL])])
def test_rise_and_fall_swapped_in_the_liberty_change_the_model(tmp_path, cell, pin, kind, delays):
    _, before = write_models(tmp_path / "before", cells=(cell,))
    text = with_arc(CASE.read_text(), cell, pin, kind, swapped)
    status, after = write_models(tmp_path / "after", text, cells=(cell,))
    assert status == 0 and after[cell] != before[cell]
    assert path_delays(after[cell], pin) == delays


def test_tables_with_their_own_entry_points_are_each_named(tmp_path):
    def moved(group):
        begin = group.index("cell_fall (")
        return group[:begin] + group[begin:].replace("0.0089,", "0.0090,", 1)
    _, models = write_models(tmp_path, with_arc(CASE.read_text(), EINVP, "A", "combinational", moved), (EINVP,))
    assert ("// A => Z: combinational cell_rise and cell_fall, entry (4, 4) at slew 0.122 ns, load 0.0089 pF "
            "in combinational cell_rise, slew 0.122 ns, load 0.009 pF in combinational cell_fall") in models[EINVP]


def test_model_keeps_the_function_and_the_high_impedance_assign(tmp_path):
    liberty = Liberty(CASE)
    assert "  assign Z = (!TE) ? 1'bz : (!A);\n  specify\n" in model(load_cells()[EINVP], liberty)
    assert "  assign Y = !((A0&!S)|(A1&S));\n  specify\n" in model(load_cells()[MUX2I], liberty)
    # einvn_4 from einvp_4's tables with TE named TE_B
    renamed = re.sub(r"\bTE\b", "TE_B", CASE.read_text().replace(EINVP, EINVN))
    status, models = write_models(tmp_path, renamed, cells=(EINVN,))
    assert status == 0
    assert "  assign Z = (TE_B) ? 1'bz : (!A);\n" in models[EINVN]
    assert "    (TE_B => Z) = (" in models[EINVN]


# REFUSED LIBERTY
def table_text(index_1, index_2, rows, columns, template="delay_7x7"):
    values = ", \\\n".join('"' + ", ".join(f"{0.1 + 0.01 * i + 0.001 * j:.4f}" for j in range(columns)) + '"'
                           for i in range(rows))
    axis = ", ".join(f"{0.01 * (k + 1):.4f}" for k in range(index_1))
    load = ", ".join(f"{0.001 * (k + 1):.4f}" for k in range(index_2))
    return f'({template}) {{\n index_1 ("{axis}");\n index_2 ("{load}");\n values ( \\\n{values});\n }}'


def with_table(name, *size):
    """An arc with its cell_rise or cell_fall table replaced by one of the given size."""
    def change(group):
        begin = group.index(f"{name} (") + len(name) + 1
        end = group.index("        }\n", begin) + len("        }")
        return group[:begin] + table_text(*size) + group[end:]
    return change


def without_table(name):
    def change(group):
        begin = group.index(f"        {name} (")
        return group[:begin] + group[group.index("        }\n", begin) + len("        }\n"):]
    return change


def with_index(axis, old, new):
    """An arc whose cell_rise table has one field of an index replaced."""
    def change(group):
        begin = group.index(f"{axis} (", group.index("cell_rise ("))
        return group[:begin] + group[begin:].replace(old, new, 1)
    return change


def with_middle(value):
    def change(group):
        begin = group.index("cell_fall (")
        return group[:begin] + group[begin:].replace("0.2330", value, 1)
    return change


ARC_CHANGES = {
    "missing disable arc": ((EINVP, "TE", "three_state_disable", lambda group: ""),
                            "no three_state_disable arc from TE to Z"),
    "missing enable arc": ((EINVP, "TE", "three_state_enable", lambda group: ""),
                           "no three_state_enable arc from TE to Z"),
    "missing data arc": ((MUX2I, "A1", "combinational", lambda group: ""), "no combinational arc from A1 to Y"),
    "missing cell_fall": ((EINVP, "A", "combinational", without_table("cell_fall")),
                          "combinational arc from A to Z: no cell_fall table"),
    "two data arcs": ((MUX2I, "A1", "combinational", lambda group: group + group),
                      "2 combinational arcs from A1 to Y"),
    "5 x 7": ((EINVP, "A", "combinational", with_table("cell_rise", 5, 7, 5, 7)),
              "cell_rise: index 5 x 7, values 5 x 7, not 7 x 7"),
    "7 x 8": ((MUX2I, "S", "combinational", with_table("cell_fall", 7, 8, 7, 8)),
              "cell_fall: index 7 x 8, values 7 x 8, not 7 x 7"),
    "8 x 7": ((EINVP, "TE", "three_state_disable", with_table("cell_rise", 8, 7, 8, 7)),
              "cell_rise: index 8 x 7, values 8 x 7, not 7 x 7"),
    "values 7 x 6": ((EINVP, "TE", "three_state_enable", with_table("cell_fall", 7, 7, 7, 6)),
                     "cell_fall: index 7 x 7, values 7 x 6, not 7 x 7"),
    "garbled values": ((EINVP, "A", "combinational", with_middle("0.2x30")),
                       "cell_fall: index_1, index_2 or values missing or not understood"),
    "index with an empty field": ((EINVP, "A", "combinational", with_index("index_1", "0.1220,", ",")),
                                  "cell_rise: index_1 0.01, 0.023, 0.053, -1, 0.282, 0.65, 1.5 does not rise"),
    "index not rising": ((MUX2I, "A0", "combinational", with_index("index_2", "0.0025,", "0.0011,")),
                         "cell_rise: index_2 0.0005, 0.0011, 0.0011, 0.0057, .* does not rise"),
    "index below 0": ((EINVP, "TE", "three_state_disable", with_index("index_2", '"0.0005,', '"-0.0001,')),
                      "cell_rise: index_2 -0.0001, 0.0013, .* does not rise from 0 or more"),
    "unknown template": ((EINVP, "A", "combinational", lambda group: group.replace("cell_rise (delay_7x7)",
                                                                                   "cell_rise (delay_9x9)")),
                         "cell_rise: no lu_table_template 'delay_9x9'"),
}


@pytest.mark.parametrize("change", ARC_CHANGES, ids=list(ARC_CHANGES))
def test_liberty_missing_an_arc_or_table_writes_no_model(tmp_path, change):
    (cell, pin, kind, edit), message = ARC_CHANGES[change]
    stale = tmp_path / "verilog" / f"{cell}.v"
    stale.parent.mkdir()
    stale.write_text("an earlier model\n")
    status, models = write_models(tmp_path, with_arc(CASE.read_text(), cell, pin, kind, edit), cells=(cell,))
    assert status == 1 and cell not in models
    with pytest.raises(VerilogError, match=f"^{re.escape(str(tmp_path / 'changed.lib'))}: {cell}: .*{message}"):
        model(load_cells()[cell], Liberty(tmp_path / "changed.lib"))


def split_select(group):
    """The S arc as two, as the characteriser writes a select: the negative_unate one 0.1 ns slower in
    cell_rise and 0.1 ns faster in cell_fall."""
    positive = group.replace("timing_sense : non_unate", "timing_sense : positive_unate")
    negative = group.replace("timing_sense : non_unate", "timing_sense : negative_unate")
    negative = negative.replace("2.4330", "2.3330", 1).replace("2.3330", "2.4330", 1)
    return positive + negative


def test_a_select_with_two_senses_takes_the_slower_of_each_edge(tmp_path):
    changed = with_arc(CASE.read_text(), MUX2I, "S", "combinational", split_select)
    assert changed.count('related_pin : "S";\n        timing_sense : negative_unate') == 1
    status, models = write_models(tmp_path, changed, cells=(MUX2I,))
    assert status == 0
    assert path_delays(models[MUX2I], "S") == [2.433, S_FALL]
    assert "(the slower of its positive_unate and negative_unate arcs)" in models[MUX2I]


def test_two_arcs_of_one_sense_fail(tmp_path):
    changed = with_arc(CASE.read_text(), MUX2I, "S", "combinational",
                       lambda group: split_select(group).replace("negative_unate", "positive_unate"))
    status, models = write_models(tmp_path, changed, cells=(MUX2I,))
    assert status == 1 and MUX2I not in models


def test_negative_delay_is_written_as_zero_and_said(tmp_path):
    status, models = write_models(tmp_path, with_arc(CASE.read_text(), EINVP, "A", "combinational",
                                                     with_middle("-0.0010")), cells=(EINVP,))
    assert status == 0 and path_delays(models[EINVP], "A") == [A_RISE, 0.0]
    assert "combinational cell_fall is -0.001 ns, written as 0" in models[EINVP]


def test_zero_delay_is_taken(tmp_path):
    status, models = write_models(tmp_path, with_arc(CASE.read_text(), EINVP, "A", "combinational",
                                                     with_middle("0.0000")), cells=(EINVP,))
    assert status == 0 and path_delays(models[EINVP], "A") == [A_RISE, 0.0]


def test_index_from_0_is_taken(tmp_path):
    text = with_arc(CASE.read_text(), EINVP, "TE", "three_state_disable", with_index("index_2", '"0.0005,', '"0.0000,'))
    status, models = write_models(tmp_path, text, cells=(EINVP,))
    assert status == 0 and path_delays(models[EINVP], "TE")[2] == DISABLE_FROM_0


def test_table_of_another_size_fails_on_every_kind_of_arc(tmp_path):
    # 5 x 7 in each arc kind of each cell, one at a time
    text = CASE.read_text()
    for cell, pin, kind in ((EINVP, "A", "combinational"), (EINVP, "TE", "three_state_enable"),
                            (EINVP, "TE", "three_state_disable"), (MUX2I, "A0", "combinational")):
        changed = with_arc(text, cell, pin, kind, with_table("cell_fall", 5, 7, 5, 7))
        (tmp_path / "changed.lib").write_text(changed)
        with pytest.raises(VerilogError, match="index 5 x 7, values 5 x 7, not 7 x 7"):
            model(load_cells()[cell], Liberty(tmp_path / "changed.lib"))


LIBRARY_CHANGES = {
    "missing cell": (lambda text: text, (EINVN,), f": {EINVN}: no such cell"),
    "missing pin": (lambda text: re.sub(r"    pin \(S\) {\n.*?\n    }\n", "", text, flags=re.S), (MUX2I,),
                    f": {MUX2I}: no pin S"),
    "missing output pin": (lambda text: text.replace("pin (Y)", "pin (Q)"), (MUX2I,), f": {MUX2I}: no pin Y"),
    "time unit": (lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'), (EINVP,),
                  "time_unit '1ps', not 1ns"),
    "load unit": (lambda text: text.replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"),
                  (EINVP,), "capacitive_load_unit .*, not"),
    "template variables": (lambda text: text.replace("variable_1 : input_net_transition",
                                                     "variable_1 : total_output_net_capacitance", 1), (EINVP,),
                           "varies total_output_net_capacitance and total_output_net_capacitance"),
    "garbled": (lambda text: text[:len(text) // 2], (EINVP,), "not understood"),
    "empty": (lambda text: "", (MUX2I,), "not understood"),
    "cell alone": (lambda text: text[text.index(f"  cell ({EINVP})"):text.index(f"  cell ({MUX2I})")], (EINVP,),
                   "not understood: a cell group, not a library"),
}


@pytest.mark.parametrize("change", LIBRARY_CHANGES, ids=list(LIBRARY_CHANGES))
def test_garbled_or_incomplete_liberty_writes_no_model(tmp_path, change, capsys):
    edit, cells, message = LIBRARY_CHANGES[change]
    status, models = write_models(tmp_path, edit(CASE.read_text()), cells=cells)
    error = capsys.readouterr().err
    assert status == 1 and models == {}
    assert re.search(message, error) and str(tmp_path / "changed.lib") in error
    assert all(cell in error for cell in cells)


def test_missing_liberty_names_the_file_and_the_cell_and_removes_an_earlier_model(tmp_path, capsys):
    out = tmp_path / "verilog"
    out.mkdir()
    (out / f"{EINVP}.v").write_text("an earlier model\n")
    missing = tmp_path / "lib" / "adsel_sc_dh__tt_025C_1v80.lib"
    assert main([EINVP, MUX2I, "--liberty", str(missing), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert f"{missing}: no such Liberty: no model of {EINVP}" in error
    assert f"{missing}: no such Liberty: no model of {MUX2I}" in error
    assert list(out.iterdir()) == []


def test_one_cell_missing_from_the_liberty_leaves_the_others_written(tmp_path, capsys):
    status, models = write_models(tmp_path, cells=(EINVP, EINVN, MUX2I))
    assert status == 1 and sorted(models) == [EINVP, MUX2I]
    assert f"{CASE.relative_to(ROOT)}: {EINVN}: no such cell" in capsys.readouterr().err.replace(str(ROOT) + "/", "")


# SIMULATION
def simulate(tmp_path, models, bench):
    """(time in ns, value) of each change of the output the bench prints, from Icarus Verilog."""
    if not (shutil.which("iverilog") and shutil.which("vvp")):
        pytest.fail("iverilog or vvp is not on PATH", pytrace=False)
    sources = []
    for cell, text in models.items():
        sources.append(tmp_path / f"{cell}.v")
        sources[-1].write_text(text)
    (tmp_path / "bench.v").write_text("`timescale 1ns / 1ps\n" + bench)
    compiled = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"),
                               str(tmp_path / "bench.v"), *map(str, sources)], capture_output=True, text=True,
                              timeout=60)
    assert compiled.returncode == 0 and compiled.stderr == "", compiled.stderr
    run = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    changes = [line.split() for line in run.stdout.splitlines()]
    assert changes and all(re.fullmatch(r"\d+\.\d{3}", time) and value in "01xz" for time, value in changes), run.stdout
    return [(float(time), value) for time, value in changes]


def test_three_state_model_goes_high_impedance_after_the_table_delay(tmp_path):
    _, models = write_models(tmp_path, cells=(EINVP,))
    bench = (f"module bench; reg A = 0, TE = 1; wire Z; {EINVP} dut (.Z(Z), .A(A), .TE(TE));\n"
             "initial begin #10 TE = 0; #10 TE = 1; #10 A = 1; #10 TE = 0; #10 TE = 1; #10 A = 0; end "
             'always @(Z) if ($realtime >= 10) $display("%0.3f %b", $realtime, Z); endmodule\n')
    assert simulate(tmp_path, models, bench) == [
        (pytest.approx(10 + DISABLE_FROM_1, abs=5e-4), "z"), (pytest.approx(20 + ENABLE_RISE, abs=5e-4), "1"),
        (pytest.approx(30 + A_FALL, abs=5e-4), "0"), (pytest.approx(40 + DISABLE_FROM_0, abs=5e-4), "z"),
        (pytest.approx(50 + ENABLE_FALL, abs=5e-4), "0"), (pytest.approx(60 + A_RISE, abs=5e-4), "1")]


def test_combinational_model_takes_the_table_delay(tmp_path):
    _, models = write_models(tmp_path, cells=(MUX2I,))
    bench = (f"module bench; reg A0 = 0, A1 = 1, S = 0; wire Y; {MUX2I} dut (.Y(Y), .A0(A0), .A1(A1), .S(S));\n"
             "initial begin #10 S = 1; #10 S = 0; #10 A0 = 1; #10 A0 = 0; #10 S = 1; #10 A1 = 0; end "
             'always @(Y) if ($realtime >= 10) $display("%0.3f %b", $realtime, Y); endmodule\n')
    assert simulate(tmp_path, models, bench) == [
        (pytest.approx(10 + S_FALL, abs=5e-4), "0"), (pytest.approx(20 + S_RISE, abs=5e-4), "1"),
        (pytest.approx(30 + A0_FALL, abs=5e-4), "0"), (pytest.approx(40 + A0_RISE, abs=5e-4), "1"),
        (pytest.approx(50 + S_FALL, abs=5e-4), "0"), (pytest.approx(60 + A1_RISE, abs=5e-4), "1")]
