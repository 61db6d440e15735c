from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from adsel import liberty_file
from adsel.cells import load_cells
from adsel.characterise import ArcResult, Index, Job, StaticResult, Table, arcs_of
from adsel.corners import Corner

TT = Corner("tt_025C_1v80", "tt", 1.8, 25.0)
SLEWS = tuple(s * 1e-9 for s in (0.01, 0.023, 0.053, 0.122, 0.282, 0.651, 1.5))
LOADS = tuple(c * 1e-12 for c in (0.0005, 0.0014, 0.0039, 0.0109, 0.0303, 0.0846, 0.2362))


def grid(value):
    return [[value + 1e-12 * i + 1e-13 * j for j in range(7)] for i in range(7)]


def jobs_of(info, energy=lambda arc, edge: 10e-15):
    index = Index(SLEWS, LOADS, info.hd_neighbour, 0.0)
    states = {(0,) * len(info.inputs): 1e-11, (1,) * len(info.inputs): 3e-11}
    static = StaticResult(states, {pin: (2e-15, 2.1e-15, 1.9e-15) for pin in info.inputs},
                          6e-15 if info.three_state else None, 10, 1.0)
    jobs = [Job(info, TT, None, index, result=static)]
    for arc in arcs_of(info):
        tables = {edge: Table(grid(100e-12 + edge * 10e-12), grid(50e-12), [[energy(arc, edge)] * 7] * 7)
                  for edge in (1, 0)}
        jobs.append(Job(info, TT, arc, index, result=ArcResult(arc, index, tables, {}, 98, 1.0)))
    return jobs


def write_lef(folder, name):
    (folder / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE 2.76 BY 5.44 ;\nEND {name}\n")


def written(tmp_path, name, **kind):
    cells = load_cells()
    info = cells[name]
    write_lef(tmp_path, name)
    text = liberty_file.liberty_text(TT, {name: info}, jobs_of(info, **kind), "definitions", lef_dir=tmp_path)
    library = parse_liberty(text)
    return library, library.get_groups("cell")[0]


def output_of(cell, name):
    return [pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name][0]


def test_written_liberty_reads_back(tmp_path):
    library, cell = written(tmp_path, "adsel_sc_dh__einvp_4")
    assert str(library.args[0]) == "adsel_sc_dh__tt_025C_1v80"
    assert float(cell["area"]) == pytest.approx(2.76 * 5.44)
    z = output_of(cell, "Z")
    assert str(z["three_state"]).strip('"') == "!TE"
    assert float(z["capacitance"]) == pytest.approx(0.006)
    kinds = sorted(str(timing["timing_type"]) for timing in z.get_groups("timing"))
    assert kinds == ["combinational", "three_state_disable", "three_state_enable"]
    # leakage per state in nW
    assert sorted(float(group["value"]) for group in cell.get_groups("leakage_power")) == [0.01, 0.03]


def test_disable_arc_has_zero_scalar_transitions(tmp_path):
    library, cell = written(tmp_path, "adsel_sc_dh__einvp_4")
    disable = [timing for timing in output_of(cell, "Z").get_groups("timing")
               if str(timing["timing_type"]) == "three_state_disable"][0]
    for name in ("rise_transition", "fall_transition"):
        table, = disable.get_groups(name)
        assert str(table.args[0]) == "scalar" and table.get_array("values").tolist() == [[0.0]]
    rise, = disable.get_groups("cell_rise")
    assert rise.get_array("values")[3][3] == pytest.approx(0.113 + 0.0003)


def test_select_has_one_power_group_of_the_mean(tmp_path):
    # the positive arc's energy 10 fJ, the negative arc's 30 fJ
    def energy(arc, edge):
        return 30e-15 if arc.sense == "negative_unate" and arc.pin == "S" else 10e-15
    library, cell = written(tmp_path, "adsel_sc_dh__mux2i_2", energy=energy)
    y = output_of(cell, "Y")
    related = [str(group["related_pin"]).strip('"') for group in y.get_groups("internal_power")]
    assert sorted(related) == ["A0", "A1", "S"]
    select = [group for group in y.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "S"][0]
    assert select.get_groups("rise_power")[0].get_array("values")[0][0] == pytest.approx(0.02)
    senses = sorted(str(timing["timing_sense"]) for timing in y.get_groups("timing")
                    if str(timing["related_pin"]).strip('"') == "S")
    assert senses == ["negative_unate", "positive_unate"]


def test_missing_lef_fails(tmp_path):
    cells = load_cells()
    info = cells["adsel_sc_dh__einvp_4"]
    with pytest.raises(liberty_file.LibertyWriteError, match="no LEF"):
        liberty_file.liberty_text(TT, {info.name: info}, jobs_of(info), "definitions", lef_dir=tmp_path)


def test_a_run_without_result_fails(tmp_path):
    cells = load_cells()
    info = cells["adsel_sc_dh__einvp_4"]
    jobs = jobs_of(info)
    jobs[1].result = None
    write_lef(tmp_path, info.name)
    with pytest.raises(liberty_file.LibertyWriteError, match="a run has no result"):
        liberty_file.liberty_text(TT, {info.name: info}, jobs, "definitions", lef_dir=tmp_path)



def indices(output, kind):
    """Every load index of the output's tables under kind (timing or internal_power), in pF to 7 places."""
    return {tuple(round(value, 7) for value in table.get_array("index_2").flatten())
            for group in output.get_groups(kind) for table in group.groups if str(table.args[0]) != "scalar"}


def test_three_state_timing_index_holds_z_capacitance(tmp_path):
    library, cell = written(tmp_path, "adsel_sc_dh__einvp_4")
    z = output_of(cell, "Z")
    # the 6 fF driver-off capacitance on top of each outside load
    assert indices(z, "timing") == {tuple(round(load * 1e12 + 0.006, 7) for load in LOADS)}
    assert indices(z, "internal_power") == {tuple(round(load * 1e12, 7) for load in LOADS)}


def test_plain_output_timing_index_is_the_outside_load(tmp_path):
    library, cell = written(tmp_path, "adsel_sc_dh__mux2i_2")
    y = output_of(cell, "Y")
    outside = {tuple(round(load * 1e12, 7) for load in LOADS)}
    assert indices(y, "timing") == outside
    assert indices(y, "internal_power") == outside


def test_three_state_output_without_its_capacitance_fails(tmp_path):
    cells = load_cells()
    info = cells["adsel_sc_dh__einvp_4"]
    jobs = jobs_of(info)
    jobs[0].result.off_capacitance = None
    write_lef(tmp_path, info.name)
    with pytest.raises(liberty_file.LibertyWriteError, match="no driver-off capacitance of Z"):
        liberty_file.liberty_text(TT, {info.name: info}, jobs, "definitions", lef_dir=tmp_path)
