import argparse
import os
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from adsel import ngspice
from adsel.corners import Corner
from adsel.kit import KitError, kit_root
from adsel.runs import commit_name, write_report
from adsel.template import ROOT

BUILT_DECK = ROOT / "build" / "benches" / "disturbance.sp"
COMMITTED_DECK = ROOT / "benches" / "disturbance.sp"
METHOD_CELL = ROOT / "tests" / "cases" / "mux2i_2_no_input_inverters.spice"
CHARGE_DECK = ROOT / "tests" / "cases" / "disturbance_charge.sp"
LIMITS = ROOT / "signoff" / "adsel_sc_dh.limits.toml"
SPEC_ROW = "source_disturbance"
RUN_DIR = ROOT / "build" / "disturbance"
REPORT_MD = ROOT / "build" / "reports" / "disturbance.md"
HD_SPICE = ("libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")
DRIVER = "sky130_fd_sc_hd__buf_1"
PREFIX = "adsel_sc_dh__"
TIMEOUT_SECONDS = 300
JOBS = 2


class DisturbanceError(RuntimeError):
    pass


# CELLS
@dataclass(frozen=True)
class Cell:
    name: str
    data: tuple
    selects: tuple
    output: str
    load_ff: float

    @property
    def short(self):
        return self.name[len(PREFIX):]

    @property
    def ports(self):
        return self.data + self.selects + ("VGND", "VNB", "VPB", "VPWR", self.output)


# The load on each output is the middle load index of the hd neighbour's output timing tables in
# sky130_fd_sc_hd__tt_025C_1v80.lib (mux2i_2 Y, mux4_4 X), used at both corners.
CELLS = (
    Cell("adsel_sc_dh__mux2i_2", ("A0", "A1"), ("S",), "Y", 7.3499),
    Cell("adsel_sc_dh__tmux2i_2", ("A0", "A1"), ("S",), "Y", 7.3499),
    Cell("adsel_sc_dh__mux4_4", ("A0", "A1", "A2", "A3"), ("S0", "S1"), "X", 16.5592),
)


def cell_named(name, cells=CELLS):
    for cell in cells:
        if cell.name == name:
            return cell
    raise DisturbanceError(f"no cell {name} in the bench")


# LEVEL PATTERNS
def level_patterns(count):
    """Every data level pattern with at least one pin high and one low, pin 0 the lowest bit.

    Each pair of pins is then opposite both ways under every level of the other pins. The two
    uniform patterns hold no pair apart and are left out.
    """
    if count < 2:
        raise DisturbanceError(f"{count} data pins: no pair to hold apart")
    return tuple(tuple((value >> index) & 1 for index in range(count)) for value in range(1, (1 << count) - 1))


def levels_name(levels):
    return "".join(str(level) for level in levels)


# EDGES
# 20 to 80 % slews of straight ramps, so a ramp from 0 to 100 % takes slew / 0.6. The sharp edge is
# the least input slew index of hd's Liberty at both corners, the slow one its largest at tt. ss's
# index goes on to 5 ns, but a slower edge spreads the same charge over a longer time, which the
# driver makes up as it goes, so 5 ns would only lengthen the run.
SPEEDS = {"sharp": 10.0, "slow": 1500.0}
START_PS = 1000.0
SETTLE_PS = 1000.0
# trtol=1 keeps the steps short at the sharp edges, where ngspice's default of 7 takes steps long
# enough to lower the peaks, while steps of up to 10 ps serve the slow edges and the rest.
STEP_PS = 10.0
TRTOL = 1


def ramp_ps(speed):
    return SPEEDS[speed] / 0.6


@dataclass(frozen=True)
class Edge:
    select: str
    rising: bool
    speed: str
    held: tuple          # ((select, level), ...) of the other selects
    start_ps: float
    end_ps: float        # the end of its window: the ramp, then SETTLE_PS

    def describe(self):
        text = f"{self.select} {'rising' if self.rising else 'falling'} {self.speed} ({SPEEDS[self.speed]:g} ps)"
        if self.held:
            text += ", " + ", ".join(f"{select} held at {level}" for select, level in self.held)
        return text


def select_tour(count):
    """Toggles (select index, rising, state before) that take every select both ways once with each
    level of the others, from all low back to all low: an Euler circuit of the select cube."""
    left = {state: [index for index in range(count)] for state in range(1 << count)}
    stack, path = [(0, None)], []
    while stack:
        state, arrived_by = stack[-1]
        if left[state]:
            index = left[state].pop(0)
            stack.append((state ^ (1 << index), (index, state)))
        else:
            stack.pop()
            if arrived_by is not None:
                path.append(arrived_by)
    path.reverse()
    return [(index, not (state >> index) & 1, state) for index, state in path]


def timeline(cell):
    """Every edge of the cell's selects in order: the tour at the sharp edge, then at the slow."""
    edges, now = [], START_PS
    for speed in SPEEDS:
        for index, rising, state in select_tour(len(cell.selects)):
            held = tuple((select, (state >> other) & 1) for other, select in enumerate(cell.selects) if other != index)
            end = now + ramp_ps(speed) + SETTLE_PS
            edges.append(Edge(cell.selects[index], rising, speed, held, now, end))
            now = end
    return edges


def stop_ps(cells=CELLS):
    return max(timeline(cell)[-1].end_ps for cell in cells)


# PROBES
@dataclass(frozen=True)
class Probe:
    cell: Cell
    levels: tuple
    pin: str
    speed: str

    @property
    def instance(self):
        return f"{self.cell.short}_{levels_name(self.levels)}"

    @property
    def net(self):
        return f"{self.instance}_{self.pin.lower()}"

    @property
    def level(self):
        return self.levels[self.cell.data.index(self.pin)]

    @property
    def measure(self):
        return f"{self.net}_{self.speed}"

    @property
    def span(self):
        edges = [edge for edge in timeline(self.cell) if edge.speed == self.speed]
        return edges[0].start_ps, edges[-1].end_ps


def probes(cells=CELLS):
    return [Probe(cell, levels, pin, speed)
            for cell in cells for levels in level_patterns(len(cell.data)) for pin in cell.data for speed in SPEEDS]


# DECK
def picoseconds(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "p"


def pwl(edges, select):
    points, level = ["0 0"], 0
    for edge in edges:
        if edge.select != select:
            continue
        new = 1 if edge.rising else 0
        if new == level:
            raise DisturbanceError(f"{select} {'rises' if edge.rising else 'falls'} from where it is")
        points += [f"{picoseconds(edge.start_ps)} {'{vdd}' if level else '0'}",
                   f"{picoseconds(edge.start_ps + ramp_ps(edge.speed))} {'{vdd}' if new else '0'}"]
        level = new
    return "pwl(" + " ".join(points) + ")"


def deck_text(cells=CELLS, every=CELLS):
    """The bench for cells, on the timeline of every cell of the bench, so a deck of fewer cells
    runs each of them exactly as the whole deck does."""
    stop = stop_ps(every)
    lines = [
        "* source disturbance: mux selects toggled against hd buf_1 drivers holding opposite data levels",
        "* Generated by adsel/disturbance.py (python -m adsel.disturbance deck); do not edit.",
        "* Rebuild the copy in benches/ with: make views",
        "",
        "* EDGES",
        "* Straight ramps with 20 to 80 % slews of "
        + " and ".join(f"{value:g} ps ({speed})" for speed, value in SPEEDS.items())
        + f", each followed by {SETTLE_PS:g} ps at rest.",
        "* The excursion of a data pin is 100 |v - held level| / VDD, its largest in the sharp edges' windows",
        "* and in the slow edges' windows measured apart.",
        f"* trtol={TRTOL} keeps the steps short at the sharp edges, which ngspice's default would cut the peaks of.",
        f".option method=gear reltol=1e-4 trtol={TRTOL}",
        "",
        "* SUPPLIES",
        "vvpwr vpwr 0 {vdd}",
        "vvgnd vgnd 0 0",
    ]
    for cell in cells:
        edges = timeline(cell)
        lines += ["", f"* {cell.name.upper()}"]
        lines += [f"* edge {number:2d} at {picoseconds(edge.start_ps)}: {edge.describe()}"
                  for number, edge in enumerate(edges, 1)]
        for select in cell.selects:
            lines.append(f"v{cell.short}_{select.lower()} {cell.short}_{select.lower()} 0 {pwl(edges, select)}")
        for levels in level_patterns(len(cell.data)):
            instance = f"{cell.short}_{levels_name(levels)}"
            lines.append("* " + " ".join(f"{pin}={level}" for pin, level in zip(cell.data, levels)))
            for pin, level in zip(cell.data, levels):
                source = "vpwr" if level else "vgnd"
                lines.append(f"x{instance}_{pin.lower()} {source} vgnd vgnd vpwr vpwr {instance}_{pin.lower()} {DRIVER}")
            nets = ([f"{instance}_{pin.lower()}" for pin in cell.data]
                    + [f"{cell.short}_{select.lower()}" for select in cell.selects]
                    + ["vgnd", "vgnd", "vpwr", "vpwr", f"{instance}_{cell.output.lower()}"])
            lines.append(f"x{instance} {' '.join(nets)} {cell.name}")
            lines.append(f"c{instance}_{cell.output.lower()} {instance}_{cell.output.lower()} 0 {cell.load_ff:g}f")
    lines += ["", ".control", "set num_threads=1", f"tran 1p {picoseconds(stop)} 0 {picoseconds(STEP_PS)}",
              "* EXCURSIONS, in % of VDD"]
    for probe in probes(cells):
        rail = "vpwr" if probe.level else "vgnd"
        if probe.speed == next(iter(SPEEDS)):
            lines.append(f"let e_{probe.net} = 100 * abs(v({probe.net}) - v({rail})) / v(vpwr)")
        start, end = probe.span
        lines.append(f"meas tran {probe.measure} max e_{probe.net} from={picoseconds(start)} to={picoseconds(end)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# RESULTS
@dataclass(frozen=True)
class Excursion:
    probe: Probe
    edge: Edge
    percent: float

    def describe(self):
        """The place in words, with no '=', which signoff would read as a figure."""
        pins, levels = self.probe.cell.data, self.probe.levels
        return (f"{self.probe.cell.name} {self.probe.pin} held at {self.probe.level}, with {' '.join(pins)} at "
                f"{' '.join(str(level) for level in levels)}, {self.edge.describe()}: {self.percent:.3f} % of VDD")


def edge_at(probe, at_ps):
    """The edge of the probe's speed whose window holds the time."""
    for edge in timeline(probe.cell):
        if edge.speed == probe.speed and edge.start_ps <= at_ps <= edge.end_ps:
            return edge
    start, end = probe.span
    raise DisturbanceError(f"{probe.measure}: its largest excursion at {at_ps:.1f} ps lies in no {probe.speed} "
                           f"edge's window ({start:.1f} to {end:.1f} ps)")


def read_excursions(text, cells=CELLS):
    """Every probe's largest excursion with the edge that made it. A missing or garbled figure fails."""
    wanted = probes(cells)
    try:
        measures = ngspice.read_measures(text, [probe.measure for probe in wanted])
    except ngspice.NgspiceError as error:
        raise DisturbanceError(str(error)) from None
    excursions = []
    for probe in wanted:
        value, tail = measures[probe.measure]
        if "at" not in tail:
            raise DisturbanceError(f"{probe.measure}: no at= time")
        if value < 0:
            raise DisturbanceError(f"{probe.measure}: an excursion of {value} is below zero")
        excursions.append(Excursion(probe, edge_at(probe, tail["at"] * 1e12), value))
    return excursions


def worst(excursions):
    """The largest excursion, the first of equal ones."""
    if not excursions:
        raise DisturbanceError("no excursion to judge")
    found = excursions[0]
    for excursion in excursions[1:]:
        if excursion.percent > found.percent:
            found = excursion
    return found


def worst_by_cell(excursions):
    cells = []
    for excursion in excursions:
        if excursion.probe.cell not in cells:
            cells.append(excursion.probe.cell)
    return {cell: worst([item for item in excursions if item.probe.cell == cell]) for cell in cells}


def figure_lines(excursions):
    """worst_pct, each cell's worst, and the place of each as a line with no '='."""
    found = worst(excursions)
    lines = [f"worst_pct = {found.percent:.6g}"]
    by_cell = worst_by_cell(excursions)
    lines += [f"{cell.short}_worst_pct = {item.percent:.6g}" for cell, item in by_cell.items()]
    lines.append(f"worst at: {found.describe()}")
    lines += [f"{cell.short} worst at: {item.describe()}" for cell, item in by_cell.items()]
    return lines


# LIMITS
def read_limits(path=LIMITS):
    """The corners and the bound of the source_disturbance row of the locked file."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DisturbanceError(f"{path}: no limits file") from None
    except tomllib.TOMLDecodeError as error:
        raise DisturbanceError(f"{path}: not understood: {error}") from None
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in data["corner"]]
        rows = [row for row in data["spec"] if row["name"] == SPEC_ROW]
    except (KeyError, TypeError, ValueError) as error:
        raise DisturbanceError(f"{path}: a corner or spec row is not understood: {type(error).__name__} {error}") from None
    if not corners:
        raise DisturbanceError(f"{path}: no corner")
    if len(rows) != 1 or "max" not in rows[0]:
        raise DisturbanceError(f"{path}: {len(rows)} spec rows {SPEC_ROW}, or none with a max")
    return corners, float(rows[0]["max"])


# OWN RUNS
def kit_cell(name):
    """The kit's schematic subcircuit of one hd cell."""
    try:
        path = kit_root().joinpath(*HD_SPICE)
    except KitError as error:
        raise DisturbanceError(str(error)) from None
    if not path.is_file():
        raise DisturbanceError(f"{path}: not in the kit under PDK_ROOT")
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b.*?$", path.read_text(), re.M | re.S | re.I)
    if not match:
        raise DisturbanceError(f"{path}: no subcircuit {name}")
    return match.group(0) + "\n"


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise DisturbanceError(f"no subcircuit {name}")
    return tuple(port.upper() for port in match.group(1).split())


def assemble(deck, corner, netlists):
    """The deck with, after its title line, the kit's models at the corner's process, its temperature
    and VDD, and an include of each netlist."""
    title, _, rest = deck.partition("\n")
    header = [f'.lib "{ngspice.models_path()}" {corner.process}', f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}"]
    header += [f'.include "{path}"' for path in netlists]
    return "\n".join([title] + header + [rest])


def method_netlists(folder, path=METHOD_CELL):
    """The method check's mux2i_2 and the kit's buf_1, written into the run's folder."""
    path = Path(path)
    if not path.is_file():
        raise DisturbanceError(f"{path}: no method-check schematic")
    cell = cell_named(PREFIX + "mux2i_2")
    found = subcircuit_ports(path.read_text(), cell.name)
    if found != cell.ports:
        raise DisturbanceError(f"{path}: ports of {cell.name} are {' '.join(found)}, the bench expects "
                               f"{' '.join(cell.ports)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    driver = folder / f"{DRIVER}.spice"
    driver.write_text(kit_cell(DRIVER))
    return [path, driver]


def run_method(corner, timeout, path=METHOD_CELL):
    """The bench's deck of mux2i_2 alone, on the schematic with no input inverters."""
    folder = RUN_DIR / "method" / corner.name
    cell = cell_named(PREFIX + "mux2i_2")
    deck = assemble(deck_text((cell,)), corner, method_netlists(folder, path))
    try:
        text = ngspice.simulate(f"method check at {corner.name}", deck, folder, timeout)
    except ngspice.NgspiceError as error:
        raise DisturbanceError(str(error)) from None
    try:
        return read_excursions(text, (cell,))
    except DisturbanceError as error:
        raise DisturbanceError(f"method check at {corner.name}: {folder / 'run.log'}: {error}") from None


CHARGE_FIGURES = ("c_pin_ff", "c_joined_ff")


def run_charge(corner, timeout, path=METHOD_CELL, deck_path=CHARGE_DECK):
    """The two capacitances of the second way, on the method check's schematic."""
    folder = RUN_DIR / "charge" / corner.name
    deck_path = Path(deck_path)
    if not deck_path.is_file():
        raise DisturbanceError(f"{deck_path}: no deck")
    deck = assemble(deck_path.read_text(), corner, method_netlists(folder, path))
    try:
        text = ngspice.simulate(f"second way at {corner.name}", deck, folder, timeout)
        return ngspice.read_figures(text, CHARGE_FIGURES)
    except ngspice.NgspiceError as error:
        raise DisturbanceError(f"second way at {corner.name}: {folder / 'run.log'}: {error}") from None


# METHOD CHECK
# A method check whose excursion were only just past the limit would not show that the bench sees a
# shorted source by a clear margin, so it must reach twice the limit.
METHOD_MARGIN = 2.0


def method_problems(corner, excursions, limit, margin=METHOD_MARGIN):
    found = worst(excursions)
    if found.percent < margin * limit:
        return [f"method check at {corner}: worst excursion {found.percent:.3f} % of VDD, under {margin:g} times "
                f"the limit of {limit:g} %, so the bench would not show a shorted source clearly"]
    return []


# SECOND WAY
# At S's sharp rising edge the gate onto A1 opens faster than buf_1 can answer, so A1 shares its
# charge with Y and its load, which A0 held low: A1 falls by VDD times the share of Y in the joined
# capacitance. The driver gives some charge back during the edge, so the bench reads less.
POINT = {"levels": (0, 1), "pin": "A1", "select": "S", "rising": True, "speed": "sharp"}
AGREEMENT_FACTOR = 1.5


def charge_estimate(c_pin_ff, c_joined_ff):
    """The excursion in % of VDD when a pin of c_pin joins a node held at the other level."""
    if not 0 < c_pin_ff < c_joined_ff:
        raise DisturbanceError(f"capacitances {c_pin_ff} fF of the pin and {c_joined_ff} fF joined: the pin's "
                               "must be above zero and below the joined one")
    return 100.0 * (1.0 - c_pin_ff / c_joined_ff)


def point_excursion(excursions):
    """The bench's excursion at the point of the second way."""
    for item in excursions:
        probe, edge = item.probe, item.edge
        if (probe.levels, probe.pin, probe.speed) == (POINT["levels"], POINT["pin"], POINT["speed"]):
            if (edge.select, edge.rising) != (POINT["select"], POINT["rising"]):
                raise DisturbanceError(f"{probe.measure}: largest at {edge.describe()}, not at the point's edge")
            return item
    raise DisturbanceError("the bench gave no excursion at the point of the second way")


def agreement_problems(bench_pct, estimate_pct, factor=AGREEMENT_FACTOR):
    ratio = bench_pct / estimate_pct if estimate_pct > 0 else float("inf")
    if not 1.0 / factor <= ratio <= factor:
        return [f"second way: the bench gives {bench_pct:.3f} % of VDD, the charge estimate {estimate_pct:.3f} %, "
                f"{ratio:.2f} times, outside 1/{factor:g} to {factor:g}"]
    return []


# REPORT
def write_markdown(corners, limit, method, charge, point, problems, command, commit, seconds, path=REPORT_MD):
    """method: {corner name: excursions}; charge: (corner, figures, estimate) of the second way."""
    sharp, slow = SPEEDS["sharp"], SPEEDS["slow"]
    lines = [
        "<!-- Generated by adsel/disturbance.py (`make disturbance`); do not edit. "
        "Rebuild the copy in reports/ with: make reports -->",
        "",
        "# Source disturbance: the bench, its method check and a second way",
        "",
        f"Made by `make disturbance` at commit {commit}, in {seconds:.0f} s. Its last step is `{command}`.",
        "",
        "## The bench",
        "",
        "signoff's bench `disturbance` runs benches/disturbance.sp at each corner on the extracted cells, and",
        "`python3 -m adsel.disturbance post` prints `worst_pct` from its log, with each cell's worst and the place",
        f"of each. The locked row `{SPEC_ROW}` holds `worst_pct` to at most {limit:g} % of VDD at "
        + " and ".join(corner.name for corner in corners) + ".",
        "",
        "- drivers: one sky130_fd_sc_hd__buf_1 on each data pin, its input tied to VPWR or VGND",
        "- levels: every pattern with a data pin high and one low, so each pair is opposite both ways "
        "under every level of the others: "
        + "; ".join(f"{cell.short} " + ", ".join(levels_name(levels) for levels in level_patterns(len(cell.data)))
                    for cell in CELLS if cell.short != "tmux2i_2")
        + " (A0 first), tmux2i_2 as mux2i_2",
        f"- edges: straight ramps, {sharp:g} ps (sharp, hd's least slew index) and {slow:g} ps (slow, hd's "
        f"largest at tt) from 20 to 80 %, {SETTLE_PS:g} ps at rest after each",
        "- selects: each rises and falls once at each speed with every level of the other select",
        "- loads: " + ", ".join(f"{cell.load_ff:g} fF on {cell.short} {cell.output}" for cell in CELLS)
        + ", the middle load index of the hd neighbour's tt tables",
        f"- transient: one run of every cell to {stop_ps() / 1e3:.3f} ns, steps of at most {STEP_PS:g} ps with trtol={TRTOL}",
        "",
        "The excursion is 100 |v - held level| / VDD of each data-pin net, the largest in the windows of",
        "each speed, with the edge that set it.",
        "",
        "## Method check",
        "",
        f"The same deck runs mux2i_2 alone on {METHOD_CELL.relative_to(ROOT)}: transmission",
        "gates straight on the data pins and meeting at Y, the select inverter kept. adsel.ngspice runs it",
        "with the kit's schematic of buf_1 and the kit's combined models. Its worst must reach",
        f"{METHOD_MARGIN:g} times the limit, {METHOD_MARGIN * limit:g} % of VDD.",
        "",
        "| corner | worst % of VDD | where | sharp worst % | slow worst % |",
        "|---|---|---|---|---|",
    ]
    for name, excursions in method.items():
        found = worst(excursions)
        by_speed = {speed: worst([item for item in excursions if item.probe.speed == speed]).percent
                    for speed in SPEEDS}
        levels = " ".join(f"{pin}={level}" for pin, level in zip(found.probe.cell.data, found.probe.levels))
        lines.append(f"| {name} | {found.percent:.2f} | {found.probe.pin}, {levels}, {found.edge.describe()} "
                     f"| {by_speed['sharp']:.2f} | {by_speed['slow']:.2f} |")
    if charge:
        corner, figures, estimate = charge
        ratio = point.percent / estimate
        lines += [
            "",
            "## Second way",
            "",
            f"At the method check's {POINT['pin']} with A0 low and A1 high, {POINT['select']} rising sharp, the gate",
            "onto A1 opens faster than buf_1 answers, so A1 shares its charge with Y and its load, which A0",
            f"held low. {CHARGE_DECK.relative_to(ROOT)} reads two capacitances at 1 GHz: A1 with S low",
            "(`c_pin_ff`) and A1 joined to Y with S high (`c_joined_ff`). The estimate is",
            "100 (1 - c_pin / c_joined) % of VDD. It leaves out the charge that buf_1 gives back during the",
            f"edge, so the bench reads less. The bench must lie within a factor {AGREEMENT_FACTOR:g} of it either way,",
            "so a figure off by 2 fails.",
            "",
            "| corner | c_pin fF | c_joined fF | estimate % of VDD | bench % of VDD | bench / estimate |",
            "|---|---|---|---|---|---|",
            f"| {corner} | {figures['c_pin_ff']:.3f} | {figures['c_joined_ff']:.3f} | {estimate:.2f} | "
            f"{point.percent:.2f} | {ratio:.2f} |",
        ]
    write_report(path, lines, problems)


# COMMAND LINE
def write_deck(path=BUILT_DECK):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck_text())
    print(f"disturbance: deck in {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    return 0


def post(log=None):
    """After signoff's run of the bench: the figures from its log."""
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("disturbance post: FAIL: SIGNOFF_DIR is not set and no log was named", file=sys.stderr)
            return 1
        log = Path(folder) / "run.log"
    log = Path(log)
    try:
        if not log.is_file():
            raise DisturbanceError(f"{log}: no log")
        excursions = read_excursions(log.read_text(errors="replace"))
    except DisturbanceError as error:
        print(f"disturbance post: FAIL: {error}", file=sys.stderr)
        return 1
    print("\n".join(figure_lines(excursions)))
    return 0


def check(jobs, timeout, markdown):
    """The method check at every corner and the second way at the first, with the report."""
    start = time.monotonic()
    try:
        corners, limit = read_limits()
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            method_runs = {corner.name: pool.submit(run_method, corner, timeout) for corner in corners}
            charge_run = pool.submit(run_charge, corners[0], timeout)
            errors, method = [], {}
            for name, future in method_runs.items():
                try:
                    method[name] = future.result()
                except DisturbanceError as error:
                    errors.append(str(error))
            try:
                figures = charge_run.result()
            except DisturbanceError as error:
                errors.append(str(error))
        if errors:
            raise DisturbanceError("\n".join(errors))
        problems = []
        for corner in corners:
            problems += method_problems(corner.name, method[corner.name], limit)
        point = point_excursion(method[corners[0].name])
        estimate = charge_estimate(figures["c_pin_ff"], figures["c_joined_ff"])
        problems += agreement_problems(point.percent, estimate)
    except DisturbanceError as error:
        for line in str(error).splitlines():
            print(f"disturbance: FAIL: {line}", file=sys.stderr)
        return 1
    command = f"python -m adsel.disturbance check --jobs {jobs}"
    write_markdown(corners, limit, method, (corners[0].name, figures, estimate), point, problems, command,
                   commit_name(), time.monotonic() - start, Path(markdown))
    for name, excursions in method.items():
        print(f"method check at {name}: {worst(excursions).describe()}")
    print(f"second way at {corners[0].name}: c_pin {figures['c_pin_ff']:.3f} fF, c_joined {figures['c_joined_ff']:.3f} fF, "
          f"estimate {estimate:.2f} % of VDD, bench {point.percent:.2f} % ({point.percent / estimate:.2f} times)")
    for text in problems:
        print(f"disturbance: FAIL: {text}", file=sys.stderr)
    print(f"disturbance: report in {markdown}")
    return 1 if problems else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.disturbance")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("deck", help="write the bench's deck to build/benches/disturbance.sp")
    post_parser = commands.add_parser("post", help="print worst_pct from the log of signoff's run of the bench")
    post_parser.add_argument("log", nargs="?", help="the ngspice log (default: $SIGNOFF_DIR/run.log)")
    check_parser = commands.add_parser("check", help="the method check and the second way, into the report")
    check_parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    check_parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds for one run")
    check_parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    args = parser.parse_args(argv)
    if args.command == "deck":
        return write_deck()
    if args.command == "post":
        return post(args.log)
    return check(args.jobs, args.timeout, args.markdown)


if __name__ == "__main__":
    sys.exit(main())
