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
from adsel.kit import KitError, kit_root
from adsel.runs import commit_name, read_pending
from adsel.template import ROOT

DECK = ROOT / "tests" / "cases" / "einv_balance.sp"
NETLIST_DIR = ROOT / "build" / "extracted"
GDS_DIR = ROOT / "build" / "gds"
RUN_DIR = ROOT / "build" / "balance"
REPORT_MD = ROOT / "build" / "reports" / "balance.md"
PENDING = ROOT / "signoff" / "pending"
PENDING_PREFIX = "adsel:balance:"
LIBERTY_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"
CORNER = "tt, 25 C, 1.8 V"
OURS = "adsel_sc_dh__"
HD = "sky130_fd_sc_hd__"
FIGURES = ("rise_ps", "fall_ps")
TIMEOUT_SECONDS = 120
JOBS = 4
# Our bench of an hd cell may differ from hd's Liberty by extraction and characterisation, so the
# limit is wide. It still catches a factor of 2 or a swapped edge.
LIBERTY_LIMIT_PERCENT = 20.0


@dataclass(frozen=True)
class Pair:
    name: str            # einvp_4
    enable: str          # the enable port
    enable_level: str    # its level in the deck, enable on

    @property
    def ours(self):
        return OURS + self.name

    @property
    def hd(self):
        return HD + self.name

    @property
    def ports(self):
        return ("A", self.enable, "VGND", "VNB", "VPB", "VPWR", "Z")


PAIRS = (Pair("einvp_4", "TE", "vdd"), Pair("einvn_4", "TE_B", "0"))


class BalanceError(RuntimeError):
    pass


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


def deck_point(text):
    """The deck's input slew (20 to 80 %) in ns and outside load in pF, from its .param lines."""
    found = {}
    for name in ("slew", "load"):
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, re.M | re.I)
        if not match:
            raise BalanceError(f"the deck has no '.param {name} = VALUE' line")
        found[name] = spice_number(match.group(1))
    return found["slew"] / 1e-9, found["load"] / 1e-12


# NGSPICE LOG
def spice_number(text):
    try:
        return ngspice.spice_number(text)
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None


def parse_figures(text, names=FIGURES):
    """Each name once as 'name = number' in ngspice's log. An error, a failed measure or a garbled line fails."""
    try:
        figures = ngspice.read_figures(text, names)
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None
    for name, value in figures.items():
        if value <= 0:
            raise BalanceError(f"{name} is not a delay: {value}")
    return figures


# LIBERTY
@dataclass(frozen=True)
class LibertyPoint:
    slew_ns: float
    load_pf: float
    rise_ns: float
    fall_ns: float


def liberty_path():
    try:
        return kit_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY_NAME
    except KitError as error:
        raise BalanceError(str(error)) from None


def group_body(text, start):
    """The text between the brace that opens after start and the one that closes it."""
    opening = text.find("{", start)
    if opening < 0:
        raise BalanceError("Liberty group with no body")
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[opening + 1:index]
    raise BalanceError("Liberty group not closed")


def cell_text(path, cell):
    """A library holding the cell's group alone, so that the parser reads 60 kB, not the kit's 12 MB."""
    text = Path(path).read_text()
    start = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)", text)
    if not start:
        raise BalanceError(f"{path}: no cell {cell}")
    return f"library ({cell}) {{\n{start.group(0)} {{{group_body(text, start.end())}}}\n}}\n"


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


# JUDGEMENT
# einvn_4's middle load is 15.7354 fF, 0.17 % under einvp_4's 15.7621 fF where the deck runs. A load
# within 1 % moves a delay far less than the Liberty limit, so we compare at that entry all the same.
LOAD_LIMIT_PERCENT = 1.0


def same_point(deck, point, cell):
    """The deck's slew must be the Liberty's middle index to six digits, its load within 1 %."""
    slew, load = deck
    if not math.isclose(slew, point.slew_ns, rel_tol=1e-6) \
            or not math.isclose(load, point.load_pf, rel_tol=LOAD_LIMIT_PERCENT / 100):
        return [f"{cell}: the deck runs at {slew * 1e3:.4f} ps and {load * 1e3:.4f} fF, the Liberty's middle point "
                f"is {point.slew_ns * 1e3:.4f} ps and {point.load_pf * 1e3:.4f} fF"]
    return []


def liberty_problems(cell, figures, point, limit=LIBERTY_LIMIT_PERCENT):
    problems = []
    for name, liberty_ns in (("rise_ps", point.rise_ns), ("fall_ps", point.fall_ns)):
        off = off_by_percent(figures[name], liberty_ns * 1e3)
        if abs(off) > limit:
            problems.append(f"{cell}: {name[:4]} {figures[name]:.1f} ps is {off:+.1f} % from the Liberty's "
                            f"{liberty_ns * 1e3:.1f} ps (limit {limit:.0f} %)")
    return problems


def pending_list(path=PENDING):
    try:
        return read_pending(path)
    except FileNotFoundError as error:
        raise BalanceError(str(error)) from None


def pending_problems(margins, rows):
    """A pair worse than hd needs its pending row. A row for a pair that is not worse is stale."""
    problems = []
    for name, margin in margins.items():
        key = PENDING_PREFIX + name
        if margin < 0 and key not in rows:
            problems.append(f"{name}: margin {margin:.1f} points, worse than hd, and signoff/pending has no {key}")
        elif margin < 0 and not rows[key]:
            problems.append(f"{key}: on signoff/pending with no reason")
        elif margin >= 0 and key in rows:
            problems.append(f"{key}: on signoff/pending but the margin is {margin:.1f} points, not worse than hd")
    for key in sorted(rows):
        if key.startswith(PENDING_PREFIX) and key[len(PENDING_PREFIX):] not in margins:
            problems.append(f"{key}: on signoff/pending but names no pair of this bench")
    return problems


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


def simulate(cell, deck_text, folder, timeout=TIMEOUT_SECONDS):
    try:
        return parse_figures(ngspice.simulate(cell, deck_text, folder, timeout))
    except ngspice.NgspiceError as error:
        raise BalanceError(str(error)) from None
    except BalanceError as error:
        raise BalanceError(f"{cell}: {Path(folder) / 'run.log'}: {error}") from None


def run_all(jobs, timeout):
    """Four runs, each ngspice its own process on one thread, up to jobs at once."""
    template = DECK.read_text()
    models = models_path()
    work = {}
    for pair in PAIRS:
        for cell in (pair.ours, pair.hd):
            netlist = check_netlist(cell, pair.ports)
            text = fill_deck(template, {"dut": cell, "netlist": netlist, "models": models,
                                        "enable": pair.enable_level})
            work[cell] = text
    results, errors = {}, []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {cell: pool.submit(simulate, cell, text, RUN_DIR / cell, timeout) for cell, text in work.items()}
        for cell, future in futures.items():
            try:
                results[cell] = future.result()
            except BalanceError as error:
                errors.append(str(error))
    if errors:
        raise BalanceError("\n".join(errors))
    return results


# REPORT
@dataclass
class Row:
    cell: str
    rise: float
    fall: float
    liberty: LibertyPoint = None

    @property
    def mean(self):
        return (self.rise + self.fall) / 2.0

    @property
    def imbalance(self):
        return imbalance_percent(self.rise, self.fall)


def margins_of(rows):
    return {pair.name: rows[pair.hd].imbalance - rows[pair.ours].imbalance for pair in PAIRS}


def table_lines(rows, margins):
    lines = ["| cell | rise ps | fall ps | mean ps | imbalance % | margin points "
             "| Liberty rise ps | Liberty fall ps | rise vs Liberty % | fall vs Liberty % |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for pair in PAIRS:
        for cell in (pair.ours, pair.hd):
            row = rows[cell]
            margin = f"{margins[pair.name]:+.1f}" if cell == pair.ours else "-"
            if row.liberty:
                rise_ns, fall_ns = row.liberty.rise_ns, row.liberty.fall_ns
                rise_off, fall_off = off_by_percent(row.rise, rise_ns * 1e3), off_by_percent(row.fall, fall_ns * 1e3)
                liberty = f"{rise_ns * 1e3:.1f} | {fall_ns * 1e3:.1f} | {rise_off:+.1f} | {fall_off:+.1f}"
            else:
                liberty = "- | - | - | -"
            lines.append(f"| {cell} | {row.rise:.1f} | {row.fall:.1f} | {row.mean:.1f} | {row.imbalance:.1f} "
                         f"| {margin} | {liberty} |")
    return lines


def write_markdown(rows, margins, deck, points, pending, problems, command, commit, seconds, path=REPORT_MD):
    slew_ps, load_ff = deck[0] * 1e3, deck[1] * 1e3
    lines = [
        "<!-- Generated by adsel/balance.py (`make balance`); do not edit. "
        "Rebuild the copy in reports/ with: make reports -->",
        "",
        "# Rise and fall balance of the tri-state inverters",
        "",
        f"Made by `make balance` at commit {commit}, in {seconds:.0f} s. Its last step is `{command}`.",
        "",
        "We simulate each cell's extracted netlist (build/extracted/CELL.spice from `signoff extract`)",
        "in tests/cases/einv_balance.sp with ngspice and the kit's combined models.",
        "",
        f"- corner: {CORNER}",
        f"- input slew: {slew_ps:.3f} ps from 20 to 80 %, a straight ramp of {slew_ps / 0.6:.3f} ps from 0 to 100 %",
        f"- load: {load_ff:.4f} fF on Z outside the cell",
        "- enable on: TE at 1.8 V for einvp_4, TE_B at 0 V for einvn_4",
        f"- Liberty: {LIBERTY_NAME}, A to Z cell_rise and cell_fall at the middle index ("
        + ", ".join(f"{cell[len(HD):]} at {point.slew_ns * 1e3:.3f} ps and {point.load_pf * 1e3:.4f} fF"
                    for cell, point in points.items()) + ")",
        "",
        "The slew and load are the middle index point of sky130_fd_sc_hd__einvp_4's Z timing tables.",
        "Delays run from 50 % of A to 50 % of Z. Rise is A falling to Z rising, fall is A rising",
        "to Z falling. Imbalance is 100 |rise - fall| / mean. A pair's margin is hd's imbalance",
        "minus ours, in percentage points, and a negative margin needs its row on signoff/pending.",
        f"An hd cell's bench figure must lie within {LIBERTY_LIMIT_PERCENT:.0f} % of its Liberty's.",
        "",
    ]
    lines += table_lines(rows, margins)
    worse = [name for name, margin in margins.items() if margin < 0]
    if worse:
        lines += ["", "## Pairs worse than hd", ""]
        for name in worse:
            reason = pending.get(PENDING_PREFIX + name)
            lines.append(f"- {name}: {margins[name]:+.1f} points, "
                         + (f"on signoff/pending: {reason}" if reason else "not on signoff/pending."))
    if problems:
        lines += ["", "## Failures", ""]
        lines += [f"- {text}" for text in problems]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m adsel.balance")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_SECONDS, help="seconds for one run")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--markdown", default=str(REPORT_MD.relative_to(ROOT)))
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        deck = deck_point(DECK.read_text())
        library = liberty_path()
        if not library.is_file():
            raise BalanceError(f"{library}: no Liberty")
        points = {pair.hd: liberty_point(cell_text(library, pair.hd), pair.hd) for pair in PAIRS}
        problems = []
        for cell, point in points.items():
            problems += same_point(deck, point, cell)
        if problems:
            raise BalanceError("\n".join(problems))
        pending = pending_list(args.pending)
        figures = run_all(args.jobs, args.timeout)
    except BalanceError as error:
        for line in str(error).splitlines():
            print(f"balance: FAIL: {line}", file=sys.stderr)
        return 1
    rows = {cell: Row(cell, values["rise_ps"], values["fall_ps"], points.get(cell)) for cell, values in figures.items()}
    margins = margins_of(rows)
    for cell, point in points.items():
        problems += liberty_problems(cell, figures[cell], point)
    problems += pending_problems(margins, pending)
    command = " ".join(["python -m adsel.balance"] + (argv if argv is not None else sys.argv[1:]))
    seconds = time.monotonic() - start
    write_markdown(rows, margins, deck, points, pending, problems, command, commit_name(), seconds,
                   Path(args.markdown))
    print(f"Rise and fall delay after extraction, {CORNER}, slew {deck[0] * 1e3:.3f} ps (20 to 80 %), "
          f"load {deck[1] * 1e3:.4f} fF (python -m adsel.balance)")
    print("\n".join(table_lines(rows, margins)))
    for text in problems:
        print(f"balance: FAIL: {text}", file=sys.stderr)
    print(f"balance: report in {args.markdown}")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
