import math
import os
import re
import subprocess
import time
from pathlib import Path

from adsel.kit import KitError, kit_root


class NgspiceError(RuntimeError):
    pass


# NUMBERS
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def spice_number(text):
    match = re.fullmatch(rf"\s*({NUMBER})([fpnum]?)\s*", text, re.I)
    if not match:
        raise NgspiceError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


# LOG
ERROR_LINE = re.compile(r"\berror\b", re.I)
FAILED_MEASURE = re.compile(r"\bmeas(?:ure)?\b.*\bfailed\b", re.I)
# a measure may follow its value with at=, targ= or trig= and a number each
MEASURE_TAIL = rf"(?:\s+[a-z]+=\s*{NUMBER})*"


def log_problems(text):
    """Raises on the first error line or failed measure of an ngspice log."""
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if ERROR_LINE.search(stripped):
            raise NgspiceError(f"line {number}: ngspice error: {stripped}")
        if FAILED_MEASURE.search(stripped):
            raise NgspiceError(f"line {number}: failed measure: {stripped}")


def read_measures(text, names):
    """{name: (value, {key: number})} for each name printed once as 'name = number [key= number ...]'.

    An error, a failed measure, a garbled, infinite or repeated figure, or a missing one fails.
    """
    log_problems(text)
    wanted = set(names)
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        head = re.match(r"([A-Za-z_][\w.]*)\s*=", stripped)
        if not head or head.group(1) not in wanted:
            continue
        name = head.group(1)
        match = re.fullmatch(rf"{re.escape(name)}\s*=\s*({NUMBER})({MEASURE_TAIL})", stripped)
        if not match:
            raise NgspiceError(f"line {number}: figure not understood: {stripped}")
        if name in found:
            raise NgspiceError(f"line {number}: {name} printed twice")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise NgspiceError(f"line {number}: {name} is not finite: {stripped}")
        tail = {key: float(figure) for key, figure in re.findall(rf"([a-z]+)=\s*({NUMBER})", match.group(2))}
        found[name] = (value, tail)
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise NgspiceError(f"no figure {shown} in the log")
    return found


def read_figures(text, names):
    """{name: value} for each name, as read_measures."""
    return {name: value for name, (value, _) in read_measures(text, names).items()}


# KIT
def models_path():
    try:
        path = kit_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    except KitError as error:
        raise NgspiceError(str(error)) from None
    if not path.is_file():
        raise NgspiceError(f"{path}: no model library")
    return path


# RUN
# The kit's models need ngspice's hsa mode, which takes effect only before the deck is read.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(name, deck_text, folder, timeout):
    """Runs one deck in its own folder on one thread and returns its log.

    A missing ngspice, a time-out, a non-zero exit, an error line or a failed measure fails.
    """
    return simulate_timed(name, deck_text, folder, timeout)[0]


def simulate_timed(name, deck_text, folder, timeout):
    """(log, CPU seconds of the ngspice process), as simulate."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck_text)
    log = folder / "run.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with log.open("w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise NgspiceError("ngspice is not on PATH") from None
        # wait4 gives the child's own CPU time, which a pool of runs can't take from its own usage
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                raise NgspiceError(f"{name}: ngspice ran past {timeout} s ({log})")
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exited {process.returncode} ({log})")
    try:
        log_problems(text)
    except NgspiceError as error:
        raise NgspiceError(f"{name}: {log}: {error}") from None
    return text, usage.ru_utime + usage.ru_stime
