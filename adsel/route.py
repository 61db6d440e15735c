import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from adsel.cells import load_cells
from adsel.kit import HD_CELL_LEF, KitError, kit_root
from adsel.template import ROOT

SCRIPT = ROOT / "tech" / "openroad" / "route_cell.tcl"
RUN_DIR = ROOT / "build" / "route"
LEF_DIR = ROOT / "build" / "lef"
SITE_LEF = LEF_DIR / "adsel_dh_site.lef"
HD = Path("libs.ref") / "sky130_fd_sc_hd"
TECH_LEF = HD / "techlef" / "sky130_fd_sc_hd__nom.tlef"
HD_LEF = HD_CELL_LEF
TRACKS = Path("libs.tech") / "openlane" / "sky130_fd_sc_hd" / "tracks.info"
ORIENTATIONS = ("R0", "MX", "MY", "R180")
SITE_UM = 0.46
ROW_UM = 2.72
# Room around the cell: taps at each row start, three free sites, then the cell, and a ring outside
# the core for the ports. tapcell placed no tap at all in rows 6.9 um long, so the core is never
# narrower than 32 sites (14.72 um), where it placed them.
LEFT_SITES = 3
RIGHT_SITES = 6
CORE_MIN_SITES = 32
RING_UM = 2.76
TIMEOUT_SECONDS = 300
JOBS = 4
# One access point is one via that a neighbour's shapes or the block's own wires can block, so
# every pin needs two in every orientation.
MIN_ACCESS_POINTS = 2


class RouteError(RuntimeError):
    pass


@dataclass
class Result:
    cell: str
    orientation: str
    pins: list = field(default_factory=list)
    access: dict = field(default_factory=dict)
    problems: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems


# INPUTS
def read_tracks(path):
    """[(layer, x offset, x pitch, y offset, y pitch)] from the kit's tracks.info."""
    path = Path(path)
    if not path.is_file():
        raise RouteError(f"{path}: no track file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+([XY])\s+([\d.]+)\s+([\d.]+)\s*", line)
        if not match:
            raise RouteError(f"{path}:{number}: not a track line: {line!r}")
        layer, axis, offset, pitch = match.groups()
        found.setdefault(layer, {})[axis] = (offset, pitch)
    tracks = []
    for layer, axes in found.items():
        if set(axes) != {"X", "Y"}:
            raise RouteError(f"{path}: layer {layer} has no {'X' if 'X' not in axes else 'Y'} tracks")
        tracks.append((layer, *axes["X"], *axes["Y"]))
    return tracks


def cell_size(lef, cell):
    """(width, height) in um of MACRO cell in a LEF file."""
    lef = Path(lef)
    if not lef.is_file():
        raise RouteError(f"{lef}: no LEF for {cell}")
    text = lef.read_text()
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", text, re.M | re.S)
    if not macro:
        raise RouteError(f"{lef}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.M)
    if not size:
        raise RouteError(f"{lef}: MACRO {cell} has no SIZE")
    return float(size.group(1)), float(size.group(2))


# FLOORPLAN
def floorplan(width):
    """Die and core boxes and the cell's lower-left corner per orientation, in um.

    The core holds two double-height rows: the lower is R0 (R0 and MY cells), the upper MX (MX and
    R180 cells).
    """
    sites = max(LEFT_SITES + math.ceil(round(width / SITE_UM, 6)) + RIGHT_SITES, CORE_MIN_SITES)
    core = (RING_UM, 2 * ROW_UM, RING_UM + sites * SITE_UM, 6 * ROW_UM)
    die = (0.0, 0.0, core[2] + RING_UM, core[3] + 2 * ROW_UM)
    x = RING_UM + (LEFT_SITES + 1) * SITE_UM
    low, high = core[1], core[1] + 2 * ROW_UM
    location = {"R0": (x, low), "MY": (x, low), "MX": (x, high), "R180": (x, high)}
    return die, core, location


def netlist(cell, inputs, output):
    ports = list(inputs) + [output]
    lines = [f"module route_test ({', '.join(ports)});"]
    lines += [f"  input {name};" for name in inputs]
    lines += [f"  output {output};"]
    connections = ", ".join(f".{name}({name})" for name in ports)
    lines += [f"  {cell} dut ({connections});", "endmodule", ""]
    return "\n".join(lines)


def box(values):
    return "{" + " ".join(f"{v:.3f}" for v in values) + "}"


def settings(cell, orientation, lef, kit, folder, tracks, width):
    die, core, location = floorplan(width)
    track_list = " ".join("{" + " ".join(track) + "}" for track in tracks)
    values = [
        ("route_tech_lef", kit / TECH_LEF),
        ("route_hd_lef", kit / HD_LEF),
        ("route_site_lef", SITE_LEF),
        ("route_cell_lef", Path(lef).resolve()),
        ("route_netlist", folder / "route_test.v"),
        ("route_cell", cell),
        ("route_orientation", orientation),
        ("route_die", box(die)),
        ("route_core", box(core)),
        ("route_location", box(location[orientation])),
        ("route_tracks", "{" + track_list + "}"),
        ("route_drc_report", folder / "route_drc.rpt"),
    ]
    lines = ["# Generated by adsel.route; do not edit."]
    lines += [f"set {name} {value}" for name, value in values]
    lines += [f"source {SCRIPT}", ""]
    return "\n".join(lines)


# LOG
def judge(log, drc_report, pins, returncode=0):
    """(access points per pin, problems) of one run's log, DRC report and exit status."""
    access, problems, ended = {}, [], False
    nets, total, stopped, rails_checked = {}, None, None, False
    for line in log.splitlines():
        if line.startswith("adsel_check_rails: "):
            checked = re.fullmatch(r"adsel_check_rails: (\d+) met1 rails match (\d+) row edges of (\d+) rows\s*", line)
            if not checked or 0 in (int(checked.group(1)), int(checked.group(2))):
                problems.append(f"unparsed rail check line: {line.strip()}")
            else:
                rails_checked = True
            continue
        unreached = re.search(r"\[ERROR DRT-0073\] No access point for \S+/(\S+)", line)
        if unreached:
            problems.append(f"no access point for {unreached.group(1)} (DRT-0073)")
            continue
        if line.startswith("[ERROR") or line.startswith("Error:"):
            problems.append(line.strip())
            continue
        if not line.startswith("route: "):
            continue
        words = line.split()
        if words[1] == "access" and len(words) == 6 and words[5].isdigit():
            pin = words[4]
            if pin not in pins:
                problems.append(f"access count for {pin}, which is not a signal pin of the cell")
            elif pin in access:
                problems.append(f"two access counts for {pin} in the log")
            else:
                access[pin] = int(words[5])
        elif words[1] == "points" and len(words) == 3 and words[2].isdigit():
            total = int(words[2])
        elif words[1] == "net" and len(words) == 4 and words[3] in ("routed", "unrouted"):
            nets[words[2]] = words[3]
        elif words[1] == "stopped":
            stopped = line.split(None, 2)[2].strip() if len(words) > 2 else "no reason given"
        elif words[1] == "row":
            pass
        elif words[1:] == ["end"]:
            ended = True
        else:
            problems.append(f"unparsed log line: {line.strip()}")
    unreached = any("(DRT-0073)" in problem for problem in problems)
    if stopped and not unreached:
        problems.append(f"openroad stopped: {stopped}")
    for pin in pins:
        if pin not in access and not unreached:
            problems.append(f"no access count for {pin} in the log")
        elif access.get(pin) == 0:
            problems.append(f"no access point for {pin}")
        elif pin in access and access[pin] < MIN_ACCESS_POINTS:
            problems.append(f"pin {pin} has {access[pin]} access point{'s' if access[pin] != 1 else ''}, "
                            f"fewer than {MIN_ACCESS_POINTS}")
    if total is not None and sum(access.values()) != total:
        problems.append(f"the pins' access points add to {sum(access.values())}, pin_access made {total}")
    if not rails_checked and not stopped and not any("adsel_check_rails" in problem for problem in problems):
        problems.append("no rail check in the log (adsel_check_rails)")
    if not ended:
        problems.append("the log ends before the route did")
        return access, problems
    for pin in pins:
        if nets.get(pin) != "routed":
            problems.append(f"net {pin} {nets.get(pin, 'missing from the log')}")
    if drc_report is None:
        problems.append("no detailed-route DRC report")
    else:
        markers = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
        if markers:
            problems.append(f"{markers} detailed-route DRC marker(s)")
    if returncode != 0 and not problems:
        problems.append(f"openroad exited {returncode}")
    return access, problems


# RUN
def run_one(cell, orientation, lef, pins, kit, tracks, out, timeout=TIMEOUT_SECONDS):
    inputs, output = pins
    result = Result(cell, orientation, list(inputs) + [output])
    folder = (Path(out) / cell / orientation).resolve()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    width, _ = cell_size(lef, cell)
    (folder / "route_test.v").write_text(netlist(cell, inputs, output))
    (folder / "settings.tcl").write_text(settings(cell, orientation, lef, kit, folder, tracks, width))
    log_path = folder / "route.log"
    try:
        with log_path.open("w") as log:
            finished = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", "settings.tcl"],
                           cwd=folder, stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise RouteError("openroad is not on PATH") from None
    except subprocess.TimeoutExpired:
        result.problems.append(f"openroad ran past {timeout} s")
        return result
    report = folder / "route_drc.rpt"
    drc = report.read_text() if report.is_file() else None
    result.access, result.problems = judge(log_path.read_text(), drc, result.pins, finished.returncode)
    return result


def run(cells, lefs, out=RUN_DIR, jobs=JOBS, orientations=ORIENTATIONS):
    if shutil.which("openroad") is None:
        raise RouteError("openroad is not on PATH")
    try:
        kit = kit_root()
    except KitError as error:
        raise RouteError(str(error)) from None
    if not SITE_LEF.is_file():
        raise RouteError(f"{SITE_LEF}: no site LEF (make views-built)")
    tracks = read_tracks(kit / TRACKS)
    table = load_cells()
    work = []
    for cell in cells:
        if cell not in table:
            raise RouteError(f"{cell}: not in cells/cells.csv")
        cell_size(lefs[cell], cell)
        pins = (table[cell].inputs, table[cell].output)
        work += [(cell, orientation, lefs[cell], pins) for orientation in orientations]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, *job, kit, tracks, out) for job in work]
        return [future.result() for future in futures]


def access_table(results):
    """Access points of every pin of every cell in every orientation, and each pin's least."""
    orientations = [o for o in ORIENTATIONS if any(r.orientation == o for r in results)]
    cells = list(dict.fromkeys(r.cell for r in results))
    lines = [f"access points per pin, at least {MIN_ACCESS_POINTS} in every orientation",
             f"{'cell':<24} {'pin':<6}" + "".join(f" {o:>5}" for o in orientations) + "  least"]
    for cell in cells:
        runs = {r.orientation: r for r in results if r.cell == cell}
        pins = list(dict.fromkeys(pin for r in runs.values() for pin in r.pins))
        for pin in pins:
            counts = [runs[o].access.get(pin) if o in runs else None for o in orientations]
            columns = "".join(f" {'-' if c is None else c:>5}" for c in counts)
            # a count missing from any log leaves the least unknown
            least = "-" if None in counts else min(counts)
            lines.append(f"{cell:<24} {pin:<6}{columns}  {least:>5}")
    return "\n".join(lines)


def summary(results):
    lines = [access_table(results), "", f"{'cell':<24} {'orient':<7} result"]
    for result in results:
        verdict = "pass" if result.passed else "FAIL: " + "; ".join(result.problems)
        lines.append(f"{result.cell:<24} {result.orientation:<7} {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.route")
    parser.add_argument("cells", nargs="*", help="cells of cells/cells.csv (all when none)")
    parser.add_argument("--lef", help="one cell's LEF in place of build/lef/CELL.lef")
    parser.add_argument("--out", default=str(RUN_DIR))
    parser.add_argument("--jobs", type=int, default=JOBS)
    args = parser.parse_args(argv)
    try:
        cells = args.cells or list(load_cells())
        if args.lef and len(cells) != 1:
            raise RouteError("--lef takes exactly one cell")
        lefs = {cell: Path(args.lef) if args.lef else LEF_DIR / f"{cell}.lef" for cell in cells}
        results = run(cells, lefs, Path(args.out), args.jobs)
    except RouteError as error:
        print(f"adsel.route: {error}", file=sys.stderr)
        return 1
    print(summary(results))
    failed = [r for r in results if not r.passed]
    for result in failed:
        for problem in result.problems:
            print(f"adsel.route: {result.cell} {result.orientation}: {problem}", file=sys.stderr)
    print(f"routing test: {len(results) - len(failed)} of {len(results)} placements routed clean "
          f"with at least {MIN_ACCESS_POINTS} access points on every pin")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
