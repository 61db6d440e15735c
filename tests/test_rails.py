import subprocess
from dataclasses import dataclass

import pytest

from adsel.route import HD_LEF, TECH_LEF
from adsel.template import ROOT

POWER_TCL = ROOT / "tech" / "openroad" / "adsel_power.tcl"
CASES = ROOT / "tests" / "cases"
SITE_LEF = ROOT / "lef" / "adsel_dh_site.lef"
TIMEOUT_SECONDS = 60

# The case's core, x 2.76 to 17.48 um and y 5.44 to 16.32 um, holds hd rows R0, MX, R0, MX and
# adsel_dh rows R0, MX: 4 x 2 + 2 x 3 row edges on five rail heights, in database units.
X_LOW = 2760
X_HIGH = 17480
HALF_WIDTH = 240
EDGES = 14
GOOD = [("VGND", 5440), ("VPWR", 8160), ("VGND", 10880), ("VPWR", 13600), ("VGND", 16320)]
AT_10880 = ["ROW_0 (adsel_dh R0)", "ROW_1 (adsel_dh MX)", "ROW_3 (unithd MX)", "ROW_4 (unithd R0)"]


@dataclass
class Run:
    returncode: int
    log: str

    def rows(self, when):
        return [line.split(None, 2)[2] for line in self.log.splitlines() if line.startswith(f"rails: {when} ")]


def rail(net, y, low=None, high=None):
    low = y - HALF_WIDTH if low is None else low
    high = y + HALF_WIDTH if high is None else high
    return (net, X_LOW, low, X_HIGH, high)


def good_rails(*replaced):
    """The proc's rails drawn by hand, less the one at each y of replaced."""
    return [rail(net, y) for net, y in GOOD if y not in replaced]


def run_case(tmp_path, kit, grid, drawn=(), hd=None):
    # hd's cells only where tapcell runs: reading them takes most of a run
    hd = grid in ("proc", "rows_in", "no_rows", "odd_site") if hd is None else hd
    drawn_list = " ".join("{" + " ".join(str(v) for v in r) + "}" for r in drawn)
    values = [
        ("rails_tech_lef", kit / TECH_LEF),
        ("rails_hd_lef", kit / HD_LEF if hd else '""'),
        ("rails_site_lef", SITE_LEF),
        ("rails_netlist", CASES / "rails_test.v"),
        ("rails_power_tcl", POWER_TCL),
        ("rails_grid", grid),
        ("rails_drawn", "{" + drawn_list + "}"),
    ]
    lines = [f"set {name} {value}" for name, value in values] + [f"source {CASES / 'rails_floorplan.tcl'}"]
    (tmp_path / "settings.tcl").write_text("\n".join(lines) + "\n")
    try:
        finished = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "settings.tcl"],
                                  cwd=tmp_path, capture_output=True, text=True, timeout=TIMEOUT_SECONDS)
    except FileNotFoundError:
        pytest.fail("openroad is not on PATH", pytrace=False)
    return Run(finished.returncode, finished.stdout + finished.stderr)


def assert_passes(run):
    assert run.returncode == 0, run.log
    assert f"adsel_check_rails: 5 met1 rails match {EDGES} row edges of 6 rows" in run.log
    assert "rails: end" in run.log


def assert_stops(run, *messages):
    assert run.returncode != 0, run.log
    assert "rails: end" not in run.log
    for message in messages:
        assert message in run.log, run.log



# GRIDS
def test_grid_made_with_the_adsel_dh_rows_in_fails(tmp_path, kit):
    run = run_case(tmp_path, kit, "rows_in")
    assert_stops(run, f"adsel_check_rails: 4 of {EDGES} row edges differ from their rails",
                 *(f"row {row} y = 10.880 um: VPWR rail where the row needs VGND" for row in AT_10880))


def test_grid_made_by_the_proc_passes(tmp_path, kit):
    run = run_case(tmp_path, kit, "proc")
    assert_passes(run)
    assert "adsel_power_grid: 2 adsel_dh rows taken out for tapcell and pdngen and put back" in run.log


def test_proc_puts_the_rows_back_unchanged(tmp_path, kit):
    run = run_case(tmp_path, kit, "proc")
    before = run.rows("before")
    assert len(before) == 6
    assert sum(" adsel_dh " in row for row in before) == 2
    assert run.rows("after") == before


def test_proc_puts_the_rows_back_when_tapcell_stops(tmp_path, kit):
    run = run_case(tmp_path, kit, "proc", hd=False)
    assert run.returncode != 0
    assert "rails: grid stopped:" in run.log
    assert run.rows("after") == run.rows("before")


def test_drawn_grid_as_the_procs_passes(tmp_path, kit):
    assert_passes(run_case(tmp_path, kit, "drawn", good_rails()))


# MISSING INPUTS
def test_floorplan_without_a_grid_fails(tmp_path, kit):
    assert_stops(run_case(tmp_path, kit, "none"), "adsel_check_rails: no net VPWR, so no power grid to check")


def test_nets_without_rails_fail(tmp_path, kit):
    assert_stops(run_case(tmp_path, kit, "drawn", []), "adsel_check_rails: no met1 rail of VPWR or VGND")


def test_floorplan_without_rows_fails(tmp_path, kit):
    assert_stops(run_case(tmp_path, kit, "no_rows"), "adsel_check_rails: no rows")


def test_row_of_another_site_fails(tmp_path, kit):
    assert_stops(run_case(tmp_path, kit, "odd_site"),
                 "adsel_check_rails: row ROW_DOUBLE (site unithddbl, R0) is not a row of unithd or adsel_dh")


# LIMITS
# A rail counts at a row edge while the edge's y lies on it, its sides included.
@pytest.mark.parametrize("low, high", [(10880, 11360), (10400, 10880)])
def test_rail_with_a_side_on_the_edge_passes(tmp_path, kit, low, high):
    run = run_case(tmp_path, kit, "drawn", good_rails(10880) + [rail("VGND", 10880, low, high)])
    assert_passes(run)


@pytest.mark.parametrize("low, high", [(10885, 11365), (10395, 10875)])
def test_rail_one_step_off_the_edge_fails(tmp_path, kit, low, high):
    run = run_case(tmp_path, kit, "drawn", good_rails(10880) + [rail("VGND", 10880, low, high)])
    assert_stops(run, f"adsel_check_rails: 4 of {EDGES} row edges differ from their rails",
                 *(f"row {row} y = 10.880 um: no VGND rail from x = 2.760 to 17.480 um" for row in AT_10880))


def test_rails_that_abut_along_the_row_pass(tmp_path, kit):
    pieces = [("VGND", X_LOW, 10640, 10000, 11120), ("VGND", 10000, 10640, X_HIGH, 11120)]
    run = run_case(tmp_path, kit, "drawn", good_rails(10880) + pieces)
    assert run.returncode == 0, run.log
    assert f"adsel_check_rails: 6 met1 rails match {EDGES} row edges of 6 rows" in run.log


def test_rails_one_step_apart_along_the_row_fail(tmp_path, kit):
    pieces = [("VGND", 10005, 10640, X_HIGH, 11120), ("VGND", X_LOW, 10640, 10000, 11120)]
    run = run_case(tmp_path, kit, "drawn", good_rails(10880) + pieces)
    assert_stops(run, *(f"row {row} y = 10.880 um: no VGND rail from x = 10.000 to 10.005 um" for row in AT_10880))


@pytest.mark.parametrize("low, high, gap", [(X_LOW + 5, X_HIGH, "2.760 to 2.765"),
                                            (X_LOW, X_HIGH - 5, "17.475 to 17.480")])
def test_rail_one_step_short_of_the_row_end_fails(tmp_path, kit, low, high, gap):
    run = run_case(tmp_path, kit, "drawn", good_rails(5440) + [("VGND", low, 5200, high, 5680)])
    assert_stops(run, f"adsel_check_rails: 2 of {EDGES} row edges differ from their rails",
                 f"row ROW_0 (adsel_dh R0) y = 5.440 um: no VGND rail from x = {gap} um",
                 f"row ROW_2 (unithd R0) y = 5.440 um: no VGND rail from x = {gap} um")


# The check reads VPWR's rails before VGND's, so a VGND edge meets the wrong rail first and a VPWR
# edge the right one.
@pytest.mark.parametrize("wrong, y, rows, need", [
    ("VPWR", 10880, AT_10880, "VGND"),
    ("VGND", 8160, ["ROW_0 (adsel_dh R0)", "ROW_2 (unithd R0)", "ROW_3 (unithd MX)"], "VPWR"),
])
def test_rail_of_the_other_net_beside_the_right_one_fails(tmp_path, kit, wrong, y, rows, need):
    drawn = good_rails() + [(wrong, 12000, y - HALF_WIDTH, 12460, y + HALF_WIDTH)]
    run = run_case(tmp_path, kit, "drawn", drawn)
    assert_stops(run, f"adsel_check_rails: {len(rows)} of {EDGES} row edges differ from their rails",
                 *(f"row {row} y = {y / 1000:.3f} um: {wrong} rail where the row needs {need}" for row in rows))
