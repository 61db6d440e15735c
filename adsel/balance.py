import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from adsel import ngspice
from adsel.cells import CellTableError, load_cells
from adsel import kit
from adsel.kit import KitError
from adsel.runs import commit_name, over_limit, pending_problems, read_pending, write_report
from adsel.template import ROOT

DECK = ROOT / "tests" / "cases" / "balance.sp"
NETLIST_DIR = ROOT / "build" / "extracted"
GDS_DIR = ROOT / "build" / "gds"
RUN_DIR = ROOT / "build" / "balance"
REPORT_MD = ROOT / "build" / "reports" / "balance.md"
PENDING = ROOT / "signoff" / "pending"
BALANCE_PREFIX = "adsel:balance:"
DELAY_PREFIX = "adsel:delay:"
CORNER_NAME = "tt_025C_1v80"
LIBERTY_NAME = f"sky130_fd_sc_hd__{CORNER_NAME}.lib"
CORNER = "tt, 25 C, 1.8 V"
OURS = "adsel_sc_dh__"
HD = "sky130_fd_sc_hd__"
TIMEOUT_SECONDS = 120
JOBS = 4
# Our bench of an hd cell may differ from hd's Liberty by extraction and characterisation, so the
# limit is wide. It still catches a factor of 2 or a swapped edge.
LIBERTY_LIMIT_PERCENT = 20.0
# the price of balance in mean delay, against hd's
DELAY_LIMIT = 1.25
# window of each case and its input's two edges, from the window's start
WINDOW_PS = 6000.0
EDGES_PS = (2000.0, 4000.0)
# A delay longer than the time between the two edges was taken from a later edge: the output did
# not switch where the deck expected it to.
LONGEST_DELAY_PS = EDGES_PS[1] - EDGES_PS[0]
# a printed level within 10 % of the supply of the level the deck should hold
LEVEL_LIMIT = 0.1
# a straight ramp takes slew / 0.6 from 0 to 100 %, the slew being 20 to 80 %
RAMP_PER_SLEW = 1 / 0.6

# BENCHES
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


@dataclass(frozen=True)
class Case:
    """One data input, the select levels that pass it to the output and the level of the other data
    inputs (None where there are none)."""
    pin: str
    selects: tuple  # ((port, 0 or 1), ...)
    side: int = None

    @property
    def select_label(self):
        return " ".join(f"{port}={level}" for port, level in self.selects)

    @property
    def side_label(self):
        return "-" if self.side is None else ("high" if self.side else "low")


@dataclass(frozen=True)
class Bench:
    """The port order of every cell it runs, its data inputs and the cases it measures, one window each."""
    ports: tuple
    output: str
    data: tuple
    inverting: bool
    cases: tuple

    @property
    def selects(self):
        return tuple(port for port in self.ports if port not in (*self.data, self.output, *SUPPLIES))


def einv_bench(enable, level):
    return Bench(("A", enable, *SUPPLIES, "Z"), "Z", ("A",), True, (Case("A", ((enable, level),)),))


def mux_cases(data, selects):
    """Each data input with the select levels that pass it, the other inputs low, then high."""
    return tuple(Case(pin, levels, side) for side in (0, 1) for pin, levels in zip(data, selects))


MUX2I = Bench(("A0", "A1", "S", *SUPPLIES, "Y"), "Y", ("A0", "A1"), True,
              mux_cases(("A0", "A1"), ((("S", 0),), (("S", 1),))))
MUX4 = Bench(("A0", "A1", "A2", "A3", "S0", "S1", *SUPPLIES, "X"), "X", ("A0", "A1", "A2", "A3"), False,
             mux_cases(("A0", "A1", "A2", "A3"), tuple((("S1", k >> 1), ("S0", k & 1)) for k in range(4))))


@dataclass(frozen=True)
class Pair:
    name: str       # einvp_4
    hd_name: str    # its hd neighbour, einvp_4
    bench: Bench

    @property
    def ours(self):
        return OURS + self.name

    @property
    def hd(self):
        return HD + self.hd_name


PAIRS = (
    Pair("einvp_4", "einvp_4", einv_bench("TE", 1)),
    Pair("einvn_4", "einvn_4", einv_bench("TE_B", 0)),
    Pair("mux2i_2", "mux2i_2", MUX2I),
    Pair("tmux2i_2", "mux2i_2", MUX2I),
    Pair("mux4_4", "mux4_4", MUX4),
)


class BalanceError(RuntimeError):
    pass


def listed_pairs(cells, pairs=PAIRS):
    """The pairs whose cell cells/cells.csv lists. A listed cell with no pair, or another neighbour, fails."""
    by_cell = {pair.ours: pair for pair in pairs}
    problems = []
    for name, info in cells.items():
        if name not in by_cell:
            problems.append(f"{name}: listed in cells/cells.csv but adsel.balance has no bench for it")
        elif info.hd_neighbour != by_cell[name].hd:
            problems.append(f"{name}: cells/cells.csv names {info.hd_neighbour} as its hd neighbour, "
                            f"adsel.balance {by_cell[name].hd}")
    if problems:
        raise BalanceError("\n".join(problems))
    return [pair for pair in pairs if pair.ours in cells]


@dataclass(frozen=True)
class Run:
    """One cell's ngspice run: its bench, and the hd cell whose Liberty point it runs at."""
    bench: Bench
    point_of: str


def cells_to_run(listed, pairs=PAIRS):
    """{cell: Run}: each listed cell of ours, and every hd neighbour once."""
    runs = {pair.ours: Run(pair.bench, pair.hd) for pair in listed}
    for pair in pairs:
        if runs.setdefault(pair.hd, Run(pair.bench, pair.hd)).bench != pair.bench:
            raise BalanceError(f"{pair.hd}: two pairs give it different benches")
    return runs


# NUMBERS
def imbalance_percent(rise, fall):
    return 100.0 * abs(rise - fall) / ((rise + fall) / 2.0)


def off_by_percent(bench, liberty):
    return 100.0 * (bench - liberty) / liberty


# DECK
PLACEHOLDER = re.compile(r"\{([a-z_]+)\}")


def fill_deck(text, values):
    """Fills {name} for each value. A placeholder the deck lacks, or one left over, fails."""
    for name, value in values.items():
        if "{" + name + "}" not in text:
            raise BalanceError(f"the deck has no {{{name}}}")
        text = text.replace("{" + name + "}", str(value))
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise BalanceError(f"the deck has placeholder(s) no one fills: {', '.join('{' + name + '}' for name in left)}")
    return text


def deck_vdd(text):
    """The supply of the deck's '.param vdd = VALUE' line, in V."""
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", text, re.M | re.I)
    if not match:
        raise BalanceError("the deck has no '.param vdd = VALUE' line")
    try:
        vdd = ngspice.spice_number(match.group(1))
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None
    if not vdd > 0:
        raise BalanceError(f"the deck's vdd is {vdd}")
    return vdd


def read_deck(path=DECK):
    try:
        return Path(path).read_text()
    except OSError:
        raise BalanceError(f"{path}: no deck") from None


@dataclass(frozen=True)
class Probe:
    """A level the deck prints and the level, 0 or 1, it should read."""
    name: str
    net: str
    time_ps: float
    level: int
    what: str


def start_level(case, port):
    """A port's level from the start of the case's window: a select's own, a data input's the side level."""
    return dict(case.selects).get(port, case.side or 0)


def source_line(bench, port, ramp_ps, vdd):
    """A pwl source for an input: each window's levels, and in its own windows the two edges."""
    points = [(0.0, start_level(bench.cases[0], port))]
    for index, case in enumerate(bench.cases):
        start, level = index * WINDOW_PS, start_level(case, port)
        if level != points[-1][1]:
            points += [(start, points[-1][1]), (start + ramp_ps, level)]
        if port == case.pin:
            for edge in EDGES_PS:
                points += [(start + edge, level), (start + edge + ramp_ps, 1 - level)]
                level = 1 - level
    net = port.lower()
    return f"v{net} {net} 0 pwl(" + " ".join(f"{time:.4f}p {level * vdd:g}" for time, level in points) + ")"


def probes(bench, index):
    """The levels read at the case's first edge, and the output's again at its second."""
    case, start = bench.cases[index], index * WINDOW_PS
    before = (case.side or 0) ^ bench.inverting
    found = [Probe(f"level_{port.lower()}_w{index}", port.lower(), start + EDGES_PS[0], start_level(case, port),
                   f"{port} in window {index}")
             for port in (*bench.selects, *bench.data) if port != case.pin]
    for number, (edge, level) in enumerate(zip(EDGES_PS, (before, 1 - before)), 1):
        found.append(Probe(f"level_out{number}_w{index}", bench.output.lower(), start + edge, level,
                           f"{bench.output} at edge {number} of window {index}"))
    return found


def measure_lines(bench, vdd):
    """Each window's two delays from 50 % to 50 %, its probes, and one print line."""
    half = f"{vdd / 2:g}"
    output = bench.output.lower()
    lines = [f"* {half} V is half of vdd: control-block measures do not read .param"]
    for index, case in enumerate(bench.cases):
        pin, level = case.pin.lower(), case.side or 0
        out_level = level ^ bench.inverting
        others = "" if case.side is None else f", other inputs {case.side_label}"
        lines.append(f"* window {index}: {case.pin} with {case.select_label}{others}")
        for edge in EDGES_PS:
            time = f"{index * WINDOW_PS + edge:.4f}p"
            into, out = ("rise" if level == 0 else "fall"), ("rise" if out_level == 0 else "fall")
            lines.append(f"meas tran m_{out}_w{index} trig v({pin}) val={half} td={time} {into}=1 "
                         f"targ v({output}) val={half} td={time} {out}=1")
            level, out_level = 1 - level, 1 - out_level
        names = [f"rise_w{index}_ps", f"fall_w{index}_ps"]
        lets = [f"let rise_w{index}_ps = m_rise_w{index} * 1e12", f"let fall_w{index}_ps = m_fall_w{index} * 1e12"]
        for probe in probes(bench, index):
            lines.append(f"meas tran m_{probe.name} find v({probe.net}) at={probe.time_ps:.4f}p")
            lets.append(f"let {probe.name} = m_{probe.name}")
            names.append(probe.name)
        lines += lets + ["print " + " ".join(names)]
    return lines


def deck_text(template, bench, cell, netlist, models, point):
    """The template filled for one cell at one Liberty point."""
    vdd = deck_vdd(template)
    ramp_ps = point.slew_ns * 1e3 * RAMP_PER_SLEW
    inputs = [port for port in bench.ports if port not in (bench.output, *SUPPLIES)]
    return fill_deck(template, {
        "dut": cell,
        "slew": f"{point.slew_ns * 1e3:.4f}",
        "load": f"{point.load_pf * 1e3:.6f}",
        "output": bench.output.lower(),
        "models": models,
        "netlist": netlist,
        "sources": "\n".join(source_line(bench, port, ramp_ps, vdd) for port in inputs),
        "nodes": " ".join(port.lower() for port in bench.ports),
        "stop": f"{len(bench.cases) * WINDOW_PS:.0f}p",
        "measures": "\n".join(measure_lines(bench, vdd)),
    })


# NGSPICE LOG
def log_names(bench):
    delays = [f"{edge}_w{index}_ps" for index in range(len(bench.cases)) for edge in ("rise", "fall")]
    levels = [probe.name for index in range(len(bench.cases)) for probe in probes(bench, index)]
    return delays, levels


def parse_figures(text, delays, levels=()):
    """Each name once as 'name = number' in ngspice's log, a delay above 0, a level any finite number.
    An error, a failed measure or a garbled line fails."""
    try:
        figures = ngspice.read_figures(text, [*delays, *levels])
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None
    for name in delays:
        if figures[name] <= 0:
            raise BalanceError(f"{name} is not a delay: {figures[name]}")
    return figures


# ARCS
@dataclass(frozen=True)
class Arc:
    """One case's output rise and fall delays in ps."""
    pin: str
    selects: str
    side: str
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2.0

    @property
    def gap(self):
        return abs(self.rise - self.fall)

    @property
    def imbalance(self):
        return imbalance_percent(self.rise, self.fall)


def arcs_of(bench, figures, vdd):
    """The bench's arcs from a run's figures. A level off the deck's or a delay past the next edge fails."""
    arcs, problems = [], []
    for index, case in enumerate(bench.cases):
        for probe in probes(bench, index):
            if abs(figures[probe.name] - probe.level * vdd) > LEVEL_LIMIT * vdd:
                problems.append(f"{probe.what} is {figures[probe.name]:.3f} V where the deck expects "
                                f"{probe.level * vdd:g} V")
        for edge in ("rise", "fall"):
            delay = figures[f"{edge}_w{index}_ps"]
            if delay > LONGEST_DELAY_PS:
                problems.append(f"{case.pin} in window {index}: {edge} {delay:.1f} ps is past the next edge "
                                f"{LONGEST_DELAY_PS:.0f} ps on, so the output did not switch where expected")
        arcs.append(Arc(case.pin, case.select_label, case.side_label, figures[f"rise_w{index}_ps"],
                        figures[f"fall_w{index}_ps"]))
    if problems:
        raise BalanceError("\n".join(problems))
    return arcs


def worst_arc(arcs):
    """The arc with the largest imbalance, the first of equals."""
    if not arcs:
        raise BalanceError("no arc measured")
    return max(arcs, key=lambda arc: arc.imbalance)


def slowest_arc(arcs):
    """The arc with the largest mean delay, the first of equals."""
    if not arcs:
        raise BalanceError("no arc measured")
    return max(arcs, key=lambda arc: arc.mean)


# LIBERTY
@dataclass(frozen=True)
class LibertyPoint:
    slew_ns: float
    load_pf: float
    rise_ns: float
    fall_ns: float


def liberty_path():
    try:
        return kit.hd_liberty(CORNER_NAME)
    except KitError as error:
        raise BalanceError(str(error)) from None


def cell_text(path, cell):
    try:
        return kit.cell_text(path, cell)
    except KitError as error:
        raise BalanceError(str(error)) from None


def unquoted(value):
    return str(value).strip().strip('"')


def liberty_point(text, cell, pin="Z", related="A"):
    """cell_rise and cell_fall of the related pin's combinational arc at the middle index point."""
    try:
        library = parse_liberty(text)
    except Exception as error:  # the parser raises its own error types for garbled text
        raise BalanceError(f"Liberty: not understood: {str(error).splitlines()[0]}") from None
    cells = [group for group in library.get_groups("cell") if unquoted(group.args[0]) == cell]
    if len(cells) != 1:
        raise BalanceError(f"Liberty: {len(cells)} cell groups {cell}")
    pins = [group for group in cells[0].get_groups("pin") if unquoted(group.args[0]) == pin]
    if len(pins) != 1:
        raise BalanceError(f"Liberty: {cell} has {len(pins)} pin groups {pin}")
    arcs = [group for group in pins[0].get_groups("timing")
            if unquoted(group.get("related_pin")) == related
            and unquoted(group.get("timing_type", "combinational")) == "combinational"]
    if len(arcs) != 1:
        raise BalanceError(f"Liberty: {cell} {pin} has {len(arcs)} combinational arcs from {related}")
    point = {}
    for kind in ("cell_rise", "cell_fall"):
        where = f"Liberty: {cell} {related} to {pin} {kind}"
        tables = arcs[0].get_groups(kind)
        if len(tables) != 1:
            raise BalanceError(f"{where}: {len(tables)} tables")
        try:
            index_1 = [float(v) for v in tables[0].get_array("index_1").flatten()]
            index_2 = [float(v) for v in tables[0].get_array("index_2").flatten()]
            values = tables[0].get_array("values")
        except (KeyError, TypeError, ValueError, AttributeError):
            raise BalanceError(f"{where}: index_1, index_2 or values missing or not understood") from None
        if values.shape != (len(index_1), len(index_2)):
            raise BalanceError(f"{where}: values are not {len(index_1)} by {len(index_2)}")
        if len(index_1) % 2 == 0 or len(index_2) % 2 == 0:
            raise BalanceError(f"{where}: an even index has no middle")
        row, column = len(index_1) // 2, len(index_2) // 2
        point[kind] = (index_1[row], index_2[column], float(values[row][column]))
    if point["cell_rise"][:2] != point["cell_fall"][:2]:
        raise BalanceError(f"Liberty: {cell}: cell_rise and cell_fall have different middle index points")
    slew, load, rise = point["cell_rise"]
    return LibertyPoint(slew, load, rise, point["cell_fall"][2])


def liberty_points(text, cell, bench):
    """{pin: LibertyPoint} of each data input. Arcs whose middle index points differ fail."""
    points = {pin: liberty_point(text, cell, bench.output, pin) for pin in bench.data}
    first = next(iter(points.values()))
    for pin, point in points.items():
        if (point.slew_ns, point.load_pf) != (first.slew_ns, first.load_pf):
            raise BalanceError(f"Liberty: {cell}: {pin} to {bench.output} has its middle point at "
                               f"{point.slew_ns * 1e3:.4f} ps and {point.load_pf * 1e3:.4f} fF, "
                               f"{bench.data[0]} at {first.slew_ns * 1e3:.4f} ps and {first.load_pf * 1e3:.4f} fF")
    return points


# JUDGEMENT
def slowest_edges(arcs, pin):
    """The slowest rise and the slowest fall of a data input over its cases."""
    mine = [arc for arc in arcs if arc.pin == pin]
    if not mine:
        raise BalanceError(f"no arc from {pin}")
    return max(arc.rise for arc in mine), max(arc.fall for arc in mine)


def liberty_problems(where, rise_ps, fall_ps, point, limit=LIBERTY_LIMIT_PERCENT):
    problems = []
    for edge, bench_ps, liberty_ns in (("rise", rise_ps, point.rise_ns), ("fall", fall_ps, point.fall_ns)):
        off = off_by_percent(bench_ps, liberty_ns * 1e3)
        if abs(off) > limit:
            problems.append(f"{where}: {edge} {bench_ps:.1f} ps is {off:+.1f} % from the Liberty's "
                            f"{liberty_ns * 1e3:.1f} ps (limit {limit:.0f} %)")
    return problems


@dataclass(frozen=True)
class Judgement:
    """One pair's worst and slowest arcs, its margin and its delay ratio."""
    pair: Pair
    worst: Arc
    hd_worst: Arc
    slowest: Arc
    hd_slowest: Arc

    @property
    def margin(self):
        return self.hd_worst.imbalance - self.worst.imbalance

    @property
    def delay_ratio(self):
        return self.slowest.mean / self.hd_slowest.mean

    @property
    def too_slow(self):
        return over_limit(self.slowest.mean, self.hd_slowest.mean, DELAY_LIMIT)


def judge(pairs, arcs):
    return [Judgement(pair, worst_arc(arcs[pair.ours]), worst_arc(arcs[pair.hd]), slowest_arc(arcs[pair.ours]),
                      slowest_arc(arcs[pair.hd])) for pair in pairs]


def pending_list(path=PENDING):
    try:
        return read_pending(path)
    except FileNotFoundError as error:
        raise BalanceError(str(error)) from None


def balance_problems(judgements, rows):
    """A pair worse than hd needs its adsel:balance row, a pair slower than the allowance its adsel:delay
    row. A row for a pair within, or for no pair judged, is stale."""
    balance, delay = {}, {}
    for item in judgements:
        name, worse = item.pair.name, item.margin < 0
        balance[name] = (worse, f"margin {item.margin:+.1f} points, {'worse' if worse else 'not worse'} than hd")
        delay[name] = (item.too_slow, f"mean delay {item.slowest.mean:.1f} ps on {item.slowest.pin} is "
                                      f"{item.delay_ratio:.3f} times hd's {item.hd_slowest.mean:.1f} ps on "
                                      f"{item.hd_slowest.pin}, {'past' if item.too_slow else 'within'} "
                                      f"{DELAY_LIMIT:.2f}")
    return pending_problems(BALANCE_PREFIX, balance, rows) + pending_problems(DELAY_PREFIX, delay, rows)


# RUNS
def check_netlist(cell, ports, netlist_dir=NETLIST_DIR, gds_dir=GDS_DIR):
    path = Path(netlist_dir) / f"{cell}.spice"
    if not path.is_file():
        raise BalanceError(f"{path}: no netlist, `make balance` extracts it")
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", path.read_text(), re.M | re.I)
    if not match or tuple(match.group(1).split()) != tuple(ports):
        found = match.group(1).strip() if match else "none"
        raise BalanceError(f"{path}: ports of {cell} are {found}, the deck expects {' '.join(ports)}")
    layout = Path(gds_dir) / f"{cell}.gds"
    if layout.is_file() and layout.stat().st_mtime > path.stat().st_mtime:
        raise BalanceError(f"{path}: older than {layout}, `make balance` extracts it again")
    return path


def models_path():
    try:
        return ngspice.models_path()
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None


def simulate(cell, bench, text, vdd, folder, timeout=TIMEOUT_SECONDS):
    """One ngspice process for every case of the cell; its arcs."""
    try:
        log = ngspice.simulate(cell, text, folder, timeout)
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None
    try:
        return arcs_of(bench, parse_figures(log, *log_names(bench)), vdd)
    except BalanceError as error:
        run_log = Path(folder) / "run.log"
        raise BalanceError("\n".join(f"{cell}: {run_log}: {line}" for line in str(error).splitlines())) from None


def run_all(runs, template, points, jobs, timeout):
    """{cell: [Arc]}: one ngspice process a cell on one thread, up to jobs at once."""
    models, vdd = models_path(), deck_vdd(template)
    work = {}
    for cell, run in runs.items():
        netlist = check_netlist(cell, run.bench.ports)
        point = next(iter(points[run.point_of].values()))
        work[cell] = deck_text(template, run.bench, cell, netlist, models, point)
    results, errors = {}, []
    # the runs with the most cases go first, so that a long one never starts last
    longest_first = sorted(work, key=lambda cell: -len(runs[cell].bench.cases))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(simulate, cell, runs[cell].bench, work[cell], vdd, RUN_DIR / cell, timeout)
                   for cell in longest_first}
        for cell in work:
            future = futures[cell]
            try:
                results[cell] = future.result()
            except BalanceError as error:
                errors.append(str(error))
    if errors:
        raise BalanceError("\n".join(errors))
    return results


# REPORT
def case_name(arc):
    return arc.pin if arc.side == "-" else f"{arc.pin}, others {arc.side}"


def summary_lines(judgements):
    lines = ["| cell | worst input | selects | other inputs | rise ps | fall ps | mean ps | \\|rise - fall\\| ps "
             "| imbalance % | margin points | slowest input | its mean ps | delay ratio |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for item in judgements:
        for cell, worst, slowest in ((item.pair.ours, item.worst, item.slowest),
                                     (item.pair.hd, item.hd_worst, item.hd_slowest)):
            ours = cell == item.pair.ours
            margin = f"{item.margin:+.1f}" if ours else "-"
            ratio = f"{item.delay_ratio:.3f}" if ours else "-"
            lines.append(f"| {cell} | {worst.pin} | {worst.selects} | {worst.side} | {worst.rise:.1f} "
                         f"| {worst.fall:.1f} | {worst.mean:.1f} | {worst.gap:.1f} | {worst.imbalance:.1f} | {margin} "
                         f"| {case_name(slowest)} | {slowest.mean:.1f} | {ratio} |")
    return lines


def arc_lines(arcs):
    lines = ["| cell | input | selects | other inputs | rise ps | fall ps | mean ps | \\|rise - fall\\| ps "
             "| imbalance % |",
             "|---|---|---|---|---|---|---|---|---|"]
    for cell, cell_arcs in arcs.items():
        for arc in cell_arcs:
            lines.append(f"| {cell} | {arc.pin} | {arc.selects} | {arc.side} | {arc.rise:.1f} | {arc.fall:.1f} "
                         f"| {arc.mean:.1f} | {arc.gap:.1f} | {arc.imbalance:.1f} |")
    return lines


def liberty_lines(arcs, points):
    lines = ["| cell | input | slew ps | load fF | slowest rise ps | Liberty rise ps | off % | slowest fall ps "
             "| Liberty fall ps | off % |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, cell_points in points.items():
        for pin, point in cell_points.items():
            rise, fall = slowest_edges(arcs[cell], pin)
            lines.append(f"| {cell} | {pin} | {point.slew_ns * 1e3:.3f} | {point.load_pf * 1e3:.4f} | {rise:.1f} "
                         f"| {point.rise_ns * 1e3:.1f} | {off_by_percent(rise, point.rise_ns * 1e3):+.1f} "
                         f"| {fall:.1f} | {point.fall_ns * 1e3:.1f} | {off_by_percent(fall, point.fall_ns * 1e3):+.1f} |")
    return lines


def write_markdown(judgements, arcs, points, unlisted, pending, problems, command, commit, seconds, path=REPORT_MD):
    lines = [
        "<!-- Generated by adsel/balance.py (`make balance`); do not edit. "
        "Rebuild the copy in reports/ with: make reports -->",
        "",
        "# Rise and fall balance beside hd",
        "",
        f"Made by `make balance` at commit {commit}, in {seconds:.0f} s. Its last step is `{command}`.",
        "",
        "We simulate each cell's extracted netlist (build/extracted/CELL.spice from `signoff extract`)",
        f"with ngspice and the kit's combined models at {CORNER}, one process a cell, in",
        "tests/cases/balance.sp as adsel.balance fills it (build/balance/CELL/deck.sp).",
        "",
        f"- Slew and load: the middle index point of the hd neighbour's output timing tables in {LIBERTY_NAME},",
        "  slew from index_1 (20 to 80 %), load outside the cell from index_2. Our cell runs at its",
        "  neighbour's point. Each input is a straight ramp of slew / 0.6 from 0 to 100 %.",
        f"- Cases: each data input of a mux with the select levels that pass it, once with the other data",
        f"  inputs low and once high. Each case has a {WINDOW_PS / 1e3:.0f} ns window in which its input "
        f"toggles at {EDGES_PS[0] / 1e3:.0f} and {EDGES_PS[1] / 1e3:.0f} ns.",
        "  The deck prints every select, every other data input and the output at the edges, and",
        f"  adsel.balance fails where one is more than {LEVEL_LIMIT * 100:.0f} % of the supply from its level.",
        "- Delays run from 50 % of the input to 50 % of the output. Rise and fall are the output's.",
        "- Imbalance is 100 |rise - fall| / mean. Each cell's worst case is the one with the largest",
        "  imbalance. A pair's margin is hd's worst imbalance minus ours, in percentage points, and a",
        "  negative margin needs its adsel:balance row on signoff/pending.",
        "- The delay ratio is our slowest case's mean delay over hd's slowest case's. A ratio over",
        f"  {DELAY_LIMIT:.2f} needs its adsel:delay row. A row with nothing behind it fails.",
        "- An hd cell's slowest rise and slowest fall over its cases on each data input must lie within",
        f"  {LIBERTY_LIMIT_PERCENT:.0f} % of its Liberty's, which gives one entry for the arc whatever the other inputs.",
        "",
        "## Worst case of each cell",
        "",
    ]
    lines += summary_lines(judgements)
    if unlisted:
        lines += ["", "Not in cells/cells.csv yet, so only their hd neighbours ran: "
                  + ", ".join(pair.ours for pair in unlisted) + "."]
    lines += ["", "## hd cells against their Liberty", ""]
    lines += liberty_lines(arcs, points)
    lines += ["", "## Every case", ""]
    lines += arc_lines(arcs)
    past = [BALANCE_PREFIX + item.pair.name for item in judgements if item.margin < 0]
    past += [DELAY_PREFIX + item.pair.name for item in judgements if item.too_slow]
    if past:
        lines += ["", "## On signoff/pending", ""]
        lines += [f"- {key}: {pending.get(key) or 'not on signoff/pending.'}" for key in past]
    write_report(path, lines, problems)


# COMMAND LINE
def prepare():
    """The pairs of listed cells, the pairs not listed yet and the cells to run."""
    try:
        cells = load_cells()
    except CellTableError as error:
        raise BalanceError(str(error)) from None
    listed = listed_pairs(cells)
    return listed, [pair for pair in PAIRS if pair not in listed], cells_to_run(listed)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.balance")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds for one run")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    parser.add_argument("--kit-netlists", action="store_true",
                        help="print the kit cells whose extracted netlists the bench reads, and stop "
                             "(our cells' come from make extracted)")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        listed, unlisted, runs = prepare()
        if args.kit_netlists:
            print(" ".join(cell for cell in runs if cell.startswith(HD)))
            return 0
        template = read_deck()
        library = liberty_path()
        if not library.is_file():
            raise BalanceError(f"{library}: no Liberty")
        points = {cell: liberty_points(cell_text(library, cell), cell, run.bench)
                  for cell, run in runs.items() if cell.startswith(HD)}
        pending = pending_list(args.pending)
        arcs = run_all(runs, template, points, args.jobs, args.timeout)
        judgements = judge(listed, arcs)
        problems = []
        for cell, cell_points in points.items():
            for pin, point in cell_points.items():
                problems += liberty_problems(f"{cell} {pin}", *slowest_edges(arcs[cell], pin), point)
    except BalanceError as error:
        for line in str(error).splitlines():
            print(f"balance: FAIL: {line}", file=sys.stderr)
        return 1
    problems += balance_problems(judgements, pending)
    command = " ".join(["python -m adsel.balance"] + (argv if argv is not None else sys.argv[1:]))
    seconds = time.monotonic() - start
    write_markdown(judgements, arcs, points, unlisted, pending, problems, command, commit_name(), seconds,
                   Path(args.markdown))
    print(f"Rise and fall delay after extraction, {CORNER}, at the middle point of each hd cell's table "
          f"(python -m adsel.balance)")
    print("\n".join(summary_lines(judgements)))
    if unlisted:
        print("not in cells/cells.csv yet, hd neighbours only: " + ", ".join(pair.ours for pair in unlisted))
    print()
    print("\n".join(liberty_lines(arcs, points)))
    print()
    print("\n".join(arc_lines(arcs)))
    for text in problems:
        print(f"balance: FAIL: {text}", file=sys.stderr)
    print(f"balance: report in {args.markdown}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
