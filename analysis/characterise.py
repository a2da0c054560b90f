# ==============================================================================
# characterise.py : full form of the transient benches, outside CI
# ==============================================================================

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import bench_check
from . import corners as corner_set
from . import design_point as dp
from . import inputs as stated
from . import schematic
from . import spice
from . import transient

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "build" / "xschem"

# The full form halves the time step and tightens every tolerance tenfold.
# Where it agrees with the short form that signoff runs, the short form's
# figures are not set by the simulator. The loose form runs at ngspice's
# default tolerances, the burst forms show how the rectified tail grows with
# the kick, and the block form keeps the first blocking capacitor, whose
# tail failed the ringdown row.
TIGHT_OPTIONS = ".option reltol=1e-7 abstol=1e-16 vntol=1e-10 trtol=100"
BURSTS = (1e-3, 10e-3)                   # V
FEW_CORNERS = ("tt", "ss_hot")          # of the loose and burst forms
FIRST_BLOCK = 47e-12                     # F
STARTUP_FINE = 0.2e-6                    # s


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Job:
    bench: str
    form: str
    corner: corner_set.Corner
    edits: tuple                         # (old, new, count)
    kit_root: Path
    folder: Path
    period: float


# ------------------------------------------------------------------------------
# Forms
# ------------------------------------------------------------------------------

def kick_edits(period, form, c_block):
    if form == "short":
        return ()
    if form == "block":
        return ((f"cblock={c_block:.9g}", f"cblock={FIRST_BLOCK:.9g}", 1),)
    if form == "loose":
        return ((schematic.KICK_OPTIONS + "\n", "", 1),)
    stop = f"{transient.KICK_TIMES[-1] + period:.6g}"
    if form == "full":
        step, fine = (f"{period / n:.6g}" for n in (schematic.KICK_STEPS,
                                                    2 * schematic.KICK_STEPS))
        return ((schematic.KICK_OPTIONS, TIGHT_OPTIONS, 1),
                (f"tran {step} {stop} 0 {step}", f"tran {fine} {stop} 0 {fine}", 2))
    amplitude = float(form.removeprefix("burst_"))
    return ((f".param kick = {schematic.KICK_EMF:g}", f".param kick = {amplitude:g}", 1),)


def startup_edits(form):
    if form == "short":
        return ()
    return ((f"tran {schematic.STARTUP_STEP:g} ", f"tran {STARTUP_FINE:g} ", 1),)


def jobs(kit_root, corners, period, c_block, folder, forms=None):
    out = []
    for corner in corners:
        kicks = ["short", "full", "block"]
        if corner.name in FEW_CORNERS:
            kicks += ["loose"] + [f"burst_{amplitude:g}" for amplitude in BURSTS]
        for form in kicks:
            out.append(Job("kick", form, corner, kick_edits(period, form, c_block), kit_root,
                           folder, period))
        for form in ("short", "full"):
            out.append(Job("startup", form, corner, startup_edits(form), kit_root, folder, period))
    if forms:
        unknown = set(forms) - {job.form for job in out}
        if unknown:
            raise CharacteriseError(f"characterise: no form {', '.join(sorted(unknown))}")
        out = [job for job in out if job.form in forms]
    # longest first, so that no worker is left with a full form at the end
    return sorted(out, key=lambda job: job.form != "full")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def deck(job):
    """The netlisted bench at the job's corner, each edit found as often as given."""
    text = bench_check.deck(DECKS / f"tb_{job.bench}.spice", job.kit_root, job.corner)
    for old, new, count in job.edits:
        if text.count(old) != count:
            raise CharacteriseError(f"characterise: tb_{job.bench} holds {old!r} "
                                    f"{text.count(old)} times, not {count}")
        text = text.replace(old, new)
    return text


def run(job):
    folder = Path(job.folder) / job.bench / job.form / job.corner.name
    start = time.monotonic()
    try:
        spice.run(deck(job), folder)
        if job.bench == "startup":
            figures = transient.startup(folder)
        else:
            reading = transient.kick(folder, job.period)
            figures = {**reading.figures(), "ringdown": reading.ringdown}
    except (spice.SpiceError, transient.TransientError, CharacteriseError,
            bench_check.BenchCheckError, corner_set.CornerError) as error:
        figures = {"error": str(error).splitlines()[0]}
    figures["seconds"] = time.monotonic() - start
    return job, figures


def lines_of(results):
    out = []
    for job, figures in results:
        words = [f"{job.bench:<8}{job.form:<12}{job.corner.name:<12}"]
        for name, value in figures.items():
            words.append(f"{name}={value:.4g}" if isinstance(value, float) else f"{name}: {value}")
        out.append(" ".join(words))
    return out


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.characterise",
                                     description="Full form of the start-up and kick benches.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "characterise"))
    parser.add_argument("--corner", action="append", help="one corner (default: all)")
    parser.add_argument("--form", action="append", help="one form (default: all)")
    args = parser.parse_args(argv)
    try:
        inputs = stated.load()
        _, design, _ = dp.load()
        kit_root = stated.kit_root(inputs["kit"])
        corners = corner_set.load()
        if args.corner:
            corners = [corner_set.by_name(corners, name) for name in args.corner]
    except (stated.InputError, corner_set.CornerError, dp.DesignPointError) as error:
        print(error, file=sys.stderr)
        return 2
    folder = Path(args.folder)
    period = 1 / inputs["source"]["frequency"]
    try:
        selected = jobs(kit_root, corners, period, design.c_block, folder, args.form)
    except CharacteriseError as error:
        print(error, file=sys.stderr)
        return 2
    results = spice.each(run, selected)
    lines = lines_of(results)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "transient.txt").write_text("\n".join(lines) + "\n")
    for line in lines:
        print(line)
    print(f"written: {folder / 'transient.txt'}")
    return 1 if any("error" in figures for _, figures in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
