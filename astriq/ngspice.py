import os
import re
import shutil
import subprocess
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
