import os
import shutil
import subprocess
import sys
from dataclasses import fields
from pathlib import Path

import pytest

from adsel.cells import CellInfo, CellTableError, check_cells, load_cells
from adsel.draw import CellDrawer, DrawError
from adsel.kit import MISSING, KitError, kit_root
from adsel.rules import load_rules
from adsel.template import display_path, load_template
from adsel.topology import load_topology

ROOT = Path(__file__).resolve().parent.parent
EINVP = "adsel_sc_dh__einvp_4"
EINVN = "adsel_sc_dh__einvn_4"


# COPY OF THE INPUTS
# Each test runs the real entry points on its own copy, so ROOT, cells/ and build/ are the copy's.
@pytest.fixture
def copy(tmp_path):
    for folder in ("adsel", "benches", "cells", "rules", "tech", "lef", "verilog"):
        shutil.copytree(ROOT / folder, tmp_path / folder, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def environment(**changes):
    # an outer make (make unit) passes its flags down, and they would reach the make under test
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["PYTHONDONTWRITEBYTECODE"] = "1"
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return env


def run(copy, *command, **env):
    return subprocess.run(command, cwd=copy, env=environment(**env), capture_output=True, text=True, timeout=120)


def refused(result):
    """The one line a refused entry point prints on stderr."""
    assert result.returncode == 1, result.stdout + result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stderr.splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


def python(copy, module, *args, **env):
    return run(copy, sys.executable, "-m", module, *args, **env)


def make(copy, *targets, **env):
    return run(copy, "make", f"PYTHON3={sys.executable}", f"PY={sys.executable}", *targets, **env)


def line_of(path, text):
    return next(n for n, line in enumerate(path.read_text().splitlines(), 1) if line.startswith(text))


def topology(copy, cell):
    return copy / "cells" / cell / "topology.csv"


# CELL LIST
@pytest.mark.parametrize("module", ["adsel.draw", "adsel.lef", "adsel.verilog"])
def test_cell_folder_with_no_row_is_refused(copy, module):
    shutil.copytree(copy / "cells" / EINVP, copy / "cells" / "adsel_sc_dh__spare_4")
    expected = ("cells/adsel_sc_dh__spare_4/topology.csv:1: adsel_sc_dh__spare_4 has no row in cells/cells.csv")
    assert refused(python(copy, module, "adsel_sc_dh__spare_4")) == expected
    assert refused(python(copy, "adsel.cells", "check")) == expected
    assert not list(copy.glob("build/*/adsel_sc_dh__spare_4*"))


def test_listed_cell_with_no_folder_is_refused(copy):
    shutil.rmtree(copy / "cells" / EINVN)
    line = line_of(copy / "cells" / "cells.csv", EINVN + ",")
    expected = f"cells/cells.csv:{line}: {EINVN} has no topology table cells/{EINVN}/topology.csv"
    assert refused(python(copy, "adsel.verilog", EINVN)) == expected
    assert refused(python(copy, "adsel.cells", "check")) == expected
    assert not (copy / "build" / "verilog" / f"{EINVN}.v").exists()


def test_make_stops_on_a_folder_with_no_row(copy, kit):
    shutil.copytree(copy / "cells" / EINVP, copy / "cells" / "adsel_sc_dh__spare_4")
    result = make(copy, "-n", "views-built")
    assert result.returncode == 2
    assert "cells/adsel_sc_dh__spare_4/topology.csv:1: adsel_sc_dh__spare_4 has no row in cells/cells.csv" in result.stderr


def test_cell_table_with_padded_fields_loads_the_same(tmp_path):
    header, *rows = (ROOT / "cells" / "cells.csv").read_text().splitlines()
    rows = [",".join(f"  {field}  " for field in row.split(",")) for row in rows]
    padded = tmp_path / "cells.csv"
    padded.write_text("\n".join([header, *rows]) + "\n")
    same = [f.name for f in fields(CellInfo) if f.name not in ("line", "table")]
    table = lambda cells: {name: [getattr(info, f) for f in same] for name, info in cells.items()}
    assert table(load_cells(padded)) == table(load_cells())


# WRONG ENTRIES OF THE CELL LIST
def edit_row(copy, cell, column, value):
    """cells.csv with one field of a cell's row replaced, and the line of that row."""
    table = copy / "cells" / "cells.csv"
    header, *rows = table.read_text().splitlines()
    index = header.split(",").index(column)
    for number, row in enumerate(rows, 2):
        fields = row.split(",")
        if fields[0] == cell:
            fields[index] = value
            rows[number - 2] = ",".join(fields)
            table.write_text("\n".join([header, *rows]) + "\n")
            return number
    raise AssertionError(f"{cell} not in {table}")


MUX2I = "adsel_sc_dh__mux2i_2"


@pytest.mark.parametrize("column, value, reason", [
    ("function", "!((A0&!SS)|(A1&S))",
     "function '!((A0&!SS)|(A1&S))' names SS, not an input of the cell (A0 A1 S)"),
    ("function", "!((A0&!S)|(A1&S)", "function '!((A0&!S)|(A1&S)': a '(' that is not closed"),
    ("function", "A0 % S", "function 'A0 % S': '%' is not part of a Liberty expression"),
    ("function", "", "no function"),
    ("three_state", "!EN", "three_state '!EN' names EN, not an input of the cell (A0 A1 S)"),
    ("output", "S", "a pin is named twice in A0 A1 S S"),
    ("phase", "centrl", "phase 'centrl' is not one of central, full set, release"),
])
def test_wrong_cell_list_entry_is_refused_at_its_line(copy, column, value, reason):
    line = edit_row(copy, MUX2I, column, value)
    expected = f"cells/cells.csv:{line}: {MUX2I}: {reason}"
    assert refused(python(copy, "adsel.cells", "check")) == expected
    assert refused(python(copy, "adsel.verilog", MUX2I)) == expected
    assert not (copy / "build" / "verilog" / f"{MUX2I}.v").exists()


@pytest.mark.parametrize("phase", ["central", "full set", "release"])
def test_every_listed_phase_loads(copy, phase):
    edit_row(copy, MUX2I, "phase", phase)
    assert load_cells(copy / "cells" / "cells.csv")[MUX2I].phase == phase


def test_hd_neighbour_the_kit_lacks_is_refused_at_its_line(copy, kit):
    line = edit_row(copy, EINVP, "hd_neighbour", "sky130_fd_sc_hd__einvp_44")
    expected = (f"cells/cells.csv:{line}: {EINVP}: hd_neighbour sky130_fd_sc_hd__einvp_44 is not a MACRO "
                f"of the kit's hd LEF")
    assert refused(python(copy, "adsel.cells", "check")) == expected
    result = make(copy, "-n", "area")
    assert result.returncode == 2
    assert expected in result.stderr


def test_hd_lef_with_no_macro_is_refused(tmp_path, copy):
    empty = tmp_path / "empty.lef"
    empty.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(CellTableError, match="no MACRO in the hd LEF"):
        check_cells(copy / "cells", hd_lef=empty)
    with pytest.raises(CellTableError, match="no hd LEF"):
        check_cells(copy / "cells", hd_lef=tmp_path / "missing.lef")


# TOPOLOGY AGAINST THE CELL LIST
def test_pin_the_cell_table_does_not_list_is_refused_at_its_line(copy):
    # a layout from an earlier run is removed with the refusal
    assert python(copy, "adsel.draw", EINVP).returncode == 0
    table = topology(copy, EINVP)
    table.write_text(table.read_text().replace("\npin,TE,", "\npin,TEE,"))
    line = line_of(table, "pin,TEE,")
    assert refused(python(copy, "adsel.draw", EINVP)) == (
        f"cells/{EINVP}/topology.csv:{line}: pin TEE is not a pin of {EINVP} in cells/cells.csv (A TE Z)")
    assert not list((copy / "build" / "gds").iterdir())


def test_devices_too_close_name_the_file_and_line(copy):
    # A moved to u 9 leaves nmos strips at u 0 to 6 and u 8 to 10, one node column apart
    table = topology(copy, EINVN)
    table.write_text(table.read_text().replace("\ndevice,A,nb,7,", "\ndevice,A,nb,9,"))
    moved, beside = line_of(table, "device,A,nb,9,"), line_of(table, "device,A,nb,5,")
    assert refused(python(copy, "adsel.draw", EINVN)) == (
        f"cells/{EINVN}/topology.csv:{moved}: row nb strips at u 6 and 8 (this device and the one at line "
        f"{beside}) are closer than difftap.3 allows; leave a node column empty")
    assert not (copy / "build" / "gds" / f"{EINVN}.gds").exists()


# KIT
@pytest.mark.parametrize("pdk_root", [None, "nokit"])
def test_kit_missing_or_wrong_gives_one_message(copy, monkeypatch, pdk_root):
    if pdk_root:
        (copy / pdk_root).mkdir()
        pdk_root = str(copy / pdk_root)
    # the module
    if pdk_root:
        monkeypatch.setenv("PDK_ROOT", pdk_root)
    else:
        monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError) as error:
        kit_root()
    assert str(error.value) == MISSING
    # python -m adsel.area
    assert refused(python(copy, "adsel.area", PDK_ROOT=pdk_root)) == MISSING
    # make, and make unit before the tests start
    for target in ("all", "unit"):
        result = make(copy, "-n", target, PDK_ROOT=pdk_root)
        assert result.returncode == 2 and result.stderr.strip().endswith(f"*** {MISSING}.  Stop."), result.stderr
    # the kit fixture fails the test, never skips it
    (copy / "tests").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", copy / "tests" / "conftest.py")
    (copy / "tests" / "test_kit.py").write_text("def test_kit(kit):\n    assert kit\n")
    result = run(copy, sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider", "tests", PDK_ROOT=pdk_root)
    assert result.returncode == 1 and MISSING in result.stdout and "skipped" not in result.stdout, result.stdout


def test_make_list_and_clean_need_no_kit(copy):
    for target in ("list", "clean"):
        assert make(copy, target, PDK_ROOT=None).returncode == 0


# STALE VIEWS
# The views that make test has built, copied with their times, so that make takes them as made: a
# fresh copy would characterise every cell first.
BUILT = ("gds", "lef", "pex", "extracted", "lib", "verilog", "benches")


def test_views_and_copies_of_a_cell_no_longer_listed_are_removed(copy, kit):
    shutil.copytree(ROOT / "signoff", copy / "signoff")
    for folder in BUILT:
        if not (ROOT / "build" / folder).is_dir():
            pytest.fail(f"build/{folder} is missing: the test reads the views that make test builds first")
        shutil.copytree(ROOT / "build" / folder, copy / "build" / folder, symlinks=True)
    # a built cell whose row and folder are gone
    stale = [copy / "build" / "gds" / "adsel_sc_dh__gone_4.gds", copy / "build" / "lef" / "adsel_sc_dh__gone_4.lef",
             copy / "build" / "verilog" / "adsel_sc_dh__gone_4.v"]
    copies = [copy / "lef" / "adsel_sc_dh__gone_4.lef", copy / "verilog" / "adsel_sc_dh__gone_4.v"]
    for path in stale + copies:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("stale\n")
    # make takes build/venv as made once it is newer than pyproject.toml
    (copy / "build" / "venv").mkdir()
    (copy / "build" / "venv" / ".done").touch()
    result = make(copy, "views")
    assert result.returncode == 0, result.stdout + result.stderr
    for path in stale + copies:
        assert not path.exists()
        assert f"removed {path.relative_to(copy)}: adsel_sc_dh__gone_4 is not listed in cells/cells.csv" in result.stdout
    assert not list(copy.glob("lef/*gone*")) and not list(copy.glob("verilog/*gone*"))
    assert (copy / "build" / "lef" / "adsel_dh_site.lef").is_file()
    assert sorted(p.name for p in (copy / "lef").iterdir()) == sorted(p.name for p in (ROOT / "lef").iterdir())


# DRAW REFUSALS AT THEIR ROW
HEADER = "row,net,band,u,at,u2,at2,left,right,w_um\n"
NMOS = "device,A,nb,1,,,,VGND,Y,0.61\n"
PMOS = "device,A,p,1,,,,VPWR,Y,1.0\n"


@pytest.mark.parametrize("rows, line, reason", [
    ("device,A,nb,1,,,,VGND,Y,0.62\n" + PMOS, 2, "nsdm above"),
    (NMOS + "device,A,pl,1,,,,VPWR,Y,1.005\n", 3, "does not fit in the n-well"),
    ("device,TE,nb,1,,,,VGND,Y,0.61\npad,teb,,1,gb.p,,,,,\ndevice,teb,pl,1,,,,VPWR,Y,0.81\n", 2,
     "gap gb is 790 nm tall, its poly and li1 need 795 nm: narrow this device or the pmos device at line 4"),
    (NMOS + "device,B,nb,3,,,,Q,VGND,0.61\n" + PMOS, 3, "node u 2 is Y on one side and Q on the other"),
    (NMOS + "device,A,pl,1,,,,VPWR,Y,1.0\npad,B,,1,gb.n,,,,,\n", 4, "pad B at gb.n touches the A gate"),
    (NMOS + PMOS + "li1,Y,,2,nt,2,y:3,,,\n", 4, "no contact column in band nt at u 2"),
    ("device,A,nb,1,,,,VGND,Y,0.355\n" + PMOS, 2, "narrower than the 0.36 um that difftap.2 allows"),
    (NMOS + "device,A,p,1,,,,VPWR,Y,0.355\n", 3, "narrower than the 0.36 um that difftap.2 allows"),
])
def test_draw_refusal_names_its_file_and_line(tmp_path, rows, line, reason):
    path = tmp_path / "topology.csv"
    path.write_text(HEADER + rows)
    with pytest.raises(DrawError) as error:
        CellDrawer(load_topology("x", path), load_rules(), load_template()).draw()
    assert str(error.value).startswith(f"{display_path(path)}:{line}: ") and reason in str(error.value), str(error.value)


@pytest.mark.parametrize("width", ["0.36", "0.365"])
def test_transistor_at_the_standard_cell_width_draws(tmp_path, width):
    path = tmp_path / "topology.csv"
    path.write_text(HEADER + f"device,A,nb,1,,,,VGND,Y,{width}\ndevice,A,p,1,,,,VPWR,Y,{width}\n")
    layout = CellDrawer(load_topology("x", path), load_rules(), load_template()).draw()
    assert len(layout.shapes["poly"]) >= 1


def test_nmos_at_the_nsdm_limit_draws(tmp_path):
    # 0.275 um up from the rail, W 0.615 um and nsd.5a 0.125 um put nsdm at 1.015 um, the limit itself
    path = tmp_path / "topology.csv"
    path.write_text(HEADER + "device,A,nb,1,,,,VGND,Y,0.615\n" + PMOS)
    drawer = CellDrawer(load_topology("x", path), load_rules(), load_template())
    layout = drawer.draw()
    assert max(box.y1 for box in layout.shapes["nsdm"] if box.y0 < 0) == 1015


# The node column's licon1 stands 0.070 um from each gate beside it.
@pytest.mark.parametrize("spacing, refused", [("0.07", False), ("0.075", True)])
def test_contact_to_gate_rule_past_the_node_column_is_refused(tmp_path, spacing, refused):
    table = tmp_path / "rules.csv"
    text = (ROOT / "rules" / "sky130.csv").read_text()
    text = text.replace("licon1,spacing,poly,all,0.05,licon.11,magic,areaid.standardc",
                        f"licon1,spacing,poly,all,{spacing},licon.11,magic,areaid.standardc")
    table.write_text(text)
    path = tmp_path / "topology.csv"
    path.write_text(HEADER + NMOS + PMOS)
    if not refused:
        CellDrawer(load_topology("x", path), load_rules(table), load_template()).draw()
        return
    with pytest.raises(DrawError) as error:
        CellDrawer(load_topology("x", path), load_rules(table), load_template()).draw()
    assert "stands 70 nm from the gates beside it, less than the 75 nm of licon.11" in str(error.value)
