import argparse
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from adsel import ngspice
from adsel.cells import CellTableError, evaluate, expression_names, load_cells
from adsel.corners import load_corners
from adsel.runs import commit_name, write_report
from adsel.template import ROOT, display_path

LIB_DIR = ROOT / "build" / "lib"
NETLIST_DIR = ROOT / "build" / "extracted"
GDS_DIR = ROOT / "build" / "gds"
RUN_DIR = ROOT / "build" / "three_state"
REPORT_MD = ROOT / "build" / "reports" / "three_state.md"
LIBRARY = "adsel_sc_dh"
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
CHECKS = ("disable", "enable", "capacitance")
TIMEOUT_SECONDS = 300
JOBS = 2


class ThreeStateError(RuntimeError):
    pass


# CORNERS
CORNERS = tuple(load_corners())


def describe(corner):
    return f"{corner.process}, {corner.temp:g} C, {corner.vdd:g} V"


def liberty_path(corner, lib_dir=LIB_DIR):
    return Path(lib_dir) / corner.name / f"{LIBRARY}__{corner.name}.lib"


# LIMITS
# the arcs check's bar: 5 % of the simulated delay or 2 ps, whichever is larger
DELAY_LIMIT_PERCENT = 5.0
DELAY_FLOOR_PS = 2.0
CAPACITANCE_LIMIT_PERCENT = 10.0

# The definition our disable bench simulates. A Liberty whose comment no longer holds it defines
# its arcs another way, so the check fails rather than compare two different figures.
DEFINITION = ("three_state_disable: Z is held at its driven level by the enabled cell, with the load outside "
              "the cell and 10 kOhm from Z to the other rail; the delay runs from the enable pin's 50 % crossing "
              "to Z moving 10 % of vdd from that level; cell_rise is 0 to Z, cell_fall is 1 to Z")
# The definitions our enable bench simulates: how a delay and a slew are measured, and the edges
# before the enable edge, which set the cell's inner nodes as a bus handover leaves them.
ENABLE_DEFINITIONS = (
    "delays run from the input's 50 % crossing to the output's last 50 % crossing and slews from 20 to 80 % of "
    "vdd, with a straight input ramp",
    "an enable arc's cell first drives Z with the same data, is disabled by a 50 ps edge at 0.1 ns, and has Z "
    "pulled to the other rail through 50 Ohm from 10 ps after that edge to 1 ps before the enable edge at 0.6 ns")
# the middle point (4, 4) of a 7 x 7 table, 0-based
TABLE_SIZE = 7
MIDDLE = 3

# BENCHES
PULL_OHMS = 10e3
MOVE_SHARE = 0.1
ENABLE_SHARE = 0.5
# the enable bench's slew thresholds, and how near its rail Z must end
SLEW_LOW_SHARE = 0.2
SLEW_HIGH_SHARE = 0.8
SETTLED_SHARE = 0.02
# The enable bench's history. An edge is named by its slew, so the 50 ps edge is a 83.3 ps ramp.
HISTORY_START_PS = 100.0
HISTORY_SLEW_PS = 50.0
ENABLE_START_PS = 600.0
HISTORY_PULL_OHMS = 50.0
PULL_AFTER_PS = 10.0
PULL_BEFORE_PS = 1.0
# a straight ramp takes slew / 0.6 from 0 to 100 %, the slew being 20 to 80 %
RAMP_PER_SLEW = 1 / 0.6
EDGE_START_PS = 1000.0
# The charge bench pulls Z down, pushes it up, then pulls it down again, one phase each. A phase
# holds 80 fC, enough for about 30 fF from below 0 V to above vdd.
CHARGE_CURRENT_A = 20e-6
PHASE_PS = 4000.0
CURRENT_EDGE_PS = 10.0
STEP_PS = 1.0


# CELLS
@dataclass(frozen=True)
class ThreeStateCell:
    name: str
    output: str
    data: str
    enable: str
    disabled: int  # the enable level at which the output floats
    data_for: tuple  # the data level that drives the output to 0, then to 1

    @property
    def short(self):
        return self.name.removeprefix(f"{LIBRARY}__")


def three_state_cell(info):
    """A cells.csv row with a three_state expression as the bench needs it: one enable, one data input."""
    where = f"{info.table}:{info.line}: {info.name}"
    try:
        enables = list(dict.fromkeys(expression_names(info.three_state)))
    except ValueError as error:
        raise ThreeStateError(f"{where}: three_state {info.three_state!r}: {error}") from None
    data_pins = [pin for pin in info.inputs if pin not in enables]
    if len(enables) != 1 or len(data_pins) != 1:
        raise ThreeStateError(f"{where}: the bench takes one enable and one data input, the row has enable(s) "
                              f"{' '.join(enables) or 'none'} and data input(s) {' '.join(data_pins) or 'none'}")
    enable, data = enables[0], data_pins[0]
    try:
        return logic_of(info, where, enable, data)
    except ValueError as error:
        raise ThreeStateError(f"{where}: {error}") from None


def logic_of(info, where, enable, data):
    floating = [level for level in (0, 1) if evaluate(info.three_state, {enable: level})]
    if len(floating) != 1:
        raise ThreeStateError(f"{where}: three_state {info.three_state!r} is {'always' if floating else 'never'} true")
    data_for = []
    for target in (0, 1):
        levels = [level for level in (0, 1) if evaluate(info.function, {data: level}) == target]
        if len(levels) != 1:
            raise ThreeStateError(f"{where}: function {info.function!r} is not {target} for exactly one level of {data}")
        data_for.append(levels[0])
    return ThreeStateCell(info.name, info.output, data, enable, floating[0], tuple(data_for))


def three_state_cells(cells):
    """Every cell with a three_state expression, in the table's order. None at all fails."""
    found = [three_state_cell(info) for info in cells.values() if info.three_state]
    if not found:
        raise ThreeStateError("cells/cells.csv lists no cell with a three_state output")
    return found


# LIBERTY
def text_of(value):
    """An attribute's text: a quoted string without its quotes, anything else as printed."""
    return str(getattr(value, "value", value)).strip().strip('"')


def read_library(path):
    path = Path(path)
    if not path.is_file():
        raise ThreeStateError(f"{display_path(path)}: no Liberty, `make lib` writes it")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:  # the parser raises its own error types for garbled text
        raise ThreeStateError(f"{display_path(path)}: not understood: {str(error).splitlines()[0]}") from None


def check_definition(library, where):
    """The library comment must hold DEFINITION and each of ENABLE_DEFINITIONS, a line continued with a
    backslash and runs of white space taken as one space."""
    comment = library.get("comment")
    if comment is None:
        raise ThreeStateError(f"{where}: no library comment, so no three_state_disable or three_state_enable "
                              "definition")
    text = " ".join(text_of(comment).replace("\\\n", " ").split())
    for kind, definition in [("three_state_disable", DEFINITION)] + [("three_state_enable", definition)
                                                                       for definition in ENABLE_DEFINITIONS]:
        if " ".join(definition.split()) not in text:
            raise ThreeStateError(f"{where}: the library comment does not hold the {kind} definition that "
                                  f"adsel.three_state simulates: {definition!r}")


def number_of(group, name, where):
    value = group.get(name)
    try:
        return float(text_of(value))
    except (TypeError, ValueError):
        raise ThreeStateError(f"{where}: {name} is {'missing' if value is None else repr(text_of(value))}") from None


# library attributes that the figures and the benches rely on
THRESHOLDS = {"input_threshold_pct_rise": 50, "input_threshold_pct_fall": 50,
              "slew_lower_threshold_pct_rise": 20, "slew_lower_threshold_pct_fall": 20,
              "slew_upper_threshold_pct_rise": 80, "slew_upper_threshold_pct_fall": 80,
              "slew_derate_from_library": 1.0}


def check_library(library, corner, where):
    """Definition first, then the name, units, thresholds, voltage and temperature of the corner."""
    check_definition(library, where)
    name = f"{LIBRARY}__{corner.name}"
    if not library.args or text_of(library.args[0]) != name:
        raise ThreeStateError(f"{where}: library {text_of(library.args[0]) if library.args else 'with no name'}, "
                              f"not {name}")
    if text_of(library.get("time_unit")) != "1ns":
        raise ThreeStateError(f"{where}: time_unit is {text_of(library.get('time_unit'))!r}, not '1ns'")
    unit = library.get("capacitive_load_unit")
    if not isinstance(unit, list) or len(unit) != 2 or text_of(unit[1]).lower() != "pf" or float(unit[0]) != 1.0:
        raise ThreeStateError(f"{where}: capacitive_load_unit is {unit}, not (1, pf)")
    for attribute, value in THRESHOLDS.items():
        if number_of(library, attribute, where) != value:
            raise ThreeStateError(f"{where}: {attribute} is {number_of(library, attribute, where):g}, not {value:g}")
    if not math.isclose(number_of(library, "nom_voltage", where), corner.vdd, abs_tol=1e-9):
        raise ThreeStateError(f"{where}: nom_voltage {number_of(library, 'nom_voltage', where):g} V at {corner.name}")
    if not math.isclose(number_of(library, "nom_temperature", where), corner.temp, abs_tol=1e-9):
        raise ThreeStateError(f"{where}: nom_temperature {number_of(library, 'nom_temperature', where):g} C "
                              f"at {corner.name}")


def output_pin(library, cell, where):
    cells = [group for group in library.get_groups("cell") if group.args and text_of(group.args[0]) == cell.name]
    if len(cells) != 1:
        raise ThreeStateError(f"{where}: {len(cells)} cell groups {cell.name}")
    pins = [group for group in cells[0].get_groups("pin") if group.args and text_of(group.args[0]) == cell.output]
    if len(pins) != 1:
        raise ThreeStateError(f"{where}: {cell.name} has {len(pins)} pin groups {cell.output}")
    return pins[0]


@dataclass(frozen=True)
class DisablePoint:
    """The three_state_disable tables at (4, 4): input slew in ns, the load outside the cell in pF (the
    table's load index less Z's own capacitance), delays in ns."""
    slew_ns: float
    load_pf: float
    rise_ns: float
    fall_ns: float


# the three_state_enable tables, each with the edge of Z it times, delays before slews
ENABLE_TABLES = {"cell_rise": 1, "cell_fall": 0, "rise_transition": 1, "fall_transition": 0}


@dataclass(frozen=True)
class EnablePoint:
    """The three_state_enable tables at (4, 4): input slew in ns, the load outside the cell in pF (the
    table's load index less Z's own capacitance), and each table's value in ns."""
    slew_ns: float
    load_pf: float
    values: dict  # {table: ns}


def timing_arc(library, cell, timing_type, where):
    """The output's one timing group of this type from the enable pin."""
    pin = output_pin(library, cell, where)
    arcs = [group for group in pin.get_groups("timing")
            if text_of(group.get("timing_type")) == timing_type and text_of(group.get("related_pin")) == cell.enable]
    if len(arcs) != 1:
        raise ThreeStateError(f"{where}: {cell.name} {cell.output} has {len(arcs)} {timing_type} arcs from "
                              f"{cell.enable}")
    return arcs[0]


def middle_points(library, cell, timing_type, kinds, where, own_pf):
    """(slew in ns, load outside the cell in pF, {kind: value in ns}) at (4, 4) of each table, which
    must share their indices there. own_pf is Z's capacitance, which the timing index holds beside the
    load outside the cell."""
    arc = timing_arc(library, cell, timing_type, where)
    point = {}
    for kind in kinds:
        table = f"{where}: {cell.name} {cell.enable} to {cell.output} {timing_type} {kind}"
        tables = arc.get_groups(kind)
        if len(tables) != 1:
            raise ThreeStateError(f"{table}: {len(tables)} tables")
        try:
            index_1 = [float(v) for v in tables[0].get_array("index_1").flatten()]
            index_2 = [float(v) for v in tables[0].get_array("index_2").flatten()]
            values = tables[0].get_array("values")
        except (KeyError, TypeError, ValueError, AttributeError):
            raise ThreeStateError(f"{table}: index_1, index_2 or values missing or not understood") from None
        if (len(index_1), len(index_2), values.shape) != (TABLE_SIZE, TABLE_SIZE, (TABLE_SIZE, TABLE_SIZE)):
            raise ThreeStateError(f"{table}: not {TABLE_SIZE} x {TABLE_SIZE}")
        point[kind] = (index_1[MIDDLE], index_2[MIDDLE], float(values[MIDDLE][MIDDLE]))
    if len({point[kind][:2] for kind in kinds}) != 1:
        raise ThreeStateError(f"{where}: {cell.name} {timing_type} {', '.join(kinds)} differ in their index at (4, 4)")
    slew, total, _ = point[kinds[0]]
    if not (slew > 0 and total > own_pf):
        raise ThreeStateError(f"{where}: {cell.name} {timing_type} at (4, 4): slew {slew} ns, load index "
                              f"{total} pF, not above {cell.output}'s own {own_pf} pF")
    return slew, total - own_pf, {kind: point[kind][2] for kind in kinds}


def disable_point(library, cell, where, own_pf):
    slew, load, values = middle_points(library, cell, "three_state_disable", ("cell_rise", "cell_fall"), where,
                                       own_pf)
    return DisablePoint(slew, load, values["cell_rise"], values["cell_fall"])


def enable_point(library, cell, where, own_pf):
    return EnablePoint(*middle_points(library, cell, "three_state_enable", tuple(ENABLE_TABLES), where, own_pf))


def output_capacitance(library, cell, where):
    """The output pin's capacitance in pF, which on a three-state output is the driver-off one."""
    value = number_of(output_pin(library, cell, where), "capacitance", f"{where}: {cell.name} {cell.output}")
    if not value > 0:
        raise ThreeStateError(f"{where}: {cell.name} {cell.output} capacitance is {value:g} pF")
    return value


# COMPARISON
@dataclass(frozen=True)
class Row:
    """One figure of one cell at one corner, Liberty against our simulation."""
    cell: str
    corner: str
    figure: str
    unit: str
    liberty: float
    simulated: float
    limit: float
    condition: str

    @property
    def difference(self):
        return self.liberty - self.simulated

    @property
    def passed(self):
        return abs(self.difference) <= self.limit

    def line(self):
        return (f"{self.cell} {self.corner} {self.figure}: Liberty {self.liberty:.2f} {self.unit}, simulated "
                f"{self.simulated:.2f} {self.unit}, difference {self.difference:+.2f} {self.unit}, limit "
                f"{self.limit:.2f} {self.unit} ({self.condition}): {'pass' if self.passed else 'FAIL'}")


def delay_limit_ps(simulated_ps):
    return max(DELAY_LIMIT_PERCENT / 100 * abs(simulated_ps), DELAY_FLOOR_PS)


def capacitance_limit_ff(simulated_ff):
    return CAPACITANCE_LIMIT_PERCENT / 100 * abs(simulated_ff)


@dataclass(frozen=True)
class Simulated:
    """Our figures of one cell at one corner. Delays and slews in ps, levels in V, capacitance in fF;
    any part may be None where its check did not run."""
    rise_ps: float = None
    fall_ps: float = None
    held: tuple = None  # Z's level held low, then high, before the disable edge
    charges: tuple = None  # ((data level, "up" or "down", fF), ...)
    enable: dict = None  # {three_state_enable table: ps}
    pulled: tuple = None  # Z's level before the enable edge that raises it, then before the one that lowers it

    @property
    def capacitance_ff(self):
        return sum(c for _, _, c in self.charges) / len(self.charges)


def disable_rows(point, corner, cell, simulated):
    condition = f"slew {point.slew_ns * 1e3:.3f} ps, load {point.load_pf * 1e3:.4f} fF"
    rows = []
    for figure, liberty_ns, ours in (("three_state_disable cell_rise (0 to Z)", point.rise_ns, simulated.rise_ps),
                                     ("three_state_disable cell_fall (1 to Z)", point.fall_ns, simulated.fall_ps)):
        if ours is None:
            raise ThreeStateError(f"{cell.name} {corner.name}: no simulated {figure}")
        rows.append(Row(cell.name, corner.name, figure, "ps", liberty_ns * 1e3, ours, delay_limit_ps(ours), condition))
    return rows


def enable_rows(point, corner, cell, simulated):
    condition = f"slew {point.slew_ns * 1e3:.3f} ps, load {point.load_pf * 1e3:.4f} fF"
    rows = []
    for kind, edge in ENABLE_TABLES.items():
        figure = f"three_state_enable {kind} (Z to {edge})"
        ours = (simulated.enable or {}).get(kind)
        if ours is None:
            raise ThreeStateError(f"{cell.name} {corner.name}: no simulated {figure}")
        rows.append(Row(cell.name, corner.name, figure, "ps", point.values[kind] * 1e3, ours, delay_limit_ps(ours),
                        condition))
    return rows


def capacitance_row(capacitance_pf, corner, cell, simulated):
    if not simulated.charges:
        raise ThreeStateError(f"{cell.name} {corner.name}: no simulated capacitance")
    ours = simulated.capacitance_ff
    return Row(cell.name, corner.name, f"{cell.output} capacitance, driver off", "fF", capacitance_pf * 1e3, ours,
               capacitance_limit_ff(ours), f"{cell.enable}={cell.disabled}, no load, {CHARGE_CURRENT_A * 1e6:g} uA, "
                                           f"mean of {cell.data}=0 and 1, up and down")


@dataclass(frozen=True)
class LibertyFigures:
    point: DisablePoint
    capacitance_pf: float
    enable: EnablePoint = None


def liberty_figures(library, corner, cells, where):
    """{cell name: LibertyFigures} after the library's own checks; the first problem fails."""
    check_library(library, corner, where)
    figures = {}
    for cell in cells:
        own = output_capacitance(library, cell, where)
        figures[cell.name] = LibertyFigures(disable_point(library, cell, where, own), own,
                                            enable_point(library, cell, where, own))
    return figures


def judge(figures, corner, cell, simulated, checks=CHECKS):
    rows = []
    if "disable" in checks:
        rows += disable_rows(figures.point, corner, cell, simulated)
    if "enable" in checks:
        rows += enable_rows(figures.enable, corner, cell, simulated)
    if "capacitance" in checks:
        rows.append(capacitance_row(figures.capacitance_pf, corner, cell, simulated))
    return rows


# DECK
@dataclass(frozen=True)
class Run:
    """One transient: the disable edge it holds, the enable edge and the charge bench's data level."""
    name: str
    held: int  # the level at which the enabled cell holds Z
    charge_data: int
    enable_to: int  # the level to which the enable edge takes Z


RUNS = (Run("rise", 0, 0, 1), Run("fall", 1, 1, 0))


def ramp_ps(point):
    return point.slew_ns * 1e3 * RAMP_PER_SLEW


def stop_ps(checks, figures):
    ends = []
    if "disable" in checks:
        ends.append(EDGE_START_PS + ramp_ps(figures.point) + PHASE_PS)
    if "enable" in checks:
        ends.append(ENABLE_START_PS + ramp_ps(figures.enable) + PHASE_PS)
    if "capacitance" in checks:
        ends.append(3 * PHASE_PS)
    return max(ends)


def current_pwl():
    """Down, up and down again, each phase at full current after a short edge."""
    points = [(0.0, -1)]
    for phase, sign in ((1, 1), (2, -1)):
        start = phase * PHASE_PS
        points += [(start, -sign), (start + CURRENT_EDGE_PS, sign)]
    return " ".join(f"{time:.4f}p {sign * CHARGE_CURRENT_A * 1e6:g}u" for time, sign in points)


def columns(checks):
    """The waveform columns after time, by wrdata's names."""
    names = []
    if "disable" in checks:
        names += ["v(d_z)", "v(d_enable)"]
    if "enable" in checks:
        names += ["v(e_z)", "v(e_enable)"]
    if "capacitance" in checks:
        names.append("v(c_z)")
    return names


def instance(name, cell, ports, prefix):
    nets = {cell.data: f"{prefix}_data", cell.enable: f"{prefix}_enable", cell.output: f"{prefix}_z",
            **{supply: supply.lower() for supply in SUPPLIES}}
    return f"x{name} {' '.join(nets[port] for port in ports)} {cell.name}"


def deck_text(cell, corner, figures, ports, netlist, models, checks=CHECKS):
    vdd = corner.vdd
    point, enable = figures.point, figures.enable
    first = RUNS[0]
    lines = [f"* three_state: {cell.name}, {describe(corner)}",
             "",
             "* MODELS AND CELL",
             f'.lib "{models}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             ".option method=gear reltol=1e-4",
             "",
             "* SUPPLIES",
             f"vvpwr vpwr 0 {vdd:g}", f"vvpb vpb 0 {vdd:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"]
    if "disable" in checks:
        enabled, disabled = (1 - cell.disabled) * vdd, cell.disabled * vdd
        start, end = EDGE_START_PS, EDGE_START_PS + ramp_ps(point)
        lines += ["",
                  f"* DISABLE BENCH: slew {point.slew_ns * 1e3:.3f} ps, load {point.load_pf * 1e3:.4f} fF",
                  f"* {cell.enable} is a straight ramp of slew / 0.6 from enabled to disabled",
                  f"vd_data d_data 0 dc {cell.data_for[first.held] * vdd:g}",
                  f"vd_enable d_enable 0 pwl(0 {enabled:g} {start:.4f}p {enabled:g} {end:.4f}p {disabled:g})",
                  f"vd_pull d_pull 0 dc {(1 - first.held) * vdd:g}",
                  instance("disable", cell, ports, "d"),
                  f"rd_pull d_z d_pull {PULL_OHMS:g}",
                  f"cd_load d_z 0 {point.load_pf * 1e3:.6f}f"]
    if "enable" in checks:
        enabled, disabled = (1 - cell.disabled) * vdd, cell.disabled * vdd
        history_end = HISTORY_START_PS + HISTORY_SLEW_PS * RAMP_PER_SLEW
        on, off = history_end + PULL_AFTER_PS, ENABLE_START_PS - PULL_BEFORE_PS
        start, end = ENABLE_START_PS, ENABLE_START_PS + ramp_ps(enable)
        lines += ["",
                  f"* ENABLE BENCH: slew {enable.slew_ns * 1e3:.3f} ps, load {enable.load_pf * 1e3:.4f} fF",
                  f"* {cell.enable} disables the driving cell by a quick edge, then enables it by a straight ramp "
                  "of slew / 0.6",
                  f"ve_data e_data 0 dc {cell.data_for[first.enable_to] * vdd:g}",
                  f"ve_enable e_enable 0 pwl(0 {enabled:g} {HISTORY_START_PS:.4f}p {enabled:g} {history_end:.4f}p "
                  f"{disabled:g} {start:.4f}p {disabled:g} {end:.4f}p {enabled:g})",
                  "* the pull switch turns at the middle of each 1 ps step of its control",
                  f".model pullswitch sw vt=0.5 vh=0 ron={HISTORY_PULL_OHMS:g} roff=1e12",
                  f"ve_pull e_pull 0 dc {(1 - first.enable_to) * vdd:g}",
                  f"ve_switch e_switch 0 pwl(0 0 {on - 0.5:.4f}p 0 {on + 0.5:.4f}p 1 {off - 0.5:.4f}p 1 "
                  f"{off + 0.5:.4f}p 0)",
                  instance("enable", cell, ports, "e"),
                  "se_pull e_z e_pull e_switch 0 pullswitch",
                  f"ce_load e_z 0 {enable.load_pf * 1e3:.6f}f"]
    if "capacitance" in checks:
        lines += ["",
                  f"* CHARGE BENCH: {cell.enable} disabled, no load, {CHARGE_CURRENT_A * 1e6:g} uA into Z",
                  f"vc_data c_data 0 dc {first.charge_data * vdd:g}",
                  f"vc_enable c_enable 0 dc {cell.disabled * vdd:g}",
                  instance("charge", cell, ports, "c"),
                  f"ic_z 0 c_z pwl({current_pwl()})"]
    stop = f"{stop_ps(checks, figures):.0f}p"
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, run in enumerate(RUNS):
        if index:
            lines.append(f"* {run.name}: the other level")
            if "disable" in checks:
                lines += [f"alter vd_data dc = {cell.data_for[run.held] * vdd:g}",
                          f"alter vd_pull dc = {(1 - run.held) * vdd:g}"]
            if "enable" in checks:
                lines += [f"alter ve_data dc = {cell.data_for[run.enable_to] * vdd:g}",
                          f"alter ve_pull dc = {(1 - run.enable_to) * vdd:g}"]
            if "capacitance" in checks:
                lines.append(f"alter vc_data dc = {run.charge_data * vdd:g}")
        lines += [f"tran {STEP_PS:g}p {stop} 0 {STEP_PS:g}p",
                  f"wrdata {run.name}.txt {' '.join(columns(checks))}",
                  f"let rows_{run.name} = length(time)",
                  f"print rows_{run.name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# WAVEFORMS
@dataclass(frozen=True)
class Waveform:
    times: list
    values: dict  # {column: [volts]}


def read_waveform(path, names, rows=None):
    """wrdata's table with one time column: the header must name time and then each column, and every
    row hold that many numbers. rows, where given, is the count the log printed."""
    path = Path(path)
    if not path.is_file():
        raise ThreeStateError(f"{display_path(path)}: no waveform")
    lines = path.read_text().splitlines()
    header = lines[0].split() if lines else []
    if header != ["time", *names]:
        raise ThreeStateError(f"{display_path(path)}:1: columns {' '.join(header) or 'none'}, "
                              f"not time {' '.join(names)}")
    table = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise ThreeStateError(f"{display_path(path)}:{number}: not a row of numbers") from None
        if len(row) != len(header) or not all(map(math.isfinite, row)):
            raise ThreeStateError(f"{display_path(path)}:{number}: not {len(header)} finite numbers")
        if table and row[0] < table[-1][0]:
            raise ThreeStateError(f"{display_path(path)}:{number}: time goes back")
        table.append(row)
    if len(table) < 2:
        raise ThreeStateError(f"{display_path(path)}: fewer than two rows")
    if rows is not None and len(table) != rows:
        raise ThreeStateError(f"{display_path(path)}: {len(table)} rows where ngspice wrote {rows:.0f}")
    return Waveform([row[0] for row in table], {name: [row[k] for row in table] for k, name in enumerate(names, 1)})


def crossing(times, values, level, rising, after, what, last=False):
    """The first time at or after `after` that values cross level in the given direction, or with
    last the last such time, interpolated linearly. None fails."""
    steps = range(len(times) - 1, 0, -1) if last else range(1, len(times))
    for k in steps:
        if times[k - 1] < after:
            continue
        low, high = values[k - 1], values[k]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return times[k - 1] + (level - low) * (times[k] - times[k - 1]) / (high - low)
    raise ThreeStateError(f"{what} never {'rises' if rising else 'falls'} through {level:.4f} V after "
                          f"{after * 1e12:.1f} ps")


def level_before(times, values, when):
    """The last value at or before a time."""
    earlier = [k for k, t in enumerate(times) if t <= when]
    if not earlier:
        raise ThreeStateError(f"no sample before {when * 1e12:.1f} ps")
    return values[earlier[-1]]


def disable_delay(wave, run, cell, vdd, what):
    """(delay in ps, held level in V): from the enable's 50 % crossing to Z moving 10 % of vdd from
    the level it was held at just before the enable's edge."""
    start = EDGE_START_PS * 1e-12
    times, z = wave.times, wave.values["v(d_z)"]
    held = level_before(times, z, start)
    if (held < vdd / 2) != (run.held == 0):
        raise ThreeStateError(f"{what}: Z is {held:.3f} V before the edge, where the enabled cell should hold "
                              f"it {'low' if run.held == 0 else 'high'}")
    enable = crossing(times, wave.values["v(d_enable)"], ENABLE_SHARE * vdd, cell.disabled == 1, start,
                      f"{what}: {cell.enable}")
    target = held + (MOVE_SHARE * vdd if run.held == 0 else -MOVE_SHARE * vdd)
    moved = crossing(times, z, target, run.held == 0, start, f"{what}: Z")
    return (moved - enable) * 1e12, held


def enable_figures(wave, run, cell, vdd, what):
    """({table: ps}, pulled level in V): the delay from the enable's 50 % crossing to Z's last 50 %
    crossing, and Z's slew between its last 20 % and 80 % crossings, after Z was pulled to the other
    rail."""
    start = ENABLE_START_PS * 1e-12
    times, z = wave.times, wave.values["v(e_z)"]
    rising = run.enable_to == 1
    pulled = level_before(times, z, start)
    if (pulled < vdd / 2) != rising:
        raise ThreeStateError(f"{what}: Z is {pulled:.3f} V before the enable edge, where the pull should hold it "
                              f"{'low' if rising else 'high'}")
    goal = run.enable_to * vdd
    if abs(z[-1] - goal) > SETTLED_SHARE * vdd:
        raise ThreeStateError(f"{what}: Z ends at {z[-1]:.3f} V, not within {SETTLED_SHARE * 100:g} % of vdd of "
                              f"{goal:g} V")
    enable = crossing(times, wave.values["v(e_enable)"], ENABLE_SHARE * vdd, cell.disabled == 0, start,
                      f"{what}: {cell.enable}")
    middle, low, high = (crossing(times, z, share * vdd, rising, start, f"{what}: Z", last=True)
                         for share in (ENABLE_SHARE, SLEW_LOW_SHARE, SLEW_HIGH_SHARE))
    slew = (high - low) if rising else (low - high)
    if not slew > 0:
        raise ThreeStateError(f"{what}: Z's last 20 % and 80 % crossings are in the wrong order")
    delay_kind, slew_kind = (kind for kind, edge in ENABLE_TABLES.items() if edge == run.enable_to)
    return {delay_kind: (middle - enable) * 1e12, slew_kind: slew * 1e12}, pulled


def charge_capacitances(wave, vdd, what):
    """[(up or down, fF), ...]: the time Z takes from 0 V to vdd while the current pushes it up, and from
    vdd to 0 V while it pulls it down, each crossing at full current. C = I t / vdd."""
    times, z = wave.times, wave.values["v(c_z)"]
    found = []
    for name, phase, rising in (("up", 1, True), ("down", 2, False)):
        start, end = phase * PHASE_PS * 1e-12, (phase + 1) * PHASE_PS * 1e-12
        first, last = (0.0, vdd) if rising else (vdd, 0.0)
        leaving = crossing(times, z, first, rising, start, f"{what}: Z")
        arriving = crossing(times, z, last, rising, leaving, f"{what}: Z")
        if leaving < start + CURRENT_EDGE_PS * 1e-12 or arriving > end:
            raise ThreeStateError(f"{what}: Z goes {name} from {first:g} to {last:g} V between "
                                  f"{leaving * 1e12:.1f} and {arriving * 1e12:.1f} ps, not within the full "
                                  f"current of {start * 1e12 + CURRENT_EDGE_PS:.0f} to {end * 1e12:.0f} ps")
        found.append((name, CHARGE_CURRENT_A * (arriving - leaving) / vdd * 1e15))
    return found


# RUNS
def netlist_ports(cell, netlist_dir=NETLIST_DIR, gds_dir=GDS_DIR):
    """The netlist and its port order, which must be the cell's pins and supplies."""
    path = Path(netlist_dir) / f"{cell.name}.spice"
    if not path.is_file():
        raise ThreeStateError(f"{display_path(path)}: no netlist, `make extracted` writes it")
    match = re.search(rf"^\.subckt\s+{re.escape(cell.name)}\s+(.*)$", path.read_text(), re.M | re.I)
    ports = tuple(match.group(1).split()) if match else ()
    expected = {cell.data, cell.enable, cell.output, *SUPPLIES}
    if set(ports) != expected or len(ports) != len(expected):
        raise ThreeStateError(f"{display_path(path)}: ports of {cell.name} are {' '.join(ports) or 'none'}, "
                              f"the bench needs {' '.join(sorted(expected))}")
    layout = Path(gds_dir) / f"{cell.name}.gds"
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise ThreeStateError(f"{display_path(path)}: older than {display_path(layout)}, "
                              "`make extracted` writes it again")
    return path, ports


def simulate(cell, corner, figures, ports, netlist, models, folder, checks, timeout):
    """One ngspice process with both runs; our figures of the cell at the corner."""
    what = f"{cell.name} {corner.name}"
    try:
        log = ngspice.simulate(what, deck_text(cell, corner, figures, ports, netlist, models, checks), folder,
                               timeout)
        rows = ngspice.read_figures(log, [f"rows_{run.name}" for run in RUNS])
    except ngspice.NgspiceError as error:
        raise ThreeStateError(str(error)) from None
    delays, held, charges, enable, pulled = {}, [], [], {}, []
    for run in RUNS:
        wave = read_waveform(Path(folder) / f"{run.name}.txt", columns(checks), rows[f"rows_{run.name}"])
        if "disable" in checks:
            delays[run.name], level = disable_delay(wave, run, cell, corner.vdd, f"{what} {run.name}")
            held.append(level)
        if "enable" in checks:
            found, level = enable_figures(wave, run, cell, corner.vdd, f"{what} enable {run.name}")
            enable.update(found)
            pulled.append(level)
        if "capacitance" in checks:
            charges += [(run.charge_data, name, farads)
                        for name, farads in charge_capacitances(wave, corner.vdd, f"{what} {cell.data}={run.charge_data}")]
    return Simulated(delays.get("rise"), delays.get("fall"), tuple(held) or None, tuple(charges) or None,
                     enable or None, tuple(pulled) or None)


def run_all(cells, figures, checks, jobs, timeout):
    """{(cell name, corner name): Simulated}: one process a cell and corner, up to jobs at once."""
    models = ngspice.models_path()
    work = {}
    for cell in cells:
        netlist, ports = netlist_ports(cell)
        for corner in CORNERS:
            work[cell.name, corner.name] = (cell, corner, figures[corner.name][cell.name], ports, netlist, models,
                                            RUN_DIR / corner.name / cell.short, checks, timeout)
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {key: pool.submit(simulate, *arguments) for key, arguments in work.items()}
        for key, future in futures.items():
            try:
                results[key] = future.result()
            except ThreeStateError as error:
                errors.append(str(error))
    if errors:
        raise ThreeStateError("\n".join(errors))
    return results


# REPORT
def figure_lines(rows):
    lines = ["| cell | corner | figure | condition | Liberty | simulated | difference | limit | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.cell} | {row.corner} | {row.figure} | {row.condition} | {row.liberty:.2f} {row.unit} "
                     f"| {row.simulated:.2f} {row.unit} | {row.difference:+.2f} {row.unit} | {row.limit:.2f} {row.unit} "
                     f"| {'pass' if row.passed else 'FAIL'} |")
    return lines


def detail_lines(cells, results):
    lines = ["| cell | corner | Z held low V | Z held high V | Z pulled low V | Z pulled high V | C up, data 0 fF "
             "| C down, data 0 fF | C up, data 1 fF | C down, data 1 fF |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell in cells:
        for corner in CORNERS:
            result = results[cell.name, corner.name]
            held = [f"{level:.3f}" for level in result.held] if result.held else ["-", "-"]
            held += [f"{level:.3f}" for level in result.pulled] if result.pulled else ["-", "-"]
            charges = {(data, name): farads for data, name, farads in result.charges or ()}
            charge = [f"{charges[key]:.3f}" if key in charges else "-"
                      for key in ((0, "up"), (0, "down"), (1, "up"), (1, "down"))]
            lines.append(f"| {cell.name} | {corner.name} | {' | '.join(held)} | {' | '.join(charge)} |")
    return lines


def header_lines(command, commit, seconds):
    return [
        "<!-- Generated by adsel/three_state.py (`make three-state`); do not edit. -->",
        "",
        "# Three-state outputs against a second simulation",
        "",
        f"Made by `make three-state` at commit {commit}, in {seconds:.0f} s. Its last step is `{command}`.",
        "",
    ]


def write_markdown(cells, rows, results, problems, command, commit, seconds, path=REPORT_MD):
    corners = ", ".join(f"{corner.name} ({describe(corner)})" for corner in CORNERS)
    lines = header_lines(command, commit, seconds) + [
        "We read the three_state_disable and three_state_enable arcs and the output capacitance of each cell",
        "with a three_state expression in cells/cells.csv from build/lib/CORNER/adsel_sc_dh__CORNER.lib, and",
        "simulate the extracted netlist build/extracted/CELL.spice again with ngspice and the kit's combined",
        f"models at {corners}. Each cell and corner is one ngspice process",
        "(build/three_state/CORNER/CELL/deck.sp) with two plain transients, one for each edge of Z. We find",
        "every crossing in Python from the waveforms that `wrdata` writes there.",
        "",
        "- Disable delay: the definition in the Liberty's library comment, which the check finds there",
        "  before it runs. The enabled cell holds Z with the load outside the cell and 10 kOhm to the other",
        "  rail, its data input at the level that drives Z. The enable pin is a straight ramp of slew / 0.6",
        "  from enabled to disabled. The delay runs from the enable's 50 % crossing to Z moving 10 % of vdd",
        "  from its level just before the ramp. cell_rise holds Z at 0, cell_fall at 1. The slew is the",
        "  tables' (4, 4) index. The load outside is their (4, 4) load index less Z's capacitance, which",
        "  the index holds as OpenSTA sums a net. Limit: 5 % of our figure or 2 ps, whichever is larger.",
        "- Enable delay and slew: the definitions in the library comment, which the check finds there",
        "  before it runs. The cell drives Z with the data of the edge to come, its enable falls back to the",
        "  disabled level by a 50 ps edge at 0.1 ns, and a 50 Ohm switch pulls Z to the other rail from",
        "  10 ps after that edge to 1 ps before the enable edge at 0.6 ns. The enable edge is a straight ramp",
        "  of slew / 0.6. The delay runs from the enable's 50 % crossing to Z's last 50 % crossing, the slew",
        "  from Z's last 20 % to its last 80 % crossing. cell_rise and rise_transition take Z to 1, cell_fall",
        "  and fall_transition to 0. The slew and the load outside are taken at (4, 4) as for the disable",
        "  delay. Limit: 5 % of our figure or 2 ps, whichever is larger.",
        f"- Output capacitance, driver off: the enable at its disabled level and no load. A current of "
        f"{CHARGE_CURRENT_A * 1e6:g} uA",
        "  pulls Z below 0 V, pushes it above vdd and pulls it below 0 V again. C = I t / vdd, t being the",
        "  time from 0 V to vdd and from vdd to 0 V at full current. The figure is the mean of both edges",
        "  with the data input at 0 and at 1. Limit: 10 % of our figure.",
        "",
        "## Figures",
        "",
    ]
    lines += figure_lines(rows)
    lines += ["", "## Held and pulled levels and each edge's capacitance", ""]
    lines += detail_lines(cells, results)
    write_report(path, lines, problems)


def write_failure(problems, command, commit, seconds, path):
    lines = header_lines(command, commit, seconds) + ["The check could not run."]
    write_report(path, lines, problems)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.three_state",
                                     description="three_state_disable delays, three_state_enable delays and slews "
                                                 "and driver-off output capacitance of the Liberty against a second "
                                                 "simulation")
    parser.add_argument("checks", nargs="*", metavar="CHECK", help="disable, enable or capacitance (default: all)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds for one run")
    parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    args = parser.parse_args(argv)
    unknown = [check for check in args.checks if check not in CHECKS]
    if unknown:
        parser.error(f"unknown check {', '.join(unknown)}: the checks are {', '.join(CHECKS)}")
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: at least one run at a time")
    checks = tuple(check for check in CHECKS if check in args.checks or not args.checks)
    command = " ".join(["python -m adsel.three_state"] + (argv if argv is not None else sys.argv[1:]))
    start = time.monotonic()
    try:
        try:
            cells = three_state_cells(load_cells())
        except CellTableError as error:
            raise ThreeStateError(str(error)) from None
        figures = {}
        for corner in CORNERS:
            path = liberty_path(corner)
            figures[corner.name] = liberty_figures(read_library(path), corner, cells, display_path(path))
        results = run_all(cells, figures, checks, args.jobs, args.timeout)
        rows = [row for cell in cells for corner in CORNERS
                for row in judge(figures[corner.name][cell.name], corner, cell, results[cell.name, corner.name], checks)]
    except (ThreeStateError, ngspice.NgspiceError) as error:
        problems = str(error).splitlines()
        write_failure(problems, command, commit_name(), time.monotonic() - start, Path(args.markdown))
        for line in problems:
            print(f"three_state: FAIL: {line}", file=sys.stderr)
        return 1
    problems = [row.line() for row in rows if not row.passed]
    write_markdown(cells, rows, results, problems, command, commit_name(), time.monotonic() - start,
                   Path(args.markdown))
    print("Three-state outputs, Liberty against a second simulation (python -m adsel.three_state)")
    for row in rows:
        print(row.line())
    for line in problems:
        print(f"three_state: FAIL: {line}", file=sys.stderr)
    print(f"three_state: report in {args.markdown}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
