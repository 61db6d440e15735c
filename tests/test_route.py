import pytest

from adsel.route import (CORE_MIN_SITES, MIN_ACCESS_POINTS, SITE_UM, Result, RouteError, access_table, cell_size,
                         floorplan, judge, main, read_tracks, run)
from adsel.template import ROOT

PINS = ["A", "TE_B", "Z"]
CASE_LEF = ROOT / "tests" / "cases" / "einvn_4_te_b_boxed.lef"
ONE_ACCESS_LEF = ROOT / "tests" / "cases" / "mux2i_2_s_one_access.lef"
BUILT_LEF = ROOT / "build" / "lef"

CLEAN_LOG = """[INFO DRT-0166] Complete pin access.
route: row ROW_0 adsel_dh 2760 5440 R0
adsel_check_rails: 5 met1 rails match 14 row edges of 6 rows
route: points 21
route: access adsel_sc_dh__einvn_4 R0 A 11
route: access adsel_sc_dh__einvn_4 R0 TE_B 4
route: access adsel_sc_dh__einvn_4 R0 Z 6
[INFO DRT-0198] Complete detail routing.
route: net A routed
route: net TE_B routed
route: net Z routed
route: end
"""

UNREACHED_LOG = """[INFO DRT-0165] Start pin access.
[ERROR DRT-0073] No access point for dut/TE_B (adsel_sc_dh__einvn_4).
route: stopped DRT-0073
"""

MARKER = """violation type: Short
\tsrcs: net:A net:Z
\tbbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer met1
"""


# LOG
def test_clean_log_passes():
    access, problems = judge(CLEAN_LOG, "", PINS)
    assert problems == []
    assert access == {"A": 11, "TE_B": 4, "Z": 6}


def test_unreached_pin_is_named():
    _, problems = judge(UNREACHED_LOG, "", PINS)
    assert "no access point for TE_B (DRT-0073)" in problems
    assert "the log ends before the route did" in problems


def test_zero_access_points_fail():
    log = CLEAN_LOG.replace("route: points 21", "route: points 17").replace("TE_B 4", "TE_B 0")
    _, problems = judge(log, "", PINS)
    assert problems == ["no access point for TE_B"]


def test_one_access_point_fails():
    log = CLEAN_LOG.replace("route: points 21", "route: points 18").replace("TE_B 4", "TE_B 1")
    _, problems = judge(log, "", PINS)
    assert problems == ["pin TE_B has 1 access point, fewer than 2"]


def test_two_access_points_pass():
    log = CLEAN_LOG.replace("route: points 21", "route: points 19").replace("TE_B 4", "TE_B 2")
    access, problems = judge(log, "", PINS)
    assert problems == []
    assert access["TE_B"] == MIN_ACCESS_POINTS


def test_pin_missing_from_the_access_lines_fails():
    log = CLEAN_LOG.replace("route: points 21", "route: points 17").replace(
        "route: access adsel_sc_dh__einvn_4 R0 TE_B 4\n", "")
    _, problems = judge(log, "", PINS)
    assert problems == ["no access count for TE_B in the log"]


@pytest.mark.parametrize("garbled", [
    "route: access adsel_sc_dh__einvn_4 R0 Z six",
    "route: access adsel_sc_dh__einvn_4 R0 Z -6",
    "route: access adsel_sc_dh__einvn_4 R0 Z 6 6",
])
def test_garbled_access_line_fails(garbled):
    _, problems = judge(CLEAN_LOG.replace("route: access adsel_sc_dh__einvn_4 R0 Z 6", garbled), "", PINS)
    assert f"unparsed log line: {garbled}" in problems
    assert "no access count for Z in the log" in problems


def test_second_count_for_one_pin_fails():
    log = CLEAN_LOG.replace("route: access adsel_sc_dh__einvn_4 R0 Z 6\n",
                            "route: access adsel_sc_dh__einvn_4 R0 Z 6\nroute: access adsel_sc_dh__einvn_4 R0 Z 1\n")
    _, problems = judge(log, "", PINS)
    assert problems == ["two access counts for Z in the log"]


def test_count_for_another_pin_fails():
    log = CLEAN_LOG.replace("route: access adsel_sc_dh__einvn_4 R0 Z 6\n",
                            "route: access adsel_sc_dh__einvn_4 R0 Z 6\nroute: access adsel_sc_dh__einvn_4 R0 TE 0\n")
    _, problems = judge(log, "", PINS)
    assert problems == ["access count for TE, which is not a signal pin of the cell"]


def test_counts_that_disagree_with_pin_access_fail():
    _, problems = judge(CLEAN_LOG.replace("route: points 21", "route: points 22"), "", PINS)
    assert problems == ["the pins' access points add to 21, pin_access made 22"]


def test_one_drc_marker_fails():
    _, problems = judge(CLEAN_LOG, MARKER, PINS)
    assert problems == ["1 detailed-route DRC marker(s)"]


def test_missing_drc_report_fails():
    _, problems = judge(CLEAN_LOG, None, PINS)
    assert problems == ["no detailed-route DRC report"]


def test_unrouted_net_fails():
    _, problems = judge(CLEAN_LOG.replace("net Z routed", "net Z unrouted"), "", PINS)
    assert problems == ["net Z unrouted"]


def test_net_missing_from_the_log_fails():
    _, problems = judge(CLEAN_LOG.replace("route: net Z routed\n", ""), "", PINS)
    assert problems == ["net Z missing from the log"]


def test_log_cut_short_fails():
    _, problems = judge(CLEAN_LOG.replace("route: end\n", ""), "", PINS)
    assert problems == ["the log ends before the route did"]


def test_empty_log_fails():
    _, problems = judge("", "", PINS)
    assert "the log ends before the route did" in problems
    assert "no access count for A in the log" in problems


def test_garbled_route_line_fails():
    _, problems = judge(CLEAN_LOG.replace("route: access adsel_sc_dh__einvn_4 R0 Z 6", "route: access Z six"), "",
                        PINS)
    assert "unparsed log line: route: access Z six" in problems


def test_other_openroad_error_fails():
    log = CLEAN_LOG + "[ERROR GRT-0118] Routing congestion too high.\n"
    _, problems = judge(log, "", PINS)
    assert problems == ["[ERROR GRT-0118] Routing congestion too high."]


def test_nonzero_exit_after_a_clean_log_fails():
    _, problems = judge(CLEAN_LOG, "", PINS, returncode=1)
    assert problems == ["openroad exited 1"]


def test_stop_for_another_reason_is_reported():
    log = "route: stopped pin_access printed no #stdCellValidViaAp\n"
    _, problems = judge(log, "", PINS)
    assert "openroad stopped: pin_access printed no #stdCellValidViaAp" in problems


# TABLE
def table_rows(text):
    return {tuple(line.split()[:2]): line.split()[2:] for line in text.splitlines()[2:]}


@pytest.mark.parametrize("low, high", [(2, 3), (3, 2)])
def test_access_table_gives_each_count_and_the_least(low, high):
    results = [Result("cell", "R0", ["S", "Y"], {"S": low, "Y": high}),
               Result("cell", "MX", ["S", "Y"], {"S": high, "Y": low})]
    rows = table_rows(access_table(results))
    assert rows[("cell", "S")] == [str(low), str(high), str(min(low, high))]
    assert rows[("cell", "Y")] == [str(high), str(low), str(min(low, high))]


def test_access_table_marks_a_missing_count():
    results = [Result("cell", "R0", ["S"], {"S": 4}), Result("cell", "MX", ["S"], {})]
    assert table_rows(access_table(results))[("cell", "S")] == ["4", "-", "-"]


# INPUTS
def test_tracks_read(tmp_path):
    path = tmp_path / "tracks.info"
    path.write_text("li1 X 0.23 0.46\nli1 Y 0.17 0.34\n")
    assert read_tracks(path) == [("li1", "0.23", "0.46", "0.17", "0.34")]


@pytest.mark.parametrize("text, message", [
    ("li1 X 0.23 0.46\nli1 Y 0.17\n", "tracks.info:2: not a track line"),
    ("met1 Y 0.17 0.34\n", "layer met1 has no X tracks"),
])
def test_bad_track_file_fails(tmp_path, text, message):
    path = tmp_path / "tracks.info"
    path.write_text(text)
    with pytest.raises(RouteError, match=message):
        read_tracks(path)


def test_missing_track_file_fails(tmp_path):
    with pytest.raises(RouteError, match="no track file"):
        read_tracks(tmp_path / "tracks.info")


def test_cell_size_read():
    assert cell_size(CASE_LEF, "adsel_sc_dh__einvn_4") == (2.76, 5.44)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(RouteError, match="no LEF for adsel_sc_dh__einvn_4"):
        cell_size(tmp_path / "adsel_sc_dh__einvn_4.lef", "adsel_sc_dh__einvn_4")


def test_lef_without_the_macro_fails():
    with pytest.raises(RouteError, match="no MACRO adsel_sc_dh__einvp_4"):
        cell_size(CASE_LEF, "adsel_sc_dh__einvp_4")


# FLOORPLAN
def test_floorplan_holds_the_cell_on_its_rows():
    die, core, location = floorplan(2.76)
    assert round((core[2] - core[0]) / SITE_UM) == CORE_MIN_SITES
    for orientation, (x, y) in location.items():
        assert core[0] < x and x + 2.76 < core[2]
        assert y == (core[1] if orientation in ("R0", "MY") else core[1] + 5.44)
        assert y + 5.44 <= core[3] <= die[3]


def test_wide_cell_widens_the_core():
    _, core, (location) = floorplan(20.0)
    assert core[2] - location["R0"][0] > 20.0


# OPENROAD
def test_boxed_te_b_pin_fails_in_every_orientation(tmp_path, capsys):
    status = main(["adsel_sc_dh__einvn_4", "--lef", str(CASE_LEF), "--out", str(tmp_path)])
    errors = capsys.readouterr().err
    assert status == 1
    for orientation in ("R0", "MX", "MY", "R180"):
        assert f"adsel_sc_dh__einvn_4 {orientation}: no access point for TE_B (DRT-0073)" in errors


def test_pin_with_one_access_point_fails_in_every_orientation(tmp_path, capsys):
    status = main(["adsel_sc_dh__mux2i_2", "--lef", str(ONE_ACCESS_LEF), "--out", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 1
    for orientation in ("R0", "MX", "MY", "R180"):
        assert f"adsel_sc_dh__mux2i_2 {orientation}: pin S has 1 access point, fewer than 2" in output.err
    assert table_rows(output.out.split("\n\n")[0])[("adsel_sc_dh__mux2i_2", "S")] == ["1"] * 5


def test_cell_with_every_pin_reached_passes(tmp_path):
    results = run(["adsel_sc_dh__einvp_4"], {"adsel_sc_dh__einvp_4": BUILT_LEF / "adsel_sc_dh__einvp_4.lef"},
                  tmp_path)
    assert [(r.orientation, r.problems) for r in results] == [(o, []) for o in ("R0", "MX", "MY", "R180")]
    assert all(count >= MIN_ACCESS_POINTS for r in results for count in r.access.values())
    assert all(set(r.access) == {"A", "TE", "Z"} for r in results)


def test_missing_lef_fails_the_run(tmp_path, capsys):
    status = main(["adsel_sc_dh__einvp_4", "--lef", str(tmp_path / "none.lef"), "--out", str(tmp_path)])
    assert status == 1
    assert "none.lef: no LEF for adsel_sc_dh__einvp_4" in capsys.readouterr().err


def test_missing_openroad_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    status = main(["adsel_sc_dh__einvp_4", "--out", str(tmp_path)])
    assert status == 1
    assert "openroad is not on PATH" in capsys.readouterr().err


def test_missing_kit_fails_the_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    status = main(["adsel_sc_dh__einvp_4", "--out", str(tmp_path)])
    assert status == 1
    assert "PDK_ROOT is not set (or has no sky130A)" in capsys.readouterr().err


def test_unlisted_cell_fails_the_run(tmp_path, capsys):
    status = main(["adsel_sc_dh__nocell", "--out", str(tmp_path)])
    assert status == 1
    assert "adsel_sc_dh__nocell: not in cells/cells.csv" in capsys.readouterr().err


# RAIL CHECK IN THE LOG
def test_log_without_the_rail_check_fails():
    _, problems = judge(CLEAN_LOG.replace("adsel_check_rails: 5 met1 rails match 14 row edges of 6 rows\n", ""),
                        "", PINS)
    assert problems == ["no rail check in the log (adsel_check_rails)"]


def test_rail_check_that_stopped_the_flow_fails():
    log = CLEAN_LOG.split("adsel_check_rails")[0] + (
        "Error: route_cell.tcl, 28 adsel_check_rails: 4 of 14 row edges differ from their rails\n")
    _, problems = judge(log, "", PINS, returncode=1)
    assert problems[0].startswith("Error: route_cell.tcl, 28 adsel_check_rails: 4 of 14 row edges differ")
    assert "no rail check in the log (adsel_check_rails)" not in problems


@pytest.mark.parametrize("line", ["adsel_check_rails: 0 met1 rails match 14 row edges of 6 rows",
                                  "adsel_check_rails: five met1 rails match 14 row edges of 6 rows",
                                  "adsel_check_rails: 5 met1 rails match 0 row edges of 6 rows"])
def test_garbled_or_empty_rail_check_line_fails(line):
    _, problems = judge(CLEAN_LOG.replace("adsel_check_rails: 5 met1 rails match 14 row edges of 6 rows", line),
                        "", PINS)
    assert problems == [f"unparsed rail check line: {line}"]
