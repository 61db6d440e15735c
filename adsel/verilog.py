import argparse
import math
import re
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from liberty.parser import parse_liberty

from adsel.cells import CellTableError, cell_info, expression_names
from adsel.template import ROOT, display_path, write_whole

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
LIBERTY = ROOT / "build" / "lib" / "tt_025C_1v80" / "adsel_sc_dh__tt_025C_1v80.lib"
# a delay is the (4, 4) entry of a 7 x 7 table
TABLE_SIZE = 7
MIDDLE = 3
ENTRY = f"entry ({MIDDLE + 1}, {MIDDLE + 1})"
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"


class VerilogError(ValueError):
    pass


def verilog_expression(liberty):
    """Liberty to Verilog: ! & | ^ stay, a space between operands is AND and becomes &."""
    if not re.fullmatch(r"[A-Za-z0-9_!&|^() ]+", liberty):
        raise VerilogError(f"cannot translate Liberty expression '{liberty}'")
    return re.sub(r"(?<=[A-Za-z0-9_)])\s+(?=[A-Za-z0-9_!(])", " & ", liberty.strip())


# LIBERTY
def unquoted(value):
    return str(value).strip().strip('"')


def number(value):
    """A value as the shortest decimal that reads back to it, never in exponent form."""
    return f"{Decimal(repr(value)).normalize():f}"


@dataclass(frozen=True)
class Entry:
    """The (4, 4) entry of one delay table."""
    arc: str
    table: str
    slew_ns: float
    load_pf: float
    delay_ns: float
    table_ns: float  # the entry as the table gives it, negative ones too


@dataclass(frozen=True)
class SpecifyPath:
    pin: str
    output: str
    delays: tuple  # one Entry a Verilog delay, in Verilog's order
    note: str = ""


class Liberty:
    """A Liberty read with liberty-parser, its units those of the models: ns and pF."""

    def __init__(self, path):
        self.path = Path(path)
        self.where = display_path(path)
        if not self.path.is_file():
            raise VerilogError(f"{self.where}: no such Liberty")
        try:
            self.library = parse_liberty(self.path.read_text())
        except Exception as error:  # the parser raises its own error types for garbled text
            first = (str(error).splitlines() or [type(error).__name__])[0]
            raise VerilogError(f"{self.where}: not understood: {first}") from None
        if self.library.group_name != "library":
            raise VerilogError(f"{self.where}: not understood: a {self.library.group_name} group, not a library")
        time_unit = unquoted(self.library.get("time_unit", ""))
        if time_unit != "1ns":
            raise VerilogError(f"{self.where}: time_unit '{time_unit}', not 1ns as the models' timescale")
        load_unit = self.library.get("capacitive_load_unit")
        try:
            in_pf = float(load_unit[0]) == 1 and unquoted(load_unit[1]).lower() == "pf"
        except (TypeError, ValueError, IndexError):
            in_pf = False
        if not in_pf:
            raise VerilogError(f"{self.where}: capacitive_load_unit {load_unit}, not (1, pf)")
        self.templates = {}
        for group in self.library.get_groups("lu_table_template"):
            name = unquoted(group.args[0]) if group.args else ""
            self.templates[name] = (unquoted(group.get("variable_1", "")), unquoted(group.get("variable_2", "")))

    def cell(self, name):
        cells = [group for group in self.library.get_groups("cell")
                 if group.args and unquoted(group.args[0]) == name]
        if len(cells) != 1:
            problem = "no such cell" if not cells else f"{len(cells)} cell groups"
            raise VerilogError(f"{self.where}: {name}: {problem}")
        return cells[0]


def cell_paths(liberty, info):
    """The cell's specify paths: each data pin's rise and fall, each enable pin's six delays."""
    def fail(problem):
        raise VerilogError(f"{liberty.where}: {info.name}: {problem}")

    cell = liberty.cell(info.name)
    pins = {}
    for group in cell.get_groups("pin"):
        pins.setdefault(unquoted(group.args[0]) if group.args else "", []).append(group)
    for pin in info.pins:
        if pin not in pins:
            fail(f"no pin {pin}")
        if len(pins[pin]) > 1:
            fail(f"{len(pins[pin])} pin groups {pin}")
    arcs = {}
    for timing in pins[info.output][0].get_groups("timing"):
        kind = unquoted(timing.get("timing_type", "combinational"))
        for related in unquoted(timing.get("related_pin", "")).split():
            arcs.setdefault((related, kind), []).append(timing)

    def entry(pin, kind, name):
        """The (4, 4) entry of the arc's table; of a pin with an arc of each sense, the slower."""
        found = arcs.get((pin, kind), [])
        if not found:
            fail(f"no {kind} arc from {pin} to {info.output}")
        senses = [unquoted(timing.get("timing_sense", "")) for timing in found]
        if len(found) > 2 or len(set(senses)) != len(senses) or "non_unate" in senses and len(found) > 1:
            fail(f"{len(found)} {kind} arcs from {pin} to {info.output}")
        entries = [arc_entry(pin, kind, name, timing) for timing in found]
        return max(entries, key=lambda each: each.table_ns)

    def arc_entry(pin, kind, name, timing):
        label = f"{kind} arc from {pin} to {info.output}"
        tables = timing.get_groups(name)
        if len(tables) != 1:
            fail(f"{label}: " + (f"no {name} table" if not tables else f"{len(tables)} {name} tables"))
        table, label = tables[0], f"{label}: {name}"
        template = unquoted(table.args[0]) if table.args else ""
        if template not in liberty.templates:
            fail(f"{label}: no lu_table_template '{template}'")
        if liberty.templates[template] != (SLEW_VARIABLE, LOAD_VARIABLE):
            fail(f"{label}: template {template} varies {' and '.join(liberty.templates[template])}, "
                 f"not {SLEW_VARIABLE} and {LOAD_VARIABLE}")
        try:
            slews = [float(value) for value in table.get_array("index_1").flatten()]
            loads = [float(value) for value in table.get_array("index_2").flatten()]
            values = table.get_array("values")
            shape = values.shape if values.ndim == 2 else None
        except (AttributeError, KeyError, TypeError, ValueError):
            fail(f"{label}: index_1, index_2 or values missing or not understood")
        if shape is None or (len(slews), len(loads), shape) != (TABLE_SIZE, TABLE_SIZE, (TABLE_SIZE, TABLE_SIZE)):
            rows, columns = shape or ("?", "?")
            fail(f"{label}: index {len(slews)} x {len(loads)}, values {rows} x {columns}, "
                 f"not {TABLE_SIZE} x {TABLE_SIZE}")
        # liberty-parser reads an empty field as -1, so an index must rise from 0 or more
        for axis, index in (("index_1", slews), ("index_2", loads)):
            if not (all(math.isfinite(v) for v in index) and index[0] >= 0
                    and all(a < b for a, b in zip(index, index[1:]))):
                fail(f"{label}: {axis} {', '.join(map(number, index))} does not rise from 0 or more")
        delay = float(values[MIDDLE][MIDDLE])
        if not math.isfinite(delay):
            fail(f"{label}: {ENTRY} is {delay}, not a delay Verilog takes")
        # Verilog takes no negative path delay: such an entry is written as 0 and its comment says so
        return Entry(kind, name, slews[MIDDLE], loads[MIDDLE], max(0.0, delay), delay)

    enables = set(expression_names(info.three_state)) if info.three_state else set()
    paths = []
    for pin in info.inputs:
        if pin in enables:
            rise, fall = entry(pin, "three_state_enable", "cell_rise"), entry(pin, "three_state_enable", "cell_fall")
            off_from_0 = entry(pin, "three_state_disable", "cell_rise")
            off_from_1 = entry(pin, "three_state_disable", "cell_fall")
            paths.append(SpecifyPath(pin, info.output, (rise, fall, off_from_0, rise, off_from_1, fall),
                                     f"{pin} can't cause 0 to 1 or 1 to 0"))
        else:
            split = len(arcs.get((pin, "combinational"), [])) == 2
            paths.append(SpecifyPath(pin, info.output, (entry(pin, "combinational", "cell_rise"),
                                                        entry(pin, "combinational", "cell_fall")),
                                     "the slower of its positive_unate and negative_unate arcs" if split else ""))
    return paths


# SPECIFY BLOCK
THREE_STATE_NAMES = ("t01", "t10", "t0z", "tz1", "t1z", "tz0")


def entry_points(entries):
    """Where the (4, 4) entries lie: once when all tables share it, else table by table."""
    tables = list(dict.fromkeys(entries))
    points = {(e.slew_ns, e.load_pf) for e in tables}
    if len(points) == 1:
        slew, load = points.pop()
        return f"{ENTRY} at slew {number(slew)} ns, load {number(load)} pF"
    return f"{ENTRY} at " + ", ".join(f"slew {number(e.slew_ns)} ns, load {number(e.load_pf)} pF "
                                          f"in {e.arc} {e.table}" for e in tables)


def path_comment(path):
    if len(path.delays) == 2:
        rise, fall = path.delays
        tables = f"{rise.arc} {rise.table} and {fall.table}" + (f" ({path.note})" if path.note else "")
    else:
        # into and out of high impedance first, then the two edges the enable pin can't cause
        groups = []
        for first, second in ((3, 5), (2, 4), (0, 1)):
            a, b = path.delays[first], path.delays[second]
            names = f"{THREE_STATE_NAMES[first]} {THREE_STATE_NAMES[second]}"
            if a.arc == b.arc:
                groups.append(f"{names} {a.arc} {a.table} {b.table}")
            else:
                groups.append(f"{names} {a.arc} {a.table}, {b.arc} {b.table}")
        groups[-1] += f" ({path.note})"
        tables = ", ".join(groups)
    negative = [f"{e.arc} {e.table} is {number(e.table_ns)} ns, written as 0"
                for e in dict.fromkeys(path.delays) if e.table_ns < 0]
    return (f"// {path.pin} => {path.output}: {tables}, {entry_points(path.delays)}"
            + "".join(f"; {text}" for text in negative))


def specify_lines(paths):
    lines = ["  specify"]
    for path in paths:
        lines.append(f"    {path_comment(path)}")
        lines.append(f"    ({path.pin} => {path.output}) = ({', '.join(number(e.delay_ns) for e in path.delays)});")
    return lines + ["  endspecify"]


# MODEL
def model(info, liberty):
    try:
        value = verilog_expression(info.function)
        disable = verilog_expression(info.three_state) if info.three_state else ""
    except VerilogError as error:
        raise VerilogError(f"{info.table}:{info.line}: {error}") from None
    paths = cell_paths(liberty, info)
    ports = [info.output, *info.inputs]
    lines = [f"// Generated by adsel.verilog from cells/cells.csv and {liberty.path.name}; do not edit. "
             "Rebuild with: make views",
             f"// {info.name}: {info.output} = {info.function}"
             + (f", high impedance when {info.three_state}" if info.three_state else ""),
             "`timescale 1ns / 1ps", "`celldefine",
             f"module {info.name} ({', '.join(ports)}", "`ifdef USE_POWER_PINS",
             f"  , {', '.join(SUPPLIES)}", "`endif", ");",
             f"  output {info.output};"]
    lines += [f"  input {pin};" for pin in info.inputs]
    lines += ["`ifdef USE_POWER_PINS"] + [f"  inout {pin};" for pin in SUPPLIES] + ["`endif"]
    if info.three_state:
        lines.append(f"  assign {info.output} = ({disable}) ? 1'bz : ({value});")
    else:
        lines.append(f"  assign {info.output} = {value};")
    lines += specify_lines(paths)
    lines += ["endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's Verilog model into build/verilog")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default=str(ROOT / "build" / "verilog"))
    parser.add_argument("--liberty", default=str(LIBERTY), help="the Liberty whose delays the specify blocks take")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    try:
        liberty = Liberty(args.liberty)
    except VerilogError as error:
        liberty, unread = None, str(error)
    for name in args.cells:
        path = out / f"{name}.v"
        try:
            info = cell_info(name)
            if liberty is None:
                raise VerilogError(f"{unread}: no model of {name}")
            write_whole(path, lambda part: part.write_text(model(info, liberty)))
        except (CellTableError, VerilogError) as error:
            # a model from an earlier run no longer matches the inputs
            path.unlink(missing_ok=True)
            print(error, file=sys.stderr)
            failed = 1
    return failed


if __name__ == "__main__":
    sys.exit(main())
