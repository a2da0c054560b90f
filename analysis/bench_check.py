# ==============================================================================
# bench_check.py : LNA benches against the design point's predictions
# ==============================================================================

import argparse
import copy
import math
import sys
from dataclasses import dataclass, replace
from pathlib import Path

from . import corners as corner_set
from . import coupling as coupling_check
from . import design as sizing
from . import design_point as dp
from . import inputs as stated
from . import model_check
from . import spice
from . import stage
from .netlist import NetlistError, file_lines

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "build" / "xschem"
BENCHES = {"op": ("idd_ma", "ibias_ma", "iref_room_v"),
           "ac": ("gain_db", "isolation_db"),
           "noise": ("nf_db",)}
SOURCE = {"gain_db": "ac", "excess": "noise", "ibias_ma": "op", "isolation_db": "ac"}
CELL = "lna"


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
# Extracted netlist
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Subcircuit:
    path: Path            # extracted netlist it was read from
    name: str
    ports: list
    parameters: list      # key=value words of its .subckt line
    body: list            # element lines, continuations joined


def words_of(header):
    """Ports and parameters of a .subckt line."""
    words = header.split()[2:]
    return [w for w in words if "=" not in w], [w for w in words if "=" in w]


def subcircuit(path, cell=CELL):
    """One subcircuit of an extracted netlist, continuations joined and
    comments dropped; the first line is the title. A missing or unreadable
    file, a missing subcircuit, one defined twice or left open, and a line
    inside it that is not an element stop."""
    path = Path(path)
    try:
        lines = file_lines(path)
    except NetlistError as error:
        raise BenchCheckError(f"bench check: {error}") from None

    header = None
    body = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if not inside:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                if header is not None:
                    raise BenchCheckError(f"bench check: {path} defines {cell} twice")
                header = line
                inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword.startswith(".") or not keyword[0].isalpha() or len(words) < 3:
            raise BenchCheckError(f"bench check: cannot read {line!r} in subcircuit {cell} "
                                  f"of {path}")
        else:
            body.append(line)
    if header is None:
        raise BenchCheckError(f"bench check: {path} has no subcircuit {cell}")
    if inside:
        raise BenchCheckError(f"bench check: {path} leaves subcircuit {cell} open")
    ports, parameters = words_of(header)
    return Subcircuit(path, cell, ports, parameters, body)


def in_order(wanted, ports, where):
    """ports in the order of wanted, matched by name without regard to case;
    a port missing from either side or named twice stops."""
    by_name = {port.lower(): port for port in ports}
    if len(by_name) != len(ports):
        raise BenchCheckError(f"bench check: {where} names a port twice")
    missing = [port for port in wanted if port.lower() not in by_name]
    if missing:
        raise BenchCheckError(f"bench check: {where} has no port {', '.join(missing)}")
    known = {port.lower() for port in wanted}
    extra = [port for port in ports if port.lower() not in known]
    if extra:
        raise BenchCheckError(f"bench check: {where} has port {', '.join(extra)}, "
                              "which the bench's subcircuit lacks")
    return [by_name[port.lower()] for port in wanted]


def substitute(text, name, extracted):
    """Deck text with its inline subcircuit of the extracted one's name
    replaced by the extracted one, whose ports are put in the deck's order.
    name is the deck's, for messages."""
    cell = extracted.name
    lines = text.splitlines()

    def opens(line):
        words = [word.lower() for word in line.split()[:2]]
        return words == [".subckt", cell.lower()]

    starts = [i for i, line in enumerate(lines) if opens(line)]
    if len(starts) != 1:
        held = "no" if not starts else f"{len(starts)} definitions of"
        raise BenchCheckError(f"bench check: {name} holds {held} subcircuit {cell}")
    start = starts[0]
    header = lines[start]
    end = start + 1
    while end < len(lines) and lines[end].strip().startswith("+"):
        header += " " + lines[end].strip()[1:]
        end += 1
    while end < len(lines):
        keyword = (lines[end].split() or [""])[0].lower()
        if keyword == ".ends":
            break
        if keyword == ".subckt":
            raise BenchCheckError(f"bench check: {name} opens a subcircuit inside {cell}")
        end += 1
    else:
        raise BenchCheckError(f"bench check: {name} leaves subcircuit {cell} open")

    wanted, _ = words_of(header)
    ordered = in_order(wanted, extracted.ports, f"subcircuit {cell} of {extracted.path}")
    block = [f"* {cell} from {extracted.path}, ports in the bench's order",
             " ".join([".subckt", cell, *ordered, *extracted.parameters]),
             *extracted.body,
             f".ends {cell}"]
    return "\n".join(lines[:start] + block + lines[end + 1:]) + "\n"


def write_decks(extracted, decks, folder, cell=CELL):
    """Copies of the benches in folder, each with the subcircuit cell of
    the extracted netlist in place of its own."""
    extracted = subcircuit(extracted, cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench in BENCHES:
        source = Path(decks) / f"tb_{bench}.spice"
        try:
            text = source.read_text()
        except OSError as error:
            raise BenchCheckError(f"bench check: cannot read {source}: "
                                  f"{error.strerror}") from None
        (folder / source.name).write_text(substitute(text, source, extracted))
    return folder


def layout_wiring(extracted, cell=CELL):
    """The extracted subcircuit's capacitors as the hand model's wiring:
    {(node, node): F} between its nodes IN, x, OUT and vcas, every other
    net counted as AC ground. Capacitors between two grounded nets drop
    out. A model node that the netlist does not name stops."""
    try:
        _, cells = coupling_check.read(extracted)
    except coupling_check.CouplingError as error:
        raise BenchCheckError(f"bench check: {error}") from None
    scope = cells.get(cell.lower())
    if scope is None:
        raise BenchCheckError(f"bench check: {extracted} has no subcircuit {cell}")
    nodes = {node.lower(): node for node in stage.NODES}
    missing = [node for node in stage.NODES if node.lower() not in scope.nets]
    if missing:
        raise BenchCheckError(f"bench check: {extracted} names no net {', '.join(missing)}")
    wiring = {}
    for capacitor in scope.capacitors:
        ends = [nodes.get(coupling_check.net(end), "ground")
                for end in (capacitor.first, capacitor.second)]
        if ends == ["ground", "ground"] or ends[0] == ends[1]:
            continue
        if ends[0] == "ground" or (ends[1] != "ground"
                                   and stage.NODES.index(ends[1]) < stage.NODES.index(ends[0])):
            ends.reverse()
        key = tuple(ends)
        wiring[key] = wiring.get(key, 0.0) + float(capacitor.value)
    return wiring


def with_wiring(predictions, inputs, corners, design, rg, wiring, folder, figures):
    """Predictions whose compared figures at each corner are the hand
    model's, re-solved with the layout's wiring; the others stand."""
    try:
        models = sizing.evaluate(inputs, corners, design, folder, rg, wiring)
    except (spice.SpiceError, stage.StageError) as error:
        raise BenchCheckError(f"bench check: {error}") from None
    adjusted = copy.deepcopy(predictions)
    for name, model in models.items():
        if name not in adjusted:
            raise BenchCheckError(f"bench check: no prediction at {name}")
        for figure in figures:
            adjusted[name]["figures"][figure] = model.figures[figure]
    return adjusted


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


@dataclass
class Setting:
    data: dict            # the design point
    design: dp.Design
    inputs: dict
    kit_root: Path
    corners: list
    tolerances: list
    benches: tuple


def setting(point, corner_names=None, figures=None):
    """The design point, inputs, corners and compared figures of a check."""
    data, design, _ = dp.load(point)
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
    return Setting(data, design, inputs, kit_root, corners, tolerances, benches)


def check(point, decks, folder, corner_names=None, figures=None):
    setup = setting(point, corner_names, figures)
    sims = simulate(setup.kit_root, setup.corners, decks, folder, setup.benches)
    return compare(sims, setup.data["predictions"], setup.tolerances)


@dataclass(frozen=True)
class Wiring:
    coupling: float       # F, between IN and OUT of the extracted netlist
    total: float          # F, every capacitor of the wiring
    resolved: int         # corners re-solved with it

    def line(self):
        """Which wiring the predictions were re-solved with."""
        return (f"wiring: {self.total * 1e15:.4g} fF on the model's nodes, "
                f"{self.coupling * 1e15:.4g} fF of it from IN to OUT beside the benches' "
                f"package path; predictions re-solved at {self.resolved} corner"
                f"{'' if self.resolved == 1 else 's'}")


def check_extracted(point, extracted, decks, folder, corner_names=None, figures=None):
    """The check on copies of the benches in folder that hold the extracted
    LNA, against the hand model re-solved with the layout's wiring: its
    capacitors between IN, X, OUT and VCAS and from each to AC ground, the
    coupling from IN to OUT among them. Rows and the Wiring used."""
    setup = setting(point, corner_names, figures)
    copies = write_decks(extracted, decks, folder)
    wiring = layout_wiring(extracted)
    compared = [t.figure for t in setup.tolerances]
    predictions = with_wiring(setup.data["predictions"], setup.inputs, setup.corners,
                              setup.design, setup.data["rg_m1_ohm"], wiring,
                              Path(folder) / "model", compared)
    sims = simulate(setup.kit_root, setup.corners, copies, folder, setup.benches)
    rows = compare(sims, predictions, setup.tolerances)
    used = Wiring(wiring.get(("IN", "OUT"), 0.0), sum(wiring.values()), len(setup.corners))
    return rows, used


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.bench_check",
                                     description="LNA benches against the design point.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "bench_check"))
    parser.add_argument("--point", default=str(dp.COMMITTED))
    parser.add_argument("--decks", default=str(DECKS))
    parser.add_argument("--corner", action="append", help="one corner (default: all)")
    parser.add_argument("--figure", action="append",
                        help="one compared figure (default: all)")
    parser.add_argument("--extracted", help="extracted netlist whose lna replaces the benches'")
    args = parser.parse_args(argv)
    try:
        if args.extracted:
            rows, used = check_extracted(args.point, args.extracted, args.decks,
                                             args.folder, args.corner, args.figure)
        else:
            rows = check(args.point, args.decks, args.folder, args.corner, args.figure)
    except (BenchCheckError, dp.DesignPointError, stated.InputError,
            corner_set.CornerError) as error:
        print(error, file=sys.stderr)
        return 2
    if args.extracted:
        print(used.line())
    for line in lines_of(rows):
        print(line)
    misses = [row for row in rows if row.misses]
    for row in misses:
        print(f"model miss: {row.figure} at {row.corner}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
