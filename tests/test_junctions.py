from pathlib import Path

import pytest

import adsel.junctions
from adsel.junctions import JunctionError, check_netlist, spice_number

CASES = Path(__file__).resolve().parent / "cases"
CLEAN = CASES / "junctions_clean.spice"
X2 = "X2 Z A sn VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15"


def variant(tmp_path, old, new, name="case.spice"):
    """The clean case with one piece of text replaced."""
    text = CLEAN.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# CLEAN CELL
def test_clean_cell_passes():
    devices, least = check_netlist(CLEAN)
    assert devices == 6
    assert least == {"ad": 0.0567, "as": 0.0567, "pd": 0.69, "ps": 0.69}


# ZERO AND NEGATIVE VALUES
@pytest.mark.parametrize("key, value", [("ad", "0"), ("as", "0"), ("pd", "0"), ("ps", "0")])
def test_one_device_with_a_zero_fails(key, value):
    with pytest.raises(JunctionError, match=rf"junctions_{key}_zero.spice:5: X2 has {key}={value}, not above zero"):
        check_netlist(CASES / f"junctions_{key}_zero.spice")


@pytest.mark.parametrize("value, passes", [("0", False), ("0.0", False), ("-1n", False), ("-0.0567", False),
                                           ("1e-9", True), ("1n", True)])
def test_drain_area_at_and_just_past_zero(tmp_path, value, passes):
    path = variant(tmp_path, "ad=0.1092 pd=1.36 as=0.0567", f"ad={value} pd=1.36 as=0.0567")
    if passes:
        assert check_netlist(path)[1]["ad"] == pytest.approx(1e-9)
    else:
        with pytest.raises(JunctionError, match=rf"X2 has ad={value}, not above zero"):
            check_netlist(path)


def test_every_zero_of_a_netlist_is_reported(tmp_path):
    path = variant(tmp_path, X2, X2.replace("ad=0.1092", "ad=0").replace("ps=0.69", "ps=0"))
    with pytest.raises(JunctionError) as caught:
        check_netlist(path)
    assert str(caught.value).splitlines() == [f"{path}:5: X2 has ad=0, not above zero",
                                              f"{path}:5: X2 has ps=0, not above zero"]


# LEAST VALUES
@pytest.mark.parametrize("first, second", [("0.2", "0.1"), ("0.1", "0.2")])
def test_least_value_in_either_order(tmp_path, first, second):
    text = ("X0 Z A sp VPB sky130_fd_pr__pfet_01v8_hvt ad={} pd=1 as=1 ps=1 w=1 l=0.15\n"
            "M1 Z A sn VNB sky130_fd_pr__nfet_01v8 ad={} pd=1 as=1 ps=1 w=0.42 l=0.15\n")
    path = tmp_path / "case.spice"
    path.write_text(text.format(first, second))
    assert check_netlist(path) == (2, {"ad": 0.1, "as": 1.0, "pd": 1.0, "ps": 1.0})


# MISSING AND GARBLED INPUT
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(JunctionError, match="no such netlist"):
        check_netlist(tmp_path / "adsel_sc_dh__einvp_4.spice")


def test_garbled_device_line_fails():
    with pytest.raises(JunctionError, match=r"junctions_garbled.spice:5: unreadable device line: 'as' after the parameters"):
        check_netlist(CASES / "junctions_garbled.spice")


@pytest.mark.parametrize("old, new, message", [
    ("ps=0.69 w=0.42", "w=0.42", "X2 has no ps"),
    ("as=0.0567", "as=", "garbled parameter 'as='"),
    ("as=0.0567", "as=0.0567 as=0.0567", "as given twice"),
    ("X2 Z A sn VNB", "X2 Z A sn", "4 fields before the parameters where four nodes and a model were expected"),
    ("as=0.0567", "as=abc", "X2 has as=abc, not a number"),
    ("as=0.0567", "as={0.42*0.135}", r"X2 has as=\{0.42\*0.135\}, not a number"),
    ("as=0.0567", "as=0.0567um", "X2 has as=0.0567um, not a number"),
    ("as=0.0567", "as=nan", "X2 has as=nan, not a number"),
])
def test_unreadable_device_line_fails(tmp_path, old, new, message):
    with pytest.raises(JunctionError, match=message):
        check_netlist(variant(tmp_path, X2, X2.replace(old, new)))


@pytest.mark.parametrize("old, new, message", [
    ("C1 Z VGND 0.10121f", "C1 Z VGND", "unreadable C line"),
    ("C1 Z VGND 0.10121f", "D1 Z VGND sky130_fd_pr__diode_pw2nd_05v5", "a line the check does not read"),
    (".subckt einvp_case", "+ einvp_case", "a continuation line with no line before it"),
])
def test_unread_line_fails(tmp_path, old, new, message):
    with pytest.raises(JunctionError, match=message):
        check_netlist(variant(tmp_path, old, new))


def test_netlist_with_no_device_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text(".subckt einvp_case A Z\nC0 A Z 0.04f\n.ends einvp_case\n")
    with pytest.raises(JunctionError, match=r"no device \(X or M line\)"):
        check_netlist(path)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text("")
    with pytest.raises(JunctionError, match="no device"):
        check_netlist(path)


def test_spice_numbers():
    assert spice_number("0.0651") == 0.0651
    assert spice_number("6.2n") == pytest.approx(6.2e-9)
    assert spice_number("2meg") == 2e6
    assert spice_number("1.5E-3") == 1.5e-3
    assert spice_number("") is None
    assert spice_number("1..5") is None


# COMMAND
def test_command_prints_one_line_a_passing_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(adsel.junctions, "load_cells", lambda: {"cell_a": None, "cell_b": None})
    for name in ("cell_a", "cell_b"):
        (tmp_path / f"{name}.spice").write_text(CLEAN.read_text())
    assert adsel.junctions.main(["--netlists", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(":")[0] for line in lines] == ["cell_a", "cell_b"]
    assert lines[0].startswith("cell_a: 6 devices, each with ad, as, pd and ps above zero, least ad=0.0567")


def test_command_fails_on_a_missing_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(adsel.junctions, "load_cells", lambda: {"cell_a": None, "cell_b": None})
    (tmp_path / "cell_a.spice").write_text(CLEAN.read_text())
    assert adsel.junctions.main(["--netlists", str(tmp_path)]) == 1
    out, err = capsys.readouterr()
    assert out.startswith("cell_a: 6 devices")
    assert "junctions: FAIL: " in err and "cell_b.spice: no such netlist" in err


def test_command_fails_with_no_listed_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(adsel.junctions, "load_cells", lambda: {})
    assert adsel.junctions.main(["--netlists", str(tmp_path)]) == 1
    assert "lists no cell" in capsys.readouterr().err
