import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from adsel import ngspice
from adsel.cells import CellTableError, load_cells
from adsel.characterise import CharacteriseError, hd_index
from adsel.corners import load_corners
from adsel.runs import commit_name, write_report
from adsel.template import ROOT, display_path
from adsel.three_state import (SUPPLIES, ThreeStateError, crossing, describe, level_before, liberty_path,
                               netlist_ports, read_waveform, three_state_cells)

RUN_DIR = ROOT / "build" / "sta_agreement"
REPORT_MD = ROOT / "build" / "reports" / "sta_agreement.md"
CORNERS = tuple(load_corners())
TIMEOUT_SECONDS = 300
JOBS = 2


class AgreementError(RuntimeError):
    pass


# LIMITS
# the arcs check's bar: 5 % of the ngspice figure or 2 ps, whichever is larger
LIMIT_PERCENT = 5.0
LIMIT_FLOOR_PS = 2.0

# POINTS
# the diagonal of the 7 x 7 grid, 0-based: (1, 1), (4, 4) and (7, 7)
POINTS = (0, 3, 6)
EDGES = ("rise", "fall")
FIGURES = ("delay", "slew")

# BENCH
EDGE_START_PS = 100.0
# a straight ramp takes slew / 0.6 from 0 to 100 %, the slew being 20 to 80 %
RAMP_PER_SLEW = 1 / 0.6
# after the ramp, time for the output edge: at (7, 7) Z's edge takes about as long as the ramp
SETTLE_RAMPS = 1.0
SETTLE_PS = 2000.0
# Each point has its own transient, with the longest step a thousandth of its ramp and no more than
# 1 ps where the ramp is short, so that the slow points do not run at the quick ones' step.
STEP_PS = 1.0
STEPS_PER_RAMP = 1000
# Z must start within this share of vdd of the rail it leaves
START_SHARE = 0.05


def limit_ps(ngspice_ps):
    return max(LIMIT_PERCENT / 100 * abs(ngspice_ps), LIMIT_FLOOR_PS)


@dataclass(frozen=True)
class Point:
    """One grid point: its 1-based place on the diagonal, the input slew and the load outside the cell."""
    place: int
    slew_ps: float
    load_ff: float

    @property
    def name(self):
        return f"({self.place}, {self.place})"

    def prefix(self, edge):
        return f"{edge}{self.place}"


def grid_points(index):
    """The diagonal points of the characteriser's grid: the slew and the load outside the cell."""
    return tuple(Point(k + 1, index.slews[k] * 1e12, index.loads[k] * 1e15) for k in POINTS)


# COMPARISON
@dataclass(frozen=True)
class Row:
    cell: str
    corner: str
    point: Point
    edge: str  # Z's edge
    figure: str
    sta_ps: float
    ngspice_ps: float

    @property
    def difference(self):
        return self.sta_ps - self.ngspice_ps

    @property
    def error_percent(self):
        return 100 * self.difference / abs(self.ngspice_ps)

    @property
    def limit(self):
        return limit_ps(self.ngspice_ps)

    @property
    def passed(self):
        return abs(self.difference) <= self.limit

    def line(self):
        return (f"{self.cell} {self.corner} {self.point.name} Z {self.edge} {self.figure}: OpenSTA "
                f"{self.sta_ps:.2f} ps, ngspice {self.ngspice_ps:.2f} ps, difference {self.difference:+.2f} ps "
                f"({self.error_percent:+.1f} %), limit {self.limit:.2f} ps (slew {self.point.slew_ps:.1f} ps, "
                f"{self.point.load_ff:.4f} fF outside): {'pass' if self.passed else 'FAIL'}")


def judge(cell, corner, points, sta, spice):
    """sta and spice are {(place, edge, figure): ps}; a figure missing from either fails."""
    rows = []
    for point in points:
        for edge in EDGES:
            for figure in FIGURES:
                key = (point.place, edge, figure)
                for name, figures in (("OpenSTA", sta), ("ngspice", spice)):
                    if key not in figures:
                        raise AgreementError(f"{cell} {corner}: no {name} {figure} of Z {edge} at {point.name}")
                rows.append(Row(cell, corner, point, edge, figure, sta[key], spice[key]))
    return rows


# OPENSTA
def verilog_text(cell):
    return "\n".join([
        "module top (data, enable, z);",
        "  input data;",
        "  input enable;",
        "  output z;",
        f"  {cell.name} u (.{cell.data}(data), .{cell.enable}(enable), .{cell.output}(z));",
        "endmodule", ""])


def sta_script(cell, library, points):
    """Each point's set-up, a marker line, then report_dcalc of the data arc. OpenSTA's units are the
    Liberty's: ns and pF."""
    lines = [f"read_liberty {{{library}}}", "read_verilog top.v", "link_design top",
             f"set_case_analysis {1 - cell.disabled} [get_ports enable]"]
    for point in points:
        lines += [f"set_input_transition {point.slew_ps / 1e3:.9g} [get_ports data]",
                  f"set_load {point.load_ff / 1e3:.9g} [get_ports z]",
                  f'puts "== point {point.place}"',
                  f"report_dcalc -from u/{cell.data} -to u/{cell.output} -digits 6"]
    return "\n".join(lines) + "\n"


ARC_LINE = re.compile(r"^(\S+) ([v^]) -> (\S+) ([v^])$")
FIGURE_LINE = re.compile(r"^(Delay|Slew) = (\S+)$")


def read_sta(text, cell, points):
    """{(place, Z edge, figure): ps} from the marked report_dcalc blocks: each point must give one
    delay and one slew for each edge of Z, and no error."""
    where = f"{cell.name}: OpenSTA"
    for line in text.splitlines():
        if line.startswith("Error"):
            raise AgreementError(f"{where}: {line}")
    figures, place, edge = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if line.startswith("== point "):
            place, edge = int(line.split()[-1]), None
            continue
        arc = ARC_LINE.match(line)
        if arc:
            if place is None or arc.group(1) != cell.data or arc.group(3) != cell.output:
                raise AgreementError(f"{where}:{number}: arc '{line}' is not {cell.data} to {cell.output} after a point marker")
            edge = "rise" if arc.group(4) == "^" else "fall"
            continue
        found = FIGURE_LINE.match(line)
        if found:
            if edge is None:
                raise AgreementError(f"{where}:{number}: '{line}' before any arc")
            key = (place, edge, found.group(1).lower())
            try:
                value = float(found.group(2))
            except ValueError:
                raise AgreementError(f"{where}:{number}: '{line}' is not a number") from None
            if key in figures:
                raise AgreementError(f"{where}:{number}: a second {key[2]} of Z {edge} at point {place}")
            figures[key] = value * 1e3
    wanted = {(point.place, edge, figure) for point in points for edge in EDGES for figure in FIGURES}
    missing = sorted(wanted - set(figures))
    if missing:
        raise AgreementError(f"{where}: no figure for " + ", ".join(f"{figure} of Z {edge} at point {place}"
                                                                       for place, edge, figure in missing))
    return figures


def run_sta(cell, corner, library, points, folder, timeout):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "top.v").write_text(verilog_text(cell))
    (folder / "sta.tcl").write_text(sta_script(cell, library, points))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "sta.tcl"], cwd=folder,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise AgreementError("sta: not on PATH") from None
    except subprocess.TimeoutExpired:
        raise AgreementError(f"{cell.name} {corner.name}: OpenSTA took over {timeout:g} s") from None
    text = done.stdout + done.stderr
    (folder / "sta.log").write_text(text)
    if done.returncode != 0:
        raise AgreementError(f"{cell.name} {corner.name}: OpenSTA exited {done.returncode}, see "
                             f"{display_path(folder / 'sta.log')}")
    return read_sta(text, cell, points)


# NGSPICE
def start_level(cell, edge):
    """The data level before the edge that takes Z to the given edge."""
    return cell.data_for[0] if edge == "rise" else cell.data_for[1]


def stop_ps(point):
    return EDGE_START_PS + point.slew_ps * RAMP_PER_SLEW * (1 + SETTLE_RAMPS) + SETTLE_PS


def step_ps(point):
    return max(STEP_PS, point.slew_ps * RAMP_PER_SLEW / STEPS_PER_RAMP)


def columns(point):
    return [f"v({point.prefix(edge)}_{name})" for edge in EDGES for name in ("data", "z")]


def deck_text(cell, corner, points, ports, netlist, models):
    """Every point and edge as its own copy of the cell, each from the operating point of its data level
    before the edge, with its load outside on Z. Each point's transient writes its own copies."""
    vdd = corner.vdd
    lines = [f"* sta_agreement: {cell.name}, {describe(corner)}",
             "",
             "* MODELS AND CELL",
             f'.lib "{models}" {corner.process}',
             f'.include "{netlist}"',
             f".temp {corner.temp:g}",
             ".option method=gear reltol=1e-4",
             "",
             "* SUPPLIES AND ENABLE",
             f"vvpwr vpwr 0 {vdd:g}", f"vvpb vpb 0 {vdd:g}", "vvgnd vgnd 0 0", "vvnb vnb 0 0",
             f"venable enable 0 dc {(1 - cell.disabled) * vdd:g}"]
    for point in points:
        ramp = point.slew_ps * RAMP_PER_SLEW
        for edge in EDGES:
            prefix = point.prefix(edge)
            first = start_level(cell, edge) * vdd
            last = vdd - first
            nets = {cell.data: f"{prefix}_data", cell.enable: "enable", cell.output: f"{prefix}_z",
                    **{supply: supply.lower() for supply in SUPPLIES}}
            lines += ["",
                      f"* Z {edge.upper()} AT {point.name}: slew {point.slew_ps:.3f} ps, {point.load_ff:.4f} fF",
                      f"v{prefix} {prefix}_data 0 pwl(0 {first:g} {EDGE_START_PS:.4f}p {first:g} "
                      f"{EDGE_START_PS + ramp:.4f}p {last:g})",
                      f"x{prefix} {' '.join(nets[port] for port in ports)} {cell.name}",
                      f"c{prefix} {prefix}_z 0 {point.load_ff:.6f}f"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for point in points:
        step = f"{step_ps(point):.4g}p"
        lines += [f"tran {step} {stop_ps(point):.0f}p 0 {step}",
                  f"wrdata point{point.place}.txt {' '.join(columns(point))}",
                  f"let rows{point.place} = length(time)", f"print rows{point.place}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_figures(times, data, z, edge, vdd, what):
    """(delay, slew) in ps: data's 50 % crossing to Z's 50 % crossing, and Z from 20 to 80 %."""
    rising = edge == "rise"
    start = EDGE_START_PS * 1e-12
    rail = 0.0 if rising else vdd
    try:
        before = level_before(times, z, start)
        if abs(before - rail) > START_SHARE * vdd:
            raise AgreementError(f"{what}: Z is {before:.3f} V before the edge, not within "
                                 f"{START_SHARE * vdd:.3f} V of {rail:g} V")
        middle = crossing(times, data, vdd / 2, data[-1] > data[0], start, f"{what}: data")
        out = crossing(times, z, vdd / 2, rising, start, f"{what}: Z")
        low = crossing(times, z, 0.2 * vdd, rising, start, f"{what}: Z")
        high = crossing(times, z, 0.8 * vdd, rising, start, f"{what}: Z")
    except ThreeStateError as error:
        raise AgreementError(str(error)) from None
    return (out - middle) * 1e12, abs(high - low) * 1e12


def run_ngspice(cell, corner, points, ports, netlist, models, folder, timeout):
    what = f"{cell.name} {corner.name}"
    try:
        log = ngspice.simulate(what, deck_text(cell, corner, points, ports, netlist, models), folder, timeout)
        rows = ngspice.read_figures(log, [f"rows{point.place}" for point in points])
        waves = {point.place: read_waveform(Path(folder) / f"point{point.place}.txt", columns(point),
                                            rows[f"rows{point.place}"]) for point in points}
    except (ngspice.NgspiceError, ThreeStateError) as error:
        raise AgreementError(str(error)) from None
    figures = {}
    for point in points:
        wave = waves[point.place]
        for edge in EDGES:
            prefix = point.prefix(edge)
            delay, slew = edge_figures(wave.times, wave.values[f"v({prefix}_data)"], wave.values[f"v({prefix}_z)"],
                                       edge, corner.vdd, f"{what} Z {edge} at {point.name}")
            figures[point.place, edge, "delay"] = delay
            figures[point.place, edge, "slew"] = slew
    return figures


# RUNS
def compare(cell, info, corner, library, ports, netlist, models, timeout):
    try:
        points = grid_points(hd_index(info, corner))
    except CharacteriseError as error:
        raise AgreementError(str(error)) from None
    folder = RUN_DIR / corner.name / cell.short
    sta = run_sta(cell, corner, library, points, folder, timeout)
    spice = run_ngspice(cell, corner, points, ports, netlist, models, folder, timeout)
    return judge(cell.name, corner.name, points, sta, spice)


def run_all(cells, infos, jobs, timeout):
    models = ngspice.models_path()
    work = {}
    for cell in cells:
        try:
            netlist, ports = netlist_ports(cell)
        except ThreeStateError as error:
            raise AgreementError(str(error)) from None
        for corner in CORNERS:
            library = liberty_path(corner)
            if not library.is_file():
                raise AgreementError(f"{display_path(library)}: no Liberty, `make lib` writes it")
            work[cell.name, corner.name] = (cell, infos[cell.name], corner, library, ports, netlist, models, timeout)
    rows, errors = [], []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(compare, *arguments) for arguments in work.values()]
        for future in futures:
            try:
                rows += future.result()
            except AgreementError as error:
                errors.append(str(error))
    if errors:
        raise AgreementError("\n".join(errors))
    return rows


# REPORT
def header_lines(command, commit, seconds):
    return [
        "<!-- Generated by adsel/sta_agreement.py (`make sta-agreement`); do not edit. -->",
        "",
        "# Three-state outputs: OpenSTA's reading of the Liberty against ngspice",
        "",
        f"Made by `make sta-agreement` at commit {commit}, in {seconds:.0f} s. Its last step is `{command}`.",
        "",
    ]


def write_markdown(rows, problems, command, commit, seconds, path=REPORT_MD):
    corners = ", ".join(f"{corner.name} ({describe(corner)})" for corner in CORNERS)
    lines = header_lines(command, commit, seconds) + [
        "Each cell with a three_state expression in cells/cells.csv drives Z alone, enabled, into one",
        "capacitor outside the cell. The data input is a straight ramp of the table's slew / 0.6.",
        f"We take the slew and the outside load of the grid points (1, 1), (4, 4) and (7, 7) at {corners}.",
        "",
        "- OpenSTA 3.1 reads build/lib/CORNER/adsel_sc_dh__CORNER.lib with the enable held by",
        "  `set_case_analysis`, `set_input_transition` on the data port and `set_load` on Z's port, and",
        "  reports each edge with `report_dcalc`. It adds Z's own pin capacitance to the load.",
        "- ngspice simulates build/extracted/CELL.spice with the kit's combined models, each edge from the",
        "  operating point of the data level before it. Each point has its own transient, whose longest",
        "  step is 1 ps, or a thousandth of the ramp where that is longer. We find the crossings in Python",
        "  from the waveforms that `wrdata` writes under build/sta_agreement/CORNER/CELL.",
        "- Delay is 50 % to 50 %, slew Z's 20 to 80 %. Limit: 5 % of the ngspice figure or 2 ps, whichever",
        "  is larger.",
        "",
        "## Figures",
        "",
        "| cell | corner | point | slew ps | outside load fF | Z edge | figure | OpenSTA ps | ngspice ps "
        "| difference ps | error | limit ps | result |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        lines.append(f"| {row.cell} | {row.corner} | {row.point.name} | {row.point.slew_ps:.1f} | {row.point.load_ff:.4f} "
                     f"| {row.edge} | {row.figure} | {row.sta_ps:.2f} | {row.ngspice_ps:.2f} | {row.difference:+.2f} "
                     f"| {row.error_percent:+.1f} % | {row.limit:.2f} | {'pass' if row.passed else 'FAIL'} |")
    write_report(path, lines, problems)


def write_failure(problems, command, commit, seconds, path):
    write_report(path, header_lines(command, commit, seconds) + ["The bench could not run."], problems)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.sta_agreement",
                                     description="OpenSTA's delays and slews of each three-state cell against "
                                                 "ngspice with the load outside the cell")
    parser.add_argument("--jobs", type=int, default=JOBS, help="cells and corners at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds for one run")
    parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error(f"--jobs {args.jobs}: at least one run at a time")
    command = " ".join(["python -m adsel.sta_agreement"] + (argv if argv is not None else sys.argv[1:]))
    start = time.monotonic()
    try:
        try:
            infos = load_cells()
            cells = three_state_cells(infos)
        except (CellTableError, ThreeStateError) as error:
            raise AgreementError(str(error)) from None
        rows = run_all(cells, infos, args.jobs, args.timeout)
    except AgreementError as error:
        problems = str(error).splitlines()
        write_failure(problems, command, commit_name(), time.monotonic() - start, Path(args.markdown))
        for line in problems:
            print(f"sta_agreement: FAIL: {line}", file=sys.stderr)
        return 1
    problems = [row.line() for row in rows if not row.passed]
    write_markdown(rows, problems, command, commit_name(), time.monotonic() - start, Path(args.markdown))
    print("Three-state outputs, OpenSTA against ngspice (python -m adsel.sta_agreement)")
    for row in rows:
        print(row.line())
    for line in problems:
        print(f"sta_agreement: FAIL: {line}", file=sys.stderr)
    print(f"sta_agreement: report in {args.markdown}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
