import argparse
import itertools
import os
import pickle
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from adsel import kit, liberty_file, ngspice
from adsel.cells import CellTableError, expression_names, load_cells
from adsel.cells import evaluate as expression_value
from adsel.corners import Corner, CornerError, load_corners
from adsel.kit import KitError
from adsel.template import ROOT, display_path, write_whole

NETLIST_DIR = ROOT / "build" / "extracted"
LEF_DIR = ROOT / "build" / "lef"
RUN_DIR = ROOT / "build" / "char"
LIB_DIR = ROOT / "build" / "lib"
# every run's results, from which --rewrite writes the Liberty again
MEASUREMENTS = RUN_DIR / "measurements.pickle"
LIBRARY = "adsel_sc_dh"
SUPPLIES = {"VPWR": 1, "VPB": 1, "VGND": 0, "VNB": 0}
TIMEOUT_SECONDS = 1800
# five points of the 7 x 7 grid at which every side state is tried (0-based)
SCREEN = ((0, 0), (0, 6), (3, 3), (6, 0), (6, 6))
# the order in which they pick the states to sweep: the middle first
SCREEN_ORDER = (2, 0, 1, 3, 4)
# A state slower than every swept one by no more than this share of (delay + ramp / 2), plus the
# floor, is not swept: a tenth of the arcs check's 2 ps, a twentieth of its 5 %.
SCREEN_SHARE = 0.0025
SCREEN_FLOOR = 0.2e-12
# the slew of edges that only set a state up, and the settling allowed after every edge
QUICK_SLEW = 50e-12
# the gmin of the leakage operating points, in S
LEAKAGE_GMIN = 1e-15
EDGE_START = 0.1e-9
# An enable arc's cell first drives Z with the same data, is disabled by a quick edge at
# HISTORY_START, and has Z pulled to the other rail until just before its edge at ENABLE_START, so
# that its inner nodes hold what a bus handover leaves there.
HISTORY_START = 0.1e-9
ENABLE_START = 0.6e-9
# a straight ramp takes slew / 0.6 from 0 to 100 %, the slew being 20 to 80 %
RAMP_PER_SLEW = 1 / 0.6
# the output must end within this share of vdd of its rail
SETTLED_SHARE = 0.02
# a three-state output is pulled to its starting rail through this switch until the edge
PULL_ON_OHMS = 50.0
# three_state_disable: the pull that the cell holds off, and the move that ends the delay
DISABLE_PULL_OHMS = 10e3
DISABLE_MOVE_SHARE = 0.1
DEFINITIONS = (
    "delays run from the input's 50 % crossing to the output's last 50 % crossing and slews from 20 to 80 % "
    "of vdd, with a straight input ramp; index_1 is the input slew (20 to 80 %); index_2 is the net's total "
    "capacitance as OpenSTA sums it, which in a timing table of a three-state output is the load outside the "
    "cell plus the output's own capacitance, and elsewhere the load outside the cell; a combinational or "
    "disable arc's edge starts from the DC operating point of the input state before it; each delay is "
    "that of the slowest side state, found at five points of the grid, and each slew is that of the state "
    "whose delay is kept; "
    "a select has one arc of each sense; an enable arc's cell first drives Z with the same data, is "
    "disabled by a 50 ps edge at 0.1 ns, and has Z pulled to the other rail through 50 Ohm from 10 ps "
    "after that edge to 1 ps before the enable edge at 0.6 ns; "
    "rise_power is the energy drawn from VPWR and VPB less the load's C vdd^2, fall_power the energy drawn "
    "from them, each less the standing current of the state before, a select's the mean of its two arcs; "
    "leakage is VPWR and VPB's DC power at gmin 1e-15 S; "
    "an input's capacitance is its charge over vdd through an edge, the mean of each edge with the output "
    "switching and standing, taking for each start level the first input state with the output switching "
    "and the first with it standing (inputs in cells.csv order, the first the most significant bit, an "
    "edge with a three-state output disabled before or after it counting as standing), with a 50 ps edge "
    "and the grid's first load outside the cell; "
    "a three-state output's capacitance is its charge over vdd with the driver off; "
    "three_state_disable: Z is held at its driven level by the enabled cell, with the load outside the cell "
    "and 10 kOhm from Z to the other rail; the delay runs from the enable pin's 50 % crossing to Z moving "
    "10 % of vdd from that level; cell_rise is 0 to Z, cell_fall is 1 to Z; its transition tables are 0, "
    "as Z's slew after the cell lets go is the net's other driver's")


class CharacteriseError(RuntimeError):
    pass


# LOGIC
def evaluate(expression, levels):
    try:
        return expression_value(expression, levels)
    except ValueError as error:
        raise CharacteriseError(f"cannot evaluate Liberty expression '{expression}': {error}") from None


@dataclass(frozen=True)
class Case:
    """One input edge: every input's level before it, the pin that moves, and the output's edge (1 rise,
    0 fall; for a disable arc 1 is 0 to Z and 0 is 1 to Z)."""
    levels: tuple  # ((pin, level), ...) in the cell's input order
    pin: str
    edge: int

    @property
    def start(self):
        return dict(self.levels)[self.pin]

    def label(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels)


@dataclass(frozen=True)
class Arc:
    cell: str
    output: str
    pin: str
    kind: str  # combinational, three_state_enable or three_state_disable
    sense: str
    cases: tuple
    split: bool = False  # one of the two arcs of a pin that moves the output both ways

    @property
    def name(self):
        if self.split:
            return f"{self.pin}_{self.sense.split('_')[0]}"
        return self.pin + {"combinational": "", "three_state_enable": "_enable",
                           "three_state_disable": "_disable"}[self.kind]

    def edge_cases(self, edge):
        return [case for case in self.cases if case.edge == edge]


def arcs_of(info):
    """The arcs of a cell of cells/cells.csv, each with every input state that shows it."""
    enabling = set(expression_names(info.three_state)) if info.three_state else set()
    arcs = []
    for pin in info.inputs:
        kinds = {"combinational": []}
        if pin in enabling:
            kinds = {"combinational": [], "three_state_enable": [], "three_state_disable": []}
        for values in itertools.product((0, 1), repeat=len(info.inputs)):
            before = dict(zip(info.inputs, values))
            after = dict(before, **{pin: 1 - before[pin]})
            off_before = evaluate(info.three_state, before) if info.three_state else 0
            off_after = evaluate(info.three_state, after) if info.three_state else 0
            out_before, out_after = evaluate(info.function, before), evaluate(info.function, after)
            levels = tuple(before.items())
            if not off_before and not off_after and out_before != out_after:
                kinds["combinational"].append(Case(levels, pin, out_after))
            elif off_before and not off_after:
                kinds["three_state_enable"].append(Case(levels, pin, out_after))
            elif not off_before and off_after:
                kinds["three_state_disable"].append(Case(levels, pin, 1 - out_before))
        for kind, cases in kinds.items():
            if not cases:
                continue
            if kind == "combinational":
                # A pin that moves the output both ways, as a select does, gets one arc of each sense,
                # so that each table holds one input edge.
                positive = [case for case in cases if case.edge == 1 - case.start]
                negative = [case for case in cases if case.edge == case.start]
                groups = [("positive_unate", positive), ("negative_unate", negative)]
                split = bool(positive) and bool(negative)
            else:
                if any(case.start != cases[0].start for case in cases):
                    raise CharacteriseError(f"{info.name}: {pin} enables {info.output} on both edges")
                groups = [("positive_unate" if cases[0].start == 0 else "negative_unate", cases)]
                split = False
            for sense, chosen in groups:
                if not chosen:
                    continue
                if {case.edge for case in chosen} != {0, 1}:
                    raise CharacteriseError(f"{info.name}: the {kind} {sense} arc of {pin} shows one output edge only")
                arcs.append(Arc(info.name, info.output, pin, kind, sense, tuple(chosen), split))
    return arcs


# INDEX
@dataclass(frozen=True)
class Index:
    slews: tuple  # s, 20 to 80 %
    loads: tuple  # F, outside the cell
    hd_cell: str
    hd_pin_capacitance: float  # F, taken off hd's load index at a three-state output


def hd_index(info, corner):
    """The hd neighbour's delay index at the corner; at a three-state output the load index less hd's
    own pin capacitance, so that each point is the same load outside both cells."""
    try:
        text = kit.cell_text(kit.hd_liberty(corner.name), info.hd_neighbour)
        library = parse_liberty(text)
    except KitError as error:
        raise CharacteriseError(str(error)) from None
    except Exception as error:  # the parser raises its own error types for garbled text
        raise CharacteriseError(f"{info.hd_neighbour} at {corner.name}: not understood: {str(error).splitlines()[0]}") from None
    cell = library.get_groups("cell")[0]
    outputs = [pin for pin in cell.get_groups("pin") if str(pin.get("direction")).strip('"') == "output"]
    if len(outputs) != 1:
        raise CharacteriseError(f"{info.hd_neighbour} at {corner.name}: {len(outputs)} output pins")
    found = set()
    for timing in outputs[0].get_groups("timing"):
        for table in timing.get_groups("cell_rise") + timing.get_groups("cell_fall"):
            try:
                found.add((tuple(table.get_array("index_1").flatten()), tuple(table.get_array("index_2").flatten())))
            except (KeyError, TypeError, ValueError, AttributeError):
                continue
    if len(found) != 1:
        raise CharacteriseError(f"{info.hd_neighbour} at {corner.name}: {len(found)} different delay indices, one wanted")
    slews, loads = found.pop()
    if len(slews) != 7 or len(loads) != 7:
        raise CharacteriseError(f"{info.hd_neighbour} at {corner.name}: the delay index is not 7 x 7")
    own = float(outputs[0].get("capacitance", 0.0)) if info.three_state else 0.0
    loads = tuple(round((float(load) - own) * 1e-12, 18) for load in loads)
    if loads[0] <= 0:
        raise CharacteriseError(f"{info.hd_neighbour} at {corner.name}: its first load is not above its own pin capacitance")
    return Index(tuple(float(slew) * 1e-9 for slew in slews), loads, info.hd_neighbour, own * 1e-12)


# NETLIST
def netlist_ports(path, cell):
    """The port order of the cell's .subckt line in its extracted netlist."""
    try:
        text = Path(path).read_text()
    except OSError:
        raise CharacteriseError(f"{display_path(path)}: no extracted netlist (make extracted)") from None
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{display_path(path)}: no .subckt {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


# DECKS
def node(pin):
    return pin.lower()


def edge_start(kind):
    """When the measured edge begins."""
    return ENABLE_START if kind == "three_state_enable" else EDGE_START


def window(slew, load, corner, start=EDGE_START):
    """(stop, step) of one edge's transient: the ramp, then time to settle that grows with the load."""
    # A transient costs about the same at any length, since its longest step is a share of it, so the
    # window is generous: the end level check catches one that is still too short.
    settle = 1.0e-9 + load * (60e-9 / 1e-12) * (1.8 / corner.vdd) ** 2 * (2 if corner.process == "ss" else 1)
    stop = start + slew * RAMP_PER_SLEW + settle
    step = stop / 500
    return stop, step


def number(value):
    return f"{value:.6g}"


def deck_head(info, corner, ports, netlist, extra=(), start=EDGE_START, history=False):
    """Models, the cell and its sources; every input's level and the moving pin's start are parameters."""
    lines = [f"* adsel.characterise: {info.name} at {corner.name}",
             f'.lib "{ngspice.models_path()}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {number(corner.temp)}",
             # trtol 1 in place of 7 kept einvp_4 delays at tt within 1 ps of a run at a 40 times shorter step
             ".option method=gear reltol=1e-4 trtol=1",
             f".param vdd={number(corner.vdd)} slew=100p load=1f t0={number(start)} pull=0",
             f".param tpre={number(HISTORY_START)} quick={number(QUICK_SLEW * RAMP_PER_SLEW)}",
             ".param ramp='slew*" + number(RAMP_PER_SLEW) + "'"]
    lines += [f".param lev_{node(pin)}=0" for pin in info.inputs]
    lines += ["", "* SUPPLIES"]
    lines += [f"v{node(port)} {node(port)} 0 '{'vdd' if level else '0'}'" for port, level in SUPPLIES.items()]
    lines += ["", "* INPUTS", "* the pin whose move parameter is 1 ramps from its level to the other at t0"]
    if history:
        lines += ["* with pre 1 it starts at the other level and takes its own by a quick edge at tpre"]
    for pin in info.inputs:
        level, flip = f"lev_{node(pin)}", f"(1-2*lev_{node(pin)})"
        at, after = f"vdd*{level}", f"vdd*({level}+move_{node(pin)}*{flip})"
        if history:
            before = f"vdd*({level}+pre_{node(pin)}*{flip})"
            lines += [f".param move_{node(pin)}=0 pre_{node(pin)}=0",
                      f"v{node(pin)} {node(pin)} 0 pwl(0 '{before}' 'tpre' '{before}' 'tpre+quick' '{at}' "
                      f"'t0' '{at}' 't0+ramp' '{after}')"]
        else:
            lines += [f".param move_{node(pin)}=0",
                      f"v{node(pin)} {node(pin)} 0 pwl(0 '{at}' 't0' '{at}' 't0+ramp' '{after}')"]
    lines += ["", "* CELL AND LOAD", f"xdut {' '.join(node(port) for port in ports)} {info.name}",
              f"cload {node(info.output)} 0 'load'", *extra]
    return lines


def case_commands(info, case, slew, load, extra=(), history=False):
    commands = [f"alterparam slew={number(slew)}", f"alterparam load={number(load)}"]
    commands += [f"alterparam lev_{node(pin)}={level}" for pin, level in case.levels]
    commands += [f"alterparam move_{node(pin)}={int(pin == case.pin)}" for pin in info.inputs]
    if history:
        commands += [f"alterparam pre_{node(pin)}={int(pin == case.pin)}" for pin in info.inputs]
    return commands + list(extra) + ["reset"]


# ARC RUN
@dataclass
class Job:
    info: object
    corner: Corner
    arc: Arc = None  # None: the static job of leakage and capacitances
    index: Index = None
    ports: list = field(default_factory=list)
    netlist: Path = None
    result: object = None  # ArcResult or StaticResult, once run

    @property
    def label(self):
        return f"{self.info.name} {self.corner.name} {self.arc.name if self.arc else 'static'}"

    @property
    def folder(self):
        return RUN_DIR / self.corner.name / self.info.name / (self.arc.name if self.arc else "static")


def edge_measures(tag, info, corner, case_pin, stop, disable=None, start=EDGE_START):
    """Measures of one transient under names ending in tag: delay, slew, end level and supply charges."""
    out, half = node(info.output), corner.vdd / 2
    lines = []
    if disable is None:
        # the input's last crossing: an enable pin crosses first on its disabling edge
        lines += [f"meas tran d{tag} trig v({node(case_pin)}) val={number(half)} cross=LAST "
                  f"targ v({out}) val={number(half)} cross=LAST",
                  f"meas tran lo{tag} when v({out})={number(0.2 * corner.vdd)} cross=LAST",
                  f"meas tran hi{tag} when v({out})={number(0.8 * corner.vdd)} cross=LAST",
                  f"meas tran end{tag} find v({out}) at={number(stop * 0.999)}"]
        for port, level in SUPPLIES.items():
            if level:
                lines += [f"meas tran q{node(port)}{tag} integ i(v{node(port)}) from={number(start)} to={number(stop)}",
                          f"meas tran i{node(port)}{tag} find i(v{node(port)}) at={number(start)}"]
    else:
        # Z's level before the edge, then its move of the given share of vdd toward the pull
        lines += [f"meas tran z{tag} find v({out}) at={number(start)}",
                  f"let goal{tag} = z{tag} + {number(disable)}",
                  f"meas tran d{tag} trig v({node(case_pin)}) val={number(half)} cross=LAST "
                  f"targ v({out}) val=$&goal{tag} cross=1"]
    return lines


def edge_names(tag, disable=False):
    if disable:
        return [f"z{tag}", f"d{tag}"]
    names = [f"d{tag}", f"lo{tag}", f"hi{tag}", f"end{tag}"]
    for port, level in SUPPLIES.items():
        if level:
            names += [f"q{node(port)}{tag}", f"i{node(port)}{tag}"]
    return names


def arc_deck(job):
    """One ngspice session: every side state of each output edge at the five screen points, then the full
    grid of each state that is the slowest at one of them or more, chosen in ngspice."""
    info, corner, arc, index = job.info, job.corner, job.arc, job.index
    extra = []
    start, history = edge_start(arc.kind), arc.kind == "three_state_enable"
    if history:
        extra = [".model pullswitch sw vt=0.5 vh=0.1 ron=" + number(PULL_ON_OHMS) + " roff=1e12",
                 "vpullrail pullrail 0 'vdd*pull'",
                 "vpullon pullon 0 pwl(0 0 'tpre+quick+10p' 0 'tpre+quick+11p' 1 't0-2p' 1 't0-1p' 0)",
                 f"spull {node(info.output)} pullrail pullon 0 pullswitch"]
    elif arc.kind == "three_state_disable":
        extra = ["vpullrail pullrail 0 'vdd*pull'",
                 f"rpull {node(info.output)} pullrail {number(DISABLE_PULL_OHMS)}"]
    lines = deck_head(info, corner, job.ports, job.netlist, extra, start, history)
    # Each transient makes a new plot, and a vector of one plot is not seen from the next, so figures
    # that outlive their transient are kept in control variables (set), which every plot sees.
    control = [".control", "set num_threads=1"]
    names, screen_names = [], {}
    disable = arc.kind == "three_state_disable"
    for edge in (1, 0):
        side = "r" if edge else "f"
        cases = arc.edge_cases(edge)
        # an enabled output starts at the other rail; a disabled one is pulled toward it
        pull = [] if arc.kind == "combinational" else [
            f"alterparam pull={1 - edge if arc.kind == 'three_state_enable' else edge}"]
        move = (1 if edge else -1) * DISABLE_MOVE_SHARE * corner.vdd if disable else None
        if len(cases) > 1:
            # SCREEN
            for c, case in enumerate(cases):
                for p, (i, j) in enumerate(SCREEN):
                    slew, load = index.slews[i], index.loads[j]
                    stop, step = window(slew, load, corner, start)
                    tag = f"s{side}{c}p{p}"
                    control += case_commands(info, case, slew, load, pull, history)
                    control += [f"tran {number(step)} {number(stop)}"]
                    control += edge_measures(tag, info, corner, case.pin, stop, move, start)
                    control.append(f'set kept{tag} = "$&d{tag}"')
                    names += edge_names(tag, disable)
                    screen_names[(edge, c, p)] = f"d{tag}"
            # The slowest state at (4, 4) is swept, and any state that is slower than every swept one by
            # more than the slack at another screen point.
            control += [f"set win{side}{c} = 0" for c in range(len(cases))]
            for p in SCREEN_ORDER:
                ramp = index.slews[SCREEN[p][0]] * RAMP_PER_SLEW / 2
                control += [f"set top = $kepts{side}0p{p}", "set slowest = 0", "set have = -1"]
                for c in range(1, len(cases)):
                    control += [f"if $kepts{side}{c}p{p} > $top", f"set top = $kepts{side}{c}p{p}",
                                f"set slowest = {c}", "end"]
                for c in range(len(cases)):
                    control += [f"if $win{side}{c} > 0", f"if $kepts{side}{c}p{p} > $have",
                                f"set have = $kepts{side}{c}p{p}", "end", "end"]
                control += [f"let room = {number(SCREEN_SHARE)}*($top+{number(ramp)})+{number(SCREEN_FLOOR)}",
                            'set room = "$&room"', "if $top > $have + $room"]
                for c in range(len(cases)):
                    control += [f"if $slowest = {c}", f"set win{side}{c} = 1", "end"]
                control.append("end")
            for c in range(len(cases)):
                control.append(f"echo win{side}{c} = $win{side}{c}")
                names.append(f"win{side}{c}")
        # SWEEP
        for c, case in enumerate(cases):
            if len(cases) > 1:
                control.append(f"if $win{side}{c} > 0")
            for i, slew in enumerate(index.slews):
                for j, load in enumerate(index.loads):
                    stop, step = window(slew, load, corner, start)
                    tag = f"g{side}{c}x{i}{j}"
                    control += case_commands(info, case, slew, load, pull, history)
                    control += [f"tran {number(step)} {number(stop)}"]
                    control += edge_measures(tag, info, corner, arc.pin, stop, move, start)
            if len(cases) > 1:
                control.append("end")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", names, screen_names


@dataclass
class Table:
    delay: list   # 7 x 7, s
    slew: list = None
    energy: list = None  # J


@dataclass
class ArcResult:
    arc: Arc
    index: Index
    tables: dict  # {edge: Table}
    picked: dict  # {edge: [Case]}, the states swept
    transients: int
    cpu: float


def grid_names(arc, edge, case):
    """The figures of one state's full grid."""
    disable = arc.kind == "three_state_disable"
    side = "r" if edge else "f"
    return [name for i in range(7) for j in range(7) for name in edge_names(f"g{side}{case}x{i}{j}", disable)]


def read_arc(job, text, cpu, names, screen_names):
    """The tables of one arc run: at each grid point the slowest of the swept states, each figure read
    back and judged."""
    arc, index, corner = job.arc, job.index, job.corner
    disable = arc.kind == "three_state_disable"
    figures = ngspice.read_figures(text, names)
    tables, picked, transients = {}, {}, 0
    swept = {}
    for edge in (1, 0):
        side, cases = ("r" if edge else "f"), arc.edge_cases(edge)
        if len(cases) > 1:
            transients += len(cases) * len(SCREEN)
            wins = [c for c in range(len(cases)) if figures[f"win{side}{c}"] > 0.5]
            if not wins:
                raise CharacteriseError(f"{job.label}: ngspice swept no state of the {side} edge")
            # at each screen point the swept states must come within the slack of the slowest
            for p in range(len(SCREEN)):
                delays = [figures[screen_names[(edge, c, p)]] for c in range(len(cases))]
                slowest = max(range(len(cases)), key=lambda c: delays[c])
                have = max(delays[c] for c in wins)
                ramp = index.slews[SCREEN[p][0]] * RAMP_PER_SLEW / 2
                if delays[slowest] - have > SCREEN_SHARE * (delays[slowest] + ramp) + SCREEN_FLOOR:
                    raise CharacteriseError(f"{job.label}: ngspice did not sweep {cases[slowest].label()}, "
                                            f"{(delays[slowest] - have) * 1e12:.3g} ps slower than every swept "
                                            f"state at screen point {SCREEN[p]}")
        else:
            wins = [0]
        swept[edge] = wins
    figures.update(ngspice.read_figures(text, [name for edge in (1, 0) for c in swept[edge]
                                               for name in grid_names(arc, edge, c)]))
    for edge in (1, 0):
        side, cases = ("r" if edge else "f"), arc.edge_cases(edge)
        picked[edge] = [cases[c] for c in swept[edge]]
        delay, slew, energy = [], [], []
        for i in range(7):
            delay.append([]), slew.append([]), energy.append([])
            for j in range(7):
                start = edge_start(arc.kind)
                stop, _ = window(index.slews[i], index.loads[j], corner, start)
                tags = [f"g{side}{c}x{i}{j}" for c in swept[edge]]
                transients += len(tags)
                tag = max(tags, key=lambda tag: figures[f"d{tag}"])
                delay[i].append(figures[f"d{tag}"])
                if disable:
                    continue
                rail = corner.vdd * edge
                for each in tags:
                    if abs(figures[f"end{each}"] - rail) > SETTLED_SHARE * corner.vdd:
                        raise CharacteriseError(f"{job.label}: the output ends at {figures[f'end{each}']:.3g} V, "
                                                f"not at {rail:g} V, at grid point ({i + 1}, {j + 1})")
                slew[i].append(abs(figures[f"hi{tag}"] - figures[f"lo{tag}"]))
                drawn = 0.0
                for port, level in SUPPLIES.items():
                    if level:
                        charge = -figures[f"q{node(port)}{tag}"] + figures[f"i{node(port)}{tag}"] * (stop - start)
                        drawn += corner.vdd * charge
                energy[i].append(drawn - (index.loads[j] * corner.vdd ** 2 if edge else 0.0))
        tables[edge] = Table(delay, None if disable else slew, None if disable else energy)
    return ArcResult(arc, index, tables, picked, transients, cpu)


# STATIC RUN
def static_deck(job):
    """Leakage in every input state, each input's charge through both edges in every state, and a
    three-state output's charge with the driver off."""
    info, corner, index = job.info, job.corner, job.index
    out = node(info.output)
    extra = []
    if info.three_state:
        extra = [".param zmove=0 zlev=0 zon=0",
                 f"vz zdrive 0 pwl(0 'vdd*zlev' 't0' 'vdd*zlev' 't0+ramp' 'vdd*(zlev+zmove*(1-2*zlev))')",
                 f"rz {out} zdrive 'zon > 0.5 ? 1m : 1e15'"]
    lines = deck_head(info, corner, job.ports, job.netlist, extra)
    control, names = [".control", "set num_threads=1"], []
    states = list(itertools.product((0, 1), repeat=len(info.inputs)))
    # LEAKAGE
    # At ngspice's default gmin of 1e-12 S the conductances across the junctions carry more than the
    # devices leak, so the operating points take 1e-15 S. reset brings back the default, so the option
    # follows each reset, and the transients below run at the default after theirs.
    for s, values in enumerate(states):
        control += [f"alterparam lev_{node(pin)}={level}" for pin, level in zip(info.inputs, values)]
        control += ["reset", f"option gmin={number(LEAKAGE_GMIN)}", "op"]
        supply = " + ".join(f"i(v{node(port)})" for port, level in SUPPLIES.items() if level)
        control += [f"let leak{s} = -({supply})*{number(corner.vdd)}", f"print leak{s}"]
        names.append(f"leak{s}")
    # INPUT CHARGES
    # each pin's edge from each level, with the output switching and with it standing: the first state
    # of each kind in the table's order
    slew, load = QUICK_SLEW, index.loads[0]
    stop, step = window(slew, load, corner)
    control += [f"alterparam slew={number(slew)}", f"alterparam load={number(load)}"]
    charges = []
    for pin in info.inputs:
        kinds = {}
        for s, values in enumerate(states):
            levels = dict(zip(info.inputs, values))
            moved = dict(levels, **{pin: 1 - levels[pin]})
            off = [evaluate(info.three_state, state) if info.three_state else 0 for state in (levels, moved)]
            switches = not any(off) and evaluate(info.function, levels) != evaluate(info.function, moved)
            kinds.setdefault((levels[pin], switches), s)
        for (start, _), s in sorted(kinds.items()):
            values = states[s]
            control += [f"alterparam lev_{node(p)}={level}" for p, level in zip(info.inputs, values)]
            control += [f"alterparam move_{node(p)}={int(p == pin)}" for p in info.inputs]
            control += ["reset", f"tran {number(step)} {number(stop)}",
                        f"meas tran c{node(pin)}{s} integ i(v{node(pin)}) from=0 to={number(stop)}"]
            names.append(f"c{node(pin)}{s}")
            charges.append((pin, s, start))
    # DRIVER-OFF OUTPUT CHARGE
    off = []
    if info.three_state:
        # no load: the charge is the cell's own
        control += [f"alterparam move_{node(p)}=0" for p in info.inputs] + ["alterparam load=0"]
        for s, values in enumerate(states):
            if not evaluate(info.three_state, dict(zip(info.inputs, values))):
                continue
            for start in (0, 1):
                control += [f"alterparam lev_{node(p)}={level}" for p, level in zip(info.inputs, values)]
                control += ["alterparam zon=1", "alterparam zmove=1", f"alterparam zlev={start}", "reset",
                            f"tran {number(step)} {number(stop)}",
                            f"meas tran cz{s}{start} integ i(vz) from=0 to={number(stop)}"]
                names.append(f"cz{s}{start}")
                off.append(f"cz{s}{start}")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n", names, states, charges, off


@dataclass
class StaticResult:
    leakage: dict       # {state tuple: W}
    capacitance: dict   # {pin: (mean, rise mean, fall mean)} F
    off_capacitance: float  # F, or None
    transients: int
    cpu: float


def read_static(job, text, cpu, names, states, charges, off):
    info, vdd = job.info, job.corner.vdd
    figures = ngspice.read_figures(text, names)
    leakage = {values: figures[f"leak{s}"] for s, values in enumerate(states)}
    for values, watts in leakage.items():
        if watts <= 0:
            raise CharacteriseError(f"{job.label}: leakage {watts:.3g} W in state {values}")
    capacitance = {}
    for pin in info.inputs:
        rising = [abs(figures[f"c{node(pin)}{s}"]) / vdd for p, s, start in charges if p == pin and start == 0]
        falling = [abs(figures[f"c{node(pin)}{s}"]) / vdd for p, s, start in charges if p == pin and start == 1]
        if not rising or not falling:
            raise CharacteriseError(f"{job.label}: no charge of {pin} on both edges")
        both = rising + falling
        capacitance[pin] = (sum(both) / len(both), sum(rising) / len(rising), sum(falling) / len(falling))
    off_capacitance = None
    if info.three_state:
        if not off:
            raise CharacteriseError(f"{job.label}: no state turns {info.output} off")
        values = [abs(figures[name]) / vdd for name in off]
        off_capacitance = sum(values) / len(values)
    transients = len(charges) + len(off)
    return StaticResult(leakage, capacitance, off_capacitance, transients, cpu)


# RUNS
def prepare_jobs(cells, corners, netlist_dir=NETLIST_DIR):
    jobs = []
    for corner in corners:
        for info in cells.values():
            netlist = Path(netlist_dir) / f"{info.name}.spice"
            ports = netlist_ports(netlist, info.name)
            expected = set(info.inputs) | {info.output} | set(SUPPLIES)
            if set(ports) != expected:
                raise CharacteriseError(f"{display_path(netlist)}: ports {' '.join(ports)}, "
                                        f"the cell table and supplies give {' '.join(sorted(expected))}")
            index = hd_index(info, corner)
            jobs.append(Job(info, corner, None, index, ports, netlist))
            jobs += [Job(info, corner, arc, index, ports, netlist) for arc in arcs_of(info)]
    return jobs


def run_job(job):
    if job.arc is None:
        deck, names, states, charges, off = static_deck(job)
        text, cpu = ngspice.simulate_timed(job.label, deck, job.folder, TIMEOUT_SECONDS)
        return read_static(job, text, cpu, names, states, charges, off)
    deck, names, screen_names = arc_deck(job)
    text, cpu = ngspice.simulate_timed(job.label, deck, job.folder, TIMEOUT_SECONDS)
    return read_arc(job, text, cpu, names, screen_names)


def run_jobs(jobs, workers):
    """Runs every job into its result; the longest runs start first. Any failure fails the whole run."""
    order = sorted(jobs, key=lambda job: -(len(job.arc.cases) if job.arc else 1))
    problems = []
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job): job for job in order}
        for future, job in futures.items():
            try:
                job.result = future.result()
            except (ngspice.NgspiceError, CharacteriseError) as error:
                problems.append(f"{job.label}: {error}")
    if problems:
        raise CharacteriseError("\n".join(problems))


# MEASUREMENTS
def save_measurements(corners, cells, jobs, path=MEASUREMENTS):
    path.parent.mkdir(parents=True, exist_ok=True)
    write_whole(path, lambda part: part.write_bytes(pickle.dumps((corners, cells, jobs))))


def load_measurements(path=MEASUREMENTS):
    try:
        return pickle.loads(Path(path).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as error:
        raise CharacteriseError(f"{display_path(path)}: no measurements to write from ({error}): run make lib") from None


def write_libraries(corners, cells, jobs):
    for corner in corners:
        mine = [job for job in jobs if job.corner == corner]
        path = liberty_file.write_corner(corner, cells, mine, DEFINITIONS)
        print(f"wrote {display_path(path)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise every listed cell at every corner into build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corner", action="append", help="only this corner (default: every corner of the limits file)")
    parser.add_argument("--rewrite", action="store_true",
                        help="write the Liberty again from the last run's measurements, running no ngspice")
    parser.add_argument("cells", nargs="*", help="only these cells (default: every listed cell)")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.rewrite:
            write_libraries(*load_measurements())
            return 0
        cells = load_cells()
        if args.cells:
            unknown = [name for name in args.cells if name not in cells]
            if unknown:
                raise CharacteriseError(f"not in cells/cells.csv: {' '.join(unknown)}")
            cells = {name: cells[name] for name in args.cells}
        corners = [corner for corner in load_corners() if not args.corner or corner.name in args.corner]
        if not corners:
            raise CharacteriseError(f"no corner {' '.join(args.corner)} in the limits file")
        jobs = prepare_jobs(cells, corners)
        print(f"adsel.characterise: {len(jobs)} ngspice runs on {args.jobs} workers")
        run_jobs(jobs, args.jobs)
        for corner in corners:
            for info in cells.values():
                own = [job for job in jobs if job.corner == corner and job.info is info]
                count = sum(job.result.transients for job in own)
                cpu = sum(job.result.cpu for job in own)
                print(f"{corner.name} {info.name}: {count} transients, {cpu:.1f} CPU s in {len(own)} runs")
        save_measurements(corners, cells, jobs)
        write_libraries(corners, cells, jobs)
    except (CharacteriseError, CellTableError, CornerError, ngspice.NgspiceError, KitError,
            liberty_file.LibertyWriteError) as error:
        print(f"adsel.characterise: {error}", file=sys.stderr)
        return 1
    print(f"adsel.characterise: {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
