# ==============================================================================
# spice.py : runs ngspice decks and reads their figures
# ==============================================================================

import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

WORKERS = int(os.environ.get("ATILAY_WORKERS", "2"))


class SpiceError(Exception):
    pass


def run(deck, folder):
    """Run deck text in its own folder with one thread; return the log path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    # ngspice runs BSIM4 on two OpenMP threads unless told otherwise, whatever
    # OMP_NUM_THREADS says; it reads .spiceinit from the run folder
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = folder / "run.log"
    if log.exists():
        log.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp", "-o", "run.log"], cwd=folder,
                                env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("spice: ngspice is not on PATH") from None
    if result.returncode != 0:
        tail = log.read_text()[-2000:] if log.exists() else result.stderr[-2000:]
        raise SpiceError(f"spice: ngspice stopped with {result.returncode} in {folder}\n{tail}")
    return log


def each(function, jobs):
    """function over jobs on up to WORKERS processes, in order; each job
    brings its own run folder."""
    jobs = list(jobs)
    if WORKERS > 1 and len(jobs) > 1:
        with ProcessPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
            return list(pool.map(function, jobs))
    return [function(job) for job in jobs]


def values(log, name):
    """Every value printed as 'name = number'; a line with no number stops."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise SpiceError(f"spice: cannot read {log}: {error.strerror}") from None
    found = []
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*)$")
    for line in text.splitlines():
        match = pattern.match(line)
        if not match:
            continue
        word = match.group(1).split()[0] if match.group(1).split() else ""
        try:
            found.append(float(word))
        except ValueError:
            raise SpiceError(f"spice: {name} in {log} reads {match.group(1).strip()!r}, "
                             "not a number") from None
    if not found:
        raise SpiceError(f"spice: {log} has no figure {name}")
    return found


def value(log, name):
    found = values(log, name)
    if len(found) != 1:
        raise SpiceError(f"spice: {log} has {name} {len(found)} times")
    return found[0]
