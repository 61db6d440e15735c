import pytest
from liberty.parser import LibertyParserError, parse_liberty

from adsel import ngspice
from adsel.corners import load_corners
from adsel.template import ROOT

CELL = "adsel_sc_dh__einvp_4"
PORTS = ("A", "TE", "VGND", "VNB", "VPB", "VPWR", "Z")
CORNER = "tt_025C_1v80"
LIBERTY = ROOT / "lib" / CORNER / f"adsel_sc_dh__{CORNER}.lib"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
GMIN = 1e-15
SHARE = 0.05
NW = 1e9


# LIBERTY
def leakage_nw(text, cell, when):
    """The leakage_power value of one state of one cell, in nW."""
    library = parse_liberty(text)
    found = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(found) != 1:
        raise ValueError(f"{cell}: {len(found)} cell groups")
    values = [str(group["value"]) for group in found[0].get_groups("leakage_power")
              if str(group["when"]).strip('"') == when]
    if len(values) != 1:
        raise ValueError(f"{cell}: {len(values)} leakage_power groups when {when}")
    try:
        return float(values[0])
    except ValueError:
        raise ValueError(f"{cell}: leakage when {when} is not a number: {values[0]}") from None


def within(liberty, simulated, share=SHARE):
    return abs(liberty - simulated) <= share * abs(simulated)


# OPERATING POINTS
def deck(corner, netlist, states):
    """One operating point per state, each input's level changed by alter so that no reset brings
    back the default gmin."""
    vdd = corner.vdd
    lines = ["* einvp_4 leakage at a small gmin",
             f'.lib "{ngspice.models_path()}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             f"vvpwr VPWR 0 {vdd:g}", f"vvpb VPB 0 {vdd:g}", "vvgnd VGND 0 0", "vvnb VNB 0 0",
             "va A 0 0", "vte TE 0 0",
             f"xdut {' '.join(PORTS)} {CELL}",
             "cload Z 0 1f",
             ".control", f"option gmin={GMIN:g}"]
    for number, (a, te) in enumerate(states):
        lines += [f"alter va dc={a * vdd:g}", f"alter vte dc={te * vdd:g}", "op",
                  f"let leak{number} = -(i(vvpwr) + i(vvpb))*{vdd:g}", f"print leak{number}"]
    return "\n".join(lines + [".endc", ".end", ""])


# AGREEMENT
def test_just_inside_and_past_five_percent():
    assert within(1.049, 1.0) and within(0.951, 1.0)
    assert not within(1.051, 1.0) and not within(0.949, 1.0)


def test_a_state_the_liberty_lacks_fails():
    text = LIBERTY.read_text()
    with pytest.raises(ValueError, match="0 leakage_power groups when A&!A"):
        leakage_nw(text, CELL, "A&!A")
    with pytest.raises(ValueError, match="nokit_cell: 0 cell groups"):
        leakage_nw(text, "nokit_cell", "A&TE")


def test_a_garbled_liberty_fails():
    text = LIBERTY.read_text()
    with pytest.raises(LibertyParserError):
        leakage_nw(text[:len(text) // 2], CELL, "A&TE")
    garbled = text.replace("value : 0.01615146;", "value : 0.016x;")
    assert garbled != text
    with pytest.raises(ValueError, match="leakage when A&TE is not a number: 0.016x"):
        leakage_nw(garbled, CELL, "A&TE")


def test_einvp_4_leakage_matches_operating_points_at_small_gmin(kit, tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing: the test reads the netlist that make test extracts first")
    corner = next(corner for corner in load_corners() if corner.name == CORNER)
    states = {"!A&!TE": (0, 0), "A&TE": (1, 1)}
    text = ngspice.simulate("leakage", deck(corner, NETLIST, list(states.values())), tmp_path, timeout=120)
    simulated = ngspice.read_figures(text, [f"leak{number}" for number in range(len(states))])
    liberty = LIBERTY.read_text()
    rows = [(when, leakage_nw(liberty, CELL, when), simulated[f"leak{number}"] * NW)
            for number, when in enumerate(states)]
    missed = [f"{when}: Liberty {ours:.4g} nW, operating point {theirs:.4g} nW" for when, ours, theirs in rows
              if not within(ours, theirs)]
    assert not missed, missed
