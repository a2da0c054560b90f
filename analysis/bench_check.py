# ==============================================================================
# bench_check.py : schematic benches against the design point's predictions
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import corners as corner_set
from . import design_point as dp
from . import inputs as stated
from . import model_check
from . import spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "build" / "xschem"
BENCHES = {"op": ("idd_ma", "ibias_ma", "iref_room_v"),
           "ac": ("gain_db", "isolation_db"),
           "noise": ("nf_db",)}
SOURCE = {"gain_db": "ac", "excess": "noise", "ibias_ma": "op", "isolation_db": "ac"}


class BenchCheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    figure: str           # key of predictions.CORNER.figures
    bench: str            # bench figure it is compared with
    limit: float
    relative: bool

    def error(self, simulated, predicted):
        """Error in units of the limit; 1 is the edge."""
        if self.relative:
            return abs(simulated / predicted - 1) / self.limit
        return abs(simulated - predicted) / self.limit


# the bars of the stage's model check, so that both checks hold one set
TOLERANCES = tuple(Tolerance(figure, bench, model_check.TOLERANCES[row][1],
                             model_check.TOLERANCES[row][0] == "relative")
                   for figure, bench, row in (("gain_db", "gain_db", "gain_db"),
                                              ("excess", "excess", "excess"),
                                              ("current_ma", "ibias_ma", "current"),
                                              ("isolation_db", "isolation_db", "isolation_db")))


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def deck(path, kit_root, corner):
    """A netlisted bench with the corner's models after its title line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchCheckError(f"bench check: cannot read {path}: {error.strerror}") from None
    title, _, body = text.partition("\n")
    return f"{title}\n{corner_set.header(kit_root, corner)}{body}"


def read(log, bench):
    """Figures of one bench run; a missing or garbled figure stops."""
    try:
        figures = {name: spice.value(log, name) for name in BENCHES[bench]}
    except spice.SpiceError as error:
        raise BenchCheckError(f"bench check: {error}") from None
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchCheckError(f"bench check: {name} reads {value} in {log}")
    if "nf_db" in figures:
        figures["excess"] = 10 ** (figures["nf_db"] / 10) - 1
    return figures


def run_corner(job):
    kit_root, corner, decks, folder, benches = job
    figures = {}
    for bench in benches:
        text = deck(Path(decks) / f"tb_{bench}.spice", kit_root, corner)
        try:
            log = spice.run(text, Path(folder) / corner.name / bench)
        except spice.SpiceError as error:
            raise BenchCheckError(f"bench check: {error}") from None
        figures.update(read(log, bench))
    return corner.name, figures


def simulate(kit_root, corners, decks, folder, benches=tuple(BENCHES)):
    jobs = [(kit_root, corner, decks, folder, benches) for corner in corners]
    return dict(spice.each(run_corner, jobs))


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

@dataclass
class Row:
    figure: str
    corner: str
    simulated: float
    predicted: float
    error: float          # in units of the limit

    @property
    def misses(self):
        return self.error > 1


def compare(sims, predictions, tolerances=TOLERANCES):
    """The worst corner of each figure; a corner or figure missing on either
    side stops."""
    worst = []
    for tolerance in tolerances:
        rows = []
        for corner, figures in sims.items():
            try:
                predicted = predictions[corner]["figures"][tolerance.figure]
            except (KeyError, TypeError):
                raise BenchCheckError(f"bench check: no prediction of {tolerance.figure} "
                                      f"at {corner}") from None
            if tolerance.bench not in figures:
                raise BenchCheckError(f"bench check: no {tolerance.bench} at {corner}")
            simulated = figures[tolerance.bench]
            rows.append(Row(tolerance.figure, corner, simulated, predicted,
                            tolerance.error(simulated, predicted)))
        if not rows:
            raise BenchCheckError("bench check: no corner was simulated")
        worst.append(max(rows, key=lambda row: row.error))
    return worst


def lines_of(rows):
    out = [f"{'figure':<14}{'worst corner':<14}{'bench':>12}{'predicted':>12}"
           f"{'error/limit':>13}  result"]
    for row in rows:
        out.append(f"{row.figure:<14}{row.corner:<14}{row.simulated:>12.5g}"
                   f"{row.predicted:>12.5g}{row.error:>13.3f}  "
                   f"{'miss' if row.misses else 'within'}")
    return out


def check(point, decks, folder, corner_names=None, figures=None):
    data, _, _ = dp.load(point)
    inputs = stated.load()
    if data["kit"] != inputs["kit"]:
        raise BenchCheckError(f"bench check: the design point is for kit {data['kit']!r}, "
                              f"the inputs for {inputs['kit']!r}")
    try:
        kit_root = stated.kit_root(data["kit"])
    except stated.InputError as error:
        raise BenchCheckError(f"bench check: {error}") from None
    corners = corner_set.load()
    if corner_names:
        corners = [corner_set.by_name(corners, name) for name in corner_names]
    tolerances = [t for t in TOLERANCES if not figures or t.figure in figures]
    if not tolerances:
        raise BenchCheckError(f"bench check: no figure among {', '.join(figures)}")
    benches = tuple(b for b in BENCHES if any(SOURCE[t.bench] == b for t in tolerances))
    sims = simulate(kit_root, corners, decks, folder, benches)
    return compare(sims, data["predictions"], tolerances)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.bench_check",
                                     description="Schematic benches against the design point.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "bench_check"))
    parser.add_argument("--point", default=str(dp.COMMITTED))
    parser.add_argument("--decks", default=str(DECKS))
    parser.add_argument("--corner", action="append", help="one corner (default: all)")
    parser.add_argument("--figure", action="append",
                        help="one compared figure (default: all)")
    args = parser.parse_args(argv)
    try:
        rows = check(args.point, args.decks, args.folder, args.corner, args.figure)
    except (BenchCheckError, dp.DesignPointError, stated.InputError,
            corner_set.CornerError) as error:
        print(error, file=sys.stderr)
        return 2
    for line in lines_of(rows):
        print(line)
    misses = [row for row in rows if row.misses]
    for row in misses:
        print(f"model miss: {row.figure} at {row.corner}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
