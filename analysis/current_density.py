# ==============================================================================
# current_density.py : DC current density of the cells against the kit
# ==============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from . import corners as corner_set
from . import inputs as stated
from .constants import BOLTZMANN, ELECTRON, KELVIN

TECH_LEF = Path("libs.ref") / "sky130_fd_sc_hd" / "techlef" / "sky130_fd_sc_hd__nom.tlef"

# Layers that carry current in the cells but hold no figure in the tech LEF.
UNJUDGED = ("li1", "licon")

# exit codes
OVER_LIMIT = 1
BAD_INPUT = 2

NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
LAYER_START = re.compile(r"LAYER\s+(\S+)")
LAYER_TYPE = re.compile(r"TYPE\s+(\S+)\s*;")
DC_LINE = re.compile(r"DCCURRENTDENSITY\s+AVERAGE\s+([0-9]*\.?[0-9]+)\s*;\s*"
                     r"#\s*(mA/um|mA per via)\s+Iavg_max at Tj = (-?[0-9]+)oC")
ROW_KEY = re.compile(r"(conductor|cuts)_([a-z0-9_]+)")
SHARE = re.compile(r"[0-9]+(/[0-9]+)?|[0-9]*\.[0-9]+")
UNITS = {"ROUTING": "mA/um", "CUT": "mA per via"}


class DensityError(Exception):
    pass


@dataclass(frozen=True)
class Limit:
    layer: str
    cut: bool
    kit: float          # mA/um or mA per cut at the kit's temperature
    derated: float      # the same at the hottest corner


@dataclass(frozen=True)
class Row:
    cell: str
    name: str
    cut: bool
    layer: str
    size: float         # width in um, or cuts
    port: str
    share: Fraction


@dataclass(frozen=True)
class Judged:
    row: Row
    current: float      # mA
    density: float      # mA/um or mA per cut
    limit: float
    ratio: float


# ------------------------------------------------------------------------------
# Kit limits
# ------------------------------------------------------------------------------

def kit_figures(path):
    """DC average limit of every layer of the tech LEF that gives one, as
    {layer: (cut, mA/um or mA per cut)}, the kit's junction temperature and
    the names of every layer."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DensityError(f"current_density: cannot read the tech LEF {path}: "
                           f"{error.strerror}") from None
    figures = {}
    layers = set()
    temps = set()
    layer = kind = None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        where = f"{path}:{number}"
        if layer is None:
            match = LAYER_START.fullmatch(text)
            if match:
                layer, kind = match.group(1), None
                layers.add(layer)
            elif text.startswith("DCCURRENTDENSITY"):
                raise DensityError(f"current_density: {where} gives a current limit outside a layer")
            continue
        if text == f"END {layer}":
            layer = None
            continue
        match = LAYER_TYPE.fullmatch(text)
        if match:
            kind = match.group(1)
            continue
        if not text.startswith("DCCURRENTDENSITY"):
            continue
        match = DC_LINE.fullmatch(text)
        if not match:
            raise DensityError(f"current_density: {where} is garbled: {text!r}")
        if kind not in UNITS or UNITS[kind] != match.group(2):
            raise DensityError(f"current_density: {where} gives {match.group(2)} "
                               f"for layer {layer} of type {kind}")
        if layer in figures:
            raise DensityError(f"current_density: {where} gives layer {layer} a second limit")
        value = float(match.group(1))
        if value <= 0:
            raise DensityError(f"current_density: {where} gives layer {layer} a limit of {value}")
        figures[layer] = (kind == "CUT", value)
        temps.add(float(match.group(3)))
    if layer is not None:
        raise DensityError(f"current_density: {path} ends inside layer {layer}")
    if not figures:
        raise DensityError(f"current_density: {path} gives no DCCURRENTDENSITY")
    if len(temps) != 1:
        raise DensityError(f"current_density: {path} gives limits at {sorted(temps)} C")
    return figures, temps.pop(), layers


def black_factor(n, ea, kit_temp, temp):
    """J(temp) / J(kit_temp) at equal lifetime, MTTF ~ J^-n exp(Ea/kT)."""
    boltzmann_ev = BOLTZMANN / ELECTRON
    return math.exp(ea / (n * boltzmann_ev) * (1.0 / (temp + KELVIN) - 1.0 / (kit_temp + KELVIN)))


def limits(lef, n, ea, temp):
    figures, kit_temp, layers = kit_figures(lef)
    factor = black_factor(n, ea, kit_temp, temp)
    table = {layer: Limit(layer, cut, value, value * factor)
             for layer, (cut, value) in figures.items()}
    return table, kit_temp, factor, layers


# ------------------------------------------------------------------------------
# Currents and reports
# ------------------------------------------------------------------------------

def read_currents(path):
    """{cell: {port: mA}} of lines "cell port current_ma"; # starts a comment."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DensityError(f"current_density: cannot read {path}: {error.strerror}") from None
    currents = {}
    for number, line in enumerate(lines, 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        where = f"{path}:{number}"
        if len(fields) != 3 or not all(NAME.fullmatch(f) for f in fields[:2]):
            raise DensityError(f"current_density: {where} is not \"cell port current_ma\": {line!r}")
        cell, port, value = fields
        try:
            current = float(value)
        except ValueError:
            raise DensityError(f"current_density: {where} gives current {value!r}") from None
        if not math.isfinite(current) or current < 0:
            raise DensityError(f"current_density: {where} gives current {value!r}")
        if port in currents.setdefault(cell, {}):
            raise DensityError(f"current_density: {where} gives {cell} {port} a second time")
        currents[cell][port] = current
    if not currents:
        raise DensityError(f"current_density: {path} lists no cell")
    return currents


def _share(text, where):
    if not SHARE.fullmatch(text):
        raise DensityError(f"current_density: {where} has share {text!r}")
    share = Fraction(text)
    if not 0 < share <= 1:
        raise DensityError(f"current_density: {where} has share {text}, outside (0, 1]")
    return share


def read_rows(path, cell):
    """Conductor and cut rows of a cell report."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DensityError(f"current_density: cell {cell} has no report {path}: "
                           f"{error.strerror}") from None
    rows = []
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        key, equals, value = line.partition("=")
        key = key.strip()
        if not key.startswith(("conductor", "cuts")):
            continue
        match = ROW_KEY.fullmatch(key)
        fields = value.split()
        if not equals or not match or len(fields) != 4:
            raise DensityError(f"current_density: {where} is garbled: {line!r}")
        cut = match.group(1) == "cuts"
        layer, size, port, share = fields
        if cut:
            if not re.fullmatch(r"[0-9]+", size) or int(size) < 1:
                raise DensityError(f"current_density: {where} gives {size!r} cuts")
            size = float(size)
        else:
            try:
                size = float(size)
            except ValueError:
                size = math.nan
            if not math.isfinite(size) or size <= 0:
                raise DensityError(f"current_density: {where} gives width {fields[1]!r}")
        if not NAME.fullmatch(port):
            raise DensityError(f"current_density: {where} gives port {port!r}")
        rows.append(Row(cell, match.group(2), cut, layer, size, port, _share(share, where)))
    return rows


# ------------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------------

def judge(currents, report_dir, table, layers):
    """Judged rows by cell, and the rows on layers without a kit figure."""
    judged = {}
    unjudged = []
    for cell, ports in currents.items():
        rows = read_rows(Path(report_dir) / f"{cell}.rpt", cell)
        reported = {row.port for row in rows}
        for port in ports:
            if port not in reported:
                raise DensityError(f"current_density: port {port} of {cell} has no conductor rows")
        unlisted = sorted(reported - set(ports))
        if unlisted:
            raise DensityError(f"current_density: port {unlisted[0]} of {cell} has conductor rows "
                               f"but no current")
        judged[cell] = []
        for row in rows:
            limit = table.get(row.layer)
            if limit is None:
                if row.layer in UNJUDGED and row.layer in layers:
                    unjudged.append(row)
                    continue
                known = "has no DC limit in" if row.layer in layers else "is not a layer of"
                raise DensityError(f"current_density: {cell} {row.name}: {row.layer} {known} the tech LEF")
            if limit.cut != row.cut:
                kind = "cut" if limit.cut else "metal"
                raise DensityError(f"current_density: {cell} {row.name}: {row.layer} is a {kind} layer")
            current = ports[row.port] * float(row.share)
            density = current / row.size
            judged[cell].append(Judged(row, current, density, limit.derated, density / limit.derated))
        if not judged[cell]:
            raise DensityError(f"current_density: {cell} has no conductor on a layer with a kit figure")
    return judged, unjudged


def worst(entries):
    best = entries[0]
    for entry in entries[1:]:
        if entry.ratio > best.ratio:
            best = entry
    return best


def _columns(rows):
    widths = [max(len(str(row[i])) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(str(v).ljust(w) for v, w in zip(row, widths)).rstrip()
                     for row in rows)


def render(judged, unjudged, table, kit_temp, temp, n, ea, factor):
    lines = [f"Current density at Tj = {temp:g} C, the hottest corner",
             f"Kit limits at Tj = {kit_temp:g} C carried over by Black's equation, "
             f"n = {n:g}, Ea = {ea:g} eV: factor {factor:.4f}", ""]

    lines.append("Limits")
    rows = [("layer", "kit", "derated", "unit")]
    for limit in table.values():
        rows.append((limit.layer, f"{limit.kit:g}", f"{limit.derated:.4f}",
                     "mA per cut" if limit.cut else "mA/um"))
    lines += [_columns(rows), ""]

    lines.append("Conductors")
    rows = [("cell", "conductor", "layer", "width/cuts", "port", "share",
             "current_ma", "density", "limit", "ratio")]
    for cell, entries in judged.items():
        for entry in entries:
            row = entry.row
            size = f"{int(row.size)}" if row.cut else f"{row.size:.3f}"
            rows.append((cell, row.name, row.layer, size, row.port, str(row.share),
                         f"{entry.current:.4g}", f"{entry.density:.4g}",
                         f"{entry.limit:.4f}", f"{entry.ratio:.3f}"))
    lines += [_columns(rows), ""]

    lines.append("Worst conductor of each cell")
    rows = [("cell", "conductor", "layer", "ratio", "verdict")]
    over = []
    for cell, entries in judged.items():
        entry = worst(entries)
        fails = entry.ratio > 1.0
        if fails:
            over.append(cell)
        rows.append((cell, entry.row.name, entry.row.layer, f"{entry.ratio:.3f}",
                     "FAIL" if fails else "pass"))
    lines += [_columns(rows), ""]

    names = ", ".join(UNJUDGED)
    lines.append(f"not judged: {len(unjudged)} rows on {names}, which hold no kit figure")
    overall = worst([worst(entries) for entries in judged.values()])
    summary = f"worst {overall.ratio:.3f}, {overall.row.cell} {overall.row.name}"
    if over:
        lines.append(f"verdict: FAIL ({len(over)} of {len(judged)} cells over the limit, {summary})")
    else:
        lines.append(f"verdict: PASS ({len(judged)} cells, {summary})")
    return "\n".join(lines) + "\n", bool(over)


def run(currents_path, report_dir, out, lef=None, inputs_path=stated.DEFAULT,
        limits_path=corner_set.LIMITS):
    inputs = stated.load(inputs_path)
    electromigration = inputs["electromigration"]
    n, ea = electromigration["n"], electromigration["ea"]
    temp = max(corner.temp for corner in corner_set.load(limits_path))
    lef = Path(lef) if lef else inputs["kit_root"] / TECH_LEF
    table, kit_temp, factor, layers = limits(lef, n, ea, temp)
    currents = read_currents(currents_path)
    judged, unjudged = judge(currents, report_dir, table, layers)
    text, over = render(judged, unjudged, table, kit_temp, temp, n, ea, factor)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(text)
    return text, over


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m analysis.current_density",
                                     description="DC current density of the cells against the kit")
    parser.add_argument("currents", help="lines of cell port current_ma")
    parser.add_argument("reports", help="folder of the cell reports")
    parser.add_argument("out", help="table written here")
    parser.add_argument("--lef", help="tech LEF in place of the kit's")
    args = parser.parse_args(argv)

    # A stale table must not stand for this run, so a failed run leaves its cause.
    out = Path(args.out)
    try:
        text, over = run(args.currents, args.reports, out, args.lef)
    except (DensityError, stated.InputError, corner_set.CornerError) as error:
        print(error, file=sys.stderr)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(f"verdict: ERROR {error}\n")
        return BAD_INPUT
    print(text, end="")
    return OVER_LIMIT if over else 0


if __name__ == "__main__":
    sys.exit(main())
