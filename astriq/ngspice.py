import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from astriq import MeasurementError

SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"

FAILURES = (
    re.compile(r"^\s*error", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"\bmeas\b.*\bfailed", re.IGNORECASE),
    re.compile(r"is not a valid .* line, ignored", re.IGNORECASE),
)


def find_ngspice():
    program = os.environ.get("NGSPICE") or shutil.which("ngspice")
    if not program:
        raise MeasurementError("ngspice is not on the PATH (set NGSPICE to its location)")
    return program


def run_deck(folder, deck, text=None, program=None):
    """Run one deck in batch mode inside `folder` and return the log text.

    With `text` the deck is written to folder/deck first. The log is kept
    next to the deck with the suffix .log. There is no time-out, because a
    sweep is bounded by its count of runs.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / deck
    if text is not None:
        deck_path.write_text(text)
    if not deck_path.is_file():
        raise MeasurementError(f"{deck_path}: no such deck")

    # One solver thread per run, so two runs at once stay within their cores.
    (folder / ".spiceinit").write_text(SPICEINIT)

    completed = subprocess.run(
        [program or find_ngspice(), "-b", deck_path.name],
        cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        stdin=subprocess.DEVNULL, text=True, errors="replace")
    log = completed.stdout
    log_path = deck_path.with_suffix(".log")
    log_path.write_text(log)

    problems = [line.strip() for line in log.splitlines() if any(pattern.search(line) for pattern in FAILURES)]
    if completed.returncode != 0 or problems:
        detail = "; ".join(problems[:5]) or "no error line in the log"
        raise MeasurementError(f"{deck_path}: ngspice exit {completed.returncode}: {detail} (log {log_path})")
    return log


# TRANSIENT SOLVER
# The kit's cap_var_lvt overflows log(cosh()) on a Newton iterate far from the solution,
# either in the plain operating-point solve (ngspice then recovers by gmin stepping) or
# on the first time step, where the run can also stop on a time step cut to 5e-24 s with
# no overflow printed. Which deck does so changes with any small change of the matrix, so
# such a run is repeated with the next setting, and a run counts only when its log holds
# no error line (design notes, varactor divergence). KLU is about 2.6 times faster than
# the sparse solver.
TRANSIENT_TRIES = (
    ".option klu method=gear itl4=200",
    ".option klu method=gear itl4=200 noopiter",    # operating point from gmin stepping
    ".option method=gear itl4=200",                 # sparse solver
    ".option method=gear itl4=200 noopiter",
)
SOLVER_LINE = "* TRANSIENT SOLVER"
# The varactor's charge, a B-source named bcg in ngspice, overflows in log(cosh()) or in a product.
OVERFLOW = re.compile(r"out of range for cosh|out of range for \S+\s*\n\s*in line b\.\S*\.bcg\b")
FIRST_STEP = re.compile(r"timestep too small; time = ([-+.0-9eE]+)", re.IGNORECASE)
FIRST_STEP_END = 1e-15     # s, far below the first step of any receiver run


def _may_try_again(log):
    """The varactor's overflow, or a stop on the first time step, anywhere in the log."""
    return bool(OVERFLOW.search(log)) or any(float(time) < FIRST_STEP_END for time in FIRST_STEP.findall(log))


def run_transient(folder, deck, text, program=None):
    """Run a deck whose solver options stand on the line SOLVER_LINE.

    The settings of TRANSIENT_TRIES are tried in order while a run prints the
    varactor's overflow or stops on its first time step. Before the next try,
    the deck and log of try n are moved to NAME_tryn.spice and NAME_tryn.log.
    Any other failure, or either of those on the last try, is raised.
    """
    if text.count(SOLVER_LINE) != 1:
        raise MeasurementError(f"{deck}: the deck must hold the line {SOLVER_LINE!r} exactly once")
    folder = Path(folder)
    stem = Path(deck).stem
    for number, options in enumerate(TRANSIENT_TRIES, start=1):
        try:
            return run_deck(folder, deck, text.replace(SOLVER_LINE, options), program)
        except MeasurementError:
            # The error names five problem lines at most, so the whole log decides.
            log = folder / f"{stem}.log"
            if number == len(TRANSIENT_TRIES) or not (log.is_file() and _may_try_again(log.read_text())):
                raise
        for suffix in (".spice", ".log"):
            (folder / f"{stem}{suffix}").replace(folder / f"{stem}_try{number}{suffix}")
        print(f"{folder / deck}: try {number} ({options}) printed the varactor overflow or stopped on its first step, trying again",
              file=sys.stderr)
