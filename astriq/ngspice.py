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
# KLU runs the receiver about 2.6 times faster than the default sparse solver (a 150 ns
# run took 477 s with sparse). With KLU the kit's cap_var_lvt diverged on the first time
# step (cosh out of range) in 8 of 12 tuning reach runs and 3 of 20 mismatch samples,
# with or without a tighter reltol or a node shunt, while the sparse solver ran all of
# them (design notes, varactor divergence). So a transient runs with KLU first and, only
# when KLU stops that way, again with the sparse solver. Both logs are kept.
KLU_OPTIONS = ".option klu method=gear itl4=200"
SPARSE_OPTIONS = ".option method=gear itl4=200"
SOLVER_LINE = "* TRANSIENT SOLVER"
KLU_DIVERGENCE = "out of range for cosh"


def run_transient(folder, deck, text, program=None):
    """Run a deck whose solver options stand on the line SOLVER_LINE, KLU first.

    A run that KLU stops with the varactor's cosh divergence is repeated with
    the sparse solver. Any other failure, or a failure of the sparse run, is
    raised as it is.
    """
    if text.count(SOLVER_LINE) != 1:
        raise MeasurementError(f"{deck}: the deck must hold the line {SOLVER_LINE!r} exactly once")
    folder = Path(folder)
    try:
        return run_deck(folder, deck, text.replace(SOLVER_LINE, KLU_OPTIONS), program)
    except MeasurementError as error:
        if KLU_DIVERGENCE not in str(error):
            raise
    stem = Path(deck).stem
    for suffix in (".spice", ".log"):
        (folder / f"{stem}{suffix}").replace(folder / f"{stem}_klu{suffix}")
    print(f"{folder / deck}: KLU diverged (cosh out of range), run again with the sparse solver", file=sys.stderr)
    return run_deck(folder, deck, text.replace(SOLVER_LINE, SPARSE_OPTIONS), program)
