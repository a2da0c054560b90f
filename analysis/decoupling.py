# ==============================================================================
# decoupling.py : isolation and gain against the VCAS decoupling
# ==============================================================================

import argparse
import math
import sys
from pathlib import Path

from . import corners as corner_set
from . import design_point as dp
from . import inputs as stated
from . import spice

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "build" / "xschem"
TABLE = ROOT / "doc" / "tables" / "decoupling_study.rst"
UNITS = (0, 1, 2, 6, 12, 25)            # 20 um units on VCAS
CORNERS = ("tt", "ss_hot")
MODEL = "sky130_fd_pr__cap_mim_m3_1"
SWEEP_START = 1e3                       # Hz, the impedance sweep's first point


class StudyError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def variant(text, cell, net, units, w, l):
    """A netlisted bench with the decoupling cell on net replaced by units
    kit devices of w by l, or taken out at zero."""
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines)
             if line.split()[:1] and line.split()[-1] == cell and net in line.split()[1:-1]]
    if len(found) != 1:
        raise StudyError(f"decoupling: the bench holds {len(found)} instances of {cell} on {net}")
    index = found[0]
    name = lines[index].split()[0]
    lines[index:index + 1] = [f"{name}_{k} {net} VSS {MODEL} w={w:g} l={l:g}"
                              for k in range(1, units + 1)]
    return "\n".join(lines) + "\n"


def control(text, lines):
    """The bench with its control section replaced."""
    head, found, rest = text.partition(".control\n")
    _, ended, tail = rest.partition(".endc\n")
    if not (found and ended):
        raise StudyError("decoupling: the bench has no control section")
    return head + ".control\n" + "\n".join(lines) + "\n.endc\n" + tail


PEAK = ["alter vemf ac = 0", "alter iinject ac = 0", "alter izb ac = 1",
        f"ac dec 20 {SWEEP_START:g} 1e10", "let z = mag(v(vbias))",
        "let peak = maximum(z) / z[0]", 'echo "peak = $&peak"',
        "let at_peak = maximum(real(frequency) * (z ge maximum(z)))",
        'echo "peak_hz = $&at_peak"']


def run(kit_root, corner, text, folder, names):
    lines = text.splitlines()
    body = "\n".join(lines[1:]) + "\n"
    log = spice.run(f"{lines[0]}\n{corner_set.header(kit_root, corner)}{body}", Path(folder))
    return {name: spice.value(log, name) for name in names}


# ------------------------------------------------------------------------------
# Study
# ------------------------------------------------------------------------------

def study(kit_root, design, decks, folder, counts=UNITS, names=CORNERS, vbias=True):
    """Gain and isolation at each VCAS size and corner, and the peaking of
    VBIAS's impedance with and without its decoupling."""
    bench = Path(decks) / "tb_ac.spice"
    try:
        text = bench.read_text()
    except OSError as error:
        raise StudyError(f"decoupling: cannot read {bench}: {error.strerror}") from None
    vcas_cell = dp.decap_cell(design.decouple_vcas)[0]
    vbias_cell = dp.decap_cell(design.decouple_vbias)[0]
    unit = design.decouple_vcas
    jobs = []
    for name in names:
        corner = corner_set.by_name(corner_set.load(), name)
        for units in counts:
            deck = variant(text, vcas_cell, "vcas", units, unit.w, unit.l)
            jobs.append(("sweep", corner, units, deck, Path(folder) / f"{name}_vcas{units}"))
        for units in ((0, design.decouple_vbias.count) if vbias else ()):
            deck = variant(text, vbias_cell, "VBIAS", units, design.decouple_vbias.w,
                           design.decouple_vbias.l)
            jobs.append(("vbias", corner, units, deck, Path(folder) / f"{name}_vbias{units}"))
            deck = deck.replace("\nIinject ", "\nIzb 0 vbias dc 0 ac 0\nIinject ", 1)
            jobs.append(("peak", corner, units, control(deck, PEAK),
                         Path(folder) / f"{name}_vbias{units}_peak"))
    results = spice.each(_job, [(kit_root, *job) for job in jobs])
    sweep = {}
    peaks = {}
    for kind, corner, units, values in results:
        for value in values.values():
            if not math.isfinite(value):
                raise StudyError(f"decoupling: {kind} at {corner} with {units} units reads {value}")
        if kind == "sweep":
            sweep[(corner, units)] = values
        else:
            peaks.setdefault((corner, units), {}).update(values)
    return sweep, peaks


def _job(job):
    kit_root, kind, corner, units, deck, folder = job
    names = ("peak", "peak_hz") if kind == "peak" else ("gain_db", "isolation_db")
    return kind, corner.name, units, run(kit_root, corner, deck, folder, names)


def unit_pf(decap):
    """One unit at tt, as the decoupling procedure states it in its netlist."""
    for line in dp.decap_cell(decap)[1].splitlines():
        words = line.split()
        if words[:3] == ["*", "unit", "capacitance"] and words[4:5] == ["fF"]:
            try:
                return float(words[3]) / 1e3
            except ValueError:
                break
    raise StudyError("decoupling: the decoupling netlist states no unit capacitance")


def table(design, sweep, peaks):
    unit = unit_pf(design.decouple_vcas)
    lines = [".. Generated by python -m analysis.decoupling; edit analysis/decoupling.py.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Units on VCAS", "     - C (pF)"]
    for name in CORNERS:
        lines += [f"     - Isolation at {name} (dB)", f"     - Gain at {name} (dB)"]
    for units in UNITS:
        chosen = " (chosen)" if units == design.decouple_vcas.count else ""
        lines += [f"   * - {units}{chosen}", f"     - {units * unit:.2f}"]
        for name in CORNERS:
            values = sweep[(name, units)]
            lines += [f"     - {values['isolation_db']:.2f}", f"     - {values['gain_db']:.2f}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Units on VBIAS", "     - C (pF)"]
    for name in CORNERS:
        lines += [f"     - Peak of abs(Z) over 1 kHz, {name}", f"     - At (GHz), {name}",
                  f"     - Isolation at {name} (dB)", f"     - Gain at {name} (dB)"]
    for units in (0, design.decouple_vbias.count):
        chosen = " (chosen)" if units == design.decouple_vbias.count else ""
        lines += [f"   * - {units}{chosen}",
                  f"     - {units * unit_pf(design.decouple_vbias):.2f}"]
        for name in CORNERS:
            values = peaks[(name, units)]
            at = (f"{values['peak_hz'] / 1e9:.2f}" if values["peak_hz"] > 2 * SWEEP_START
                  else "none, largest at 1 kHz")
            lines += [f"     - {values['peak']:.2f}", f"     - {at}",
                      f"     - {values['isolation_db']:.2f}", f"     - {values['gain_db']:.2f}"]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.decoupling",
                                     description="Isolation and gain against the VCAS decoupling.")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--decks", default=str(DECKS))
    parser.add_argument("--table", default=str(TABLE))
    args = parser.parse_args(argv)
    try:
        inputs = stated.load()
        _, design, _ = dp.load()
        sweep, peaks = study(inputs["kit_root"], design, args.decks, args.folder)
    except (StudyError, dp.DesignPointError, stated.InputError, spice.SpiceError,
            corner_set.CornerError) as error:
        print(error, file=sys.stderr)
        return 1
    Path(args.table).write_text(table(design, sweep, peaks))
    print(f"written: {args.table}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
