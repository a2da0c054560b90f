# ==============================================================================
# test_current_density.py : current density check of the cell reports
# ==============================================================================

import math
import os
import re
import subprocess
import sys

import pytest

from analysis import current_density as cd
from analysis import inputs as stated
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "current_density"
KIT_LEF = stated.load()["kit_root"] / cd.TECH_LEF


def _check(folder, currents, reports=CASES, lef=None):
    """Exit status and written table of one run; currents is a case file or
    the text of one."""
    path = CASES / currents if currents.endswith(".txt") else folder / "currents.txt"
    if path.parent == folder:
        path.write_text(currents)
    out = folder / "report.txt"
    argv = [str(path), str(reports), str(out)]
    if lef is not None:
        argv += ["--lef", str(lef)]
    status = cd.main(argv)
    return status, out.read_text()


def _worst(text):
    """{cell: (conductor, ratio)} of the worst table."""
    section = text.split("Worst conductor of each cell\n", 1)[1].split("\n\n", 1)[0]
    rows = {}
    for line in section.splitlines()[1:]:
        cell, conductor, _, ratio, _ = line.split()
        rows[cell] = (conductor, float(ratio))
    return rows


# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

# Black's factor by hand: Ea / (n k) = 0.9 / (2 x 8.617333e-5) = 5222.0 K,
# 1/398.15 - 1/363.15 = -2.42065e-4 /K, exp(-1.26406) = 0.28250, so met2's
# 2.8 mA/um becomes 0.79100 mA/um at 125 C.
def test_current_density_met2_by_hand(folder):
    status, text = _check(folder, "metal_inside.txt")
    line = next(line for line in text.splitlines() if line.startswith("met2 "))
    assert line.split() == ["met2", "2.8", "0.7910", "mA/um"]
    assert "factor 0.2825" in text
    assert status == 0


def test_current_density_kit_figures():
    figures, temp, layers = cd.kit_figures(KIT_LEF)
    assert temp == 90.0
    assert figures["met1"] == (False, 2.8)
    assert figures["mcon"] == (True, 0.36)
    assert figures["via"] == (True, 0.29)
    assert {"li1", "licon"} <= layers and not {"li1", "licon"} & set(figures)


# ------------------------------------------------------------------------------
# Each limit just past and just inside
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, status, ratio", [
    ("metal_past.txt", 1, 1.001),
    ("metal_inside.txt", 0, 0.999),
    ("cut_past.txt", 1, 1.001),
    ("cut_inside.txt", 0, 0.998),
])
def test_current_density_edges(folder, case, status, ratio):
    got, text = _check(folder, case)
    cell = case.split("_")[0]
    assert got == status
    assert _worst(text)[cell][1] == ratio
    assert text.splitlines()[-1].startswith("verdict: FAIL" if status else "verdict: PASS")


# ------------------------------------------------------------------------------
# Worst picked from unequal values in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell", ["pair", "pair_reversed"])
def test_current_density_worst_conductor(folder, cell):
    status, text = _check(folder, f"{cell} P 0.3\n")
    assert status == 0
    assert _worst(text)[cell] == ("narrow", 0.759)


@pytest.mark.parametrize("order", [("pair", "metal"), ("metal", "pair")])
def test_current_density_worst_cell(folder, order):
    currents = {"pair": "pair P 0.3\n", "metal": "metal P 0.85\n"}
    status, text = _check(folder, "".join(currents[cell] for cell in order))
    assert status == 1
    assert _worst(text) == {"pair": ("narrow", 0.759), "metal": ("bus", 1.075)}
    assert text.splitlines()[-1] == \
        "verdict: FAIL (1 of 2 cells over the limit, worst 1.075, metal bus)"


# ------------------------------------------------------------------------------
# Rows not judged
# ------------------------------------------------------------------------------

def test_current_density_local_interconnect(folder):
    status, text = _check(folder, "local P 0.2\n")
    assert status == 0
    assert "not judged: 2 rows on li1, licon, which hold no kit figure" in text
    assert _worst(text) == {"local": ("strap", 0.506)}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("currents, message", [
    ("absent P 1.0\n", r"cell absent has no report .*absent\.rpt"),
    ("metal P 0.5\nmetal Q 0.5\n", "port Q of metal has no conductor rows"),
    ("two_ports IN 0.1\n", "port OUT of two_ports has conductor rows but no current"),
    ("nothing P 0.1\n", "port P of nothing has no conductor rows"),
    ("garbled_width P 0.1\n", r"garbled_width\.rpt:2 gives width 'wide'"),
    ("garbled_fields P 0.1\n", r"garbled_fields\.rpt:2 is garbled"),
    ("garbled_share P 0.1\n", r"garbled_share\.rpt:2 has share 3/2, outside"),
    ("garbled_cuts P 0.1\n", r"garbled_cuts\.rpt:2 gives '2\.5' cuts"),
    ("garbled_key P 0.1\n", r"garbled_key\.rpt:2 is garbled"),
    ("poly P 0.1\n", "poly gate: poly is not a layer of the tech LEF"),
    ("cut_as_metal P 0.01\n", "cut_as_metal column: via is a cut layer"),
    ("metal_as_cut P 0.01\n", "metal_as_cut bus: met2 is a metal layer"),
    ("metal P\n", r"currents\.txt:1 is not \"cell port current_ma\""),
    ("metal P 0.5 mA\n", r"currents\.txt:1 is not \"cell port current_ma\""),
    ("metal P nan\n", r"currents\.txt:1 gives current 'nan'"),
    ("metal P -0.1\n", r"currents\.txt:1 gives current '-0\.1'"),
    ("metal P 0.1\nmetal P 0.2\n", r"currents\.txt:2 gives metal P a second time"),
    ("# nothing listed\n", r"currents\.txt lists no cell"),
])
def test_current_density_bad_input(folder, capsys, currents, message):
    status, text = _check(folder, currents)
    assert status == cd.BAD_INPUT
    assert re.search(message, capsys.readouterr().err)
    assert text.startswith("verdict: ERROR")


def test_current_density_missing_currents(folder, capsys):
    status, text = _check(folder, "absent.txt")
    assert status == cd.BAD_INPUT
    assert "cannot read" in capsys.readouterr().err


def test_current_density_missing_lef(folder, capsys):
    status, text = _check(folder, "metal_inside.txt", lef=folder / "absent.tlef")
    assert status == cd.BAD_INPUT
    assert re.search(r"cannot read the tech LEF .*absent\.tlef", capsys.readouterr().err)
    assert text.startswith("verdict: ERROR")


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"AVERAGE 2\.8 ;", "AVERAGE two ;", r"edited\.tlef:\d+ is garbled"),
    (r"(AVERAGE 0\.29 ; # mA per via Iavg_max at Tj = )90", r"\g<1>25",
     r"gives limits at \[25\.0, 90\.0\] C"),
    (r"AVERAGE 0\.29 ; # mA per via", "AVERAGE 0.29 ; # mA/um",
     "gives mA/um for layer via of type CUT"),
    (r"LAYER met2\n.*?END met2\n", "", "met2 is not a layer of the tech LEF"),
    (r"END met5\n", "", "ends inside layer met5"),
    (r"DCCURRENTDENSITY AVERAGE [^\n]*\n", "", "gives no DCCURRENTDENSITY"),
])
def test_current_density_bad_lef(folder, capsys, pattern, replacement, message):
    text = KIT_LEF.read_text()
    count = 0 if "DCCURRENTDENSITY" in pattern else 1
    edited, done = re.subn(pattern, replacement, text, count=count, flags=re.S)
    assert done
    lef = folder / "edited.tlef"
    lef.write_text(edited)
    status, _ = _check(folder, "metal_inside.txt", lef=lef)
    assert status == cd.BAD_INPUT
    assert re.search(message, capsys.readouterr().err)


# ------------------------------------------------------------------------------
# Built cells
# ------------------------------------------------------------------------------

# layout/build.tcl draws this cell at rf_nfet's default bus of 0.6 um, the bus
# of the design review: M1's 1.9 mA fed from one end is 3.17 mA/um on it.
def test_current_density_built_rf_nfet(folder):
    cell = "rf_nfet_w2p00_l0p15_nf64"
    report = ROOT / "build" / "report" / f"{cell}.rpt"
    rows = {key.strip(): value.strip() for key, _, value in
            (line.partition("=") for line in report.read_text().splitlines())}
    assert rows["conductor_drain_bus"] == "met2 0.600 D 1"
    assert rows["conductor_source_bus"] == "met2 0.600 S 1"

    status, text = _check(folder, f"{cell} D 1.9\n{cell} S 1.9\n", reports=report.parent)
    assert status == 1
    row = next(line.split() for line in text.splitlines()
               if line.startswith(f"{cell}  drain_bus"))
    assert row[7] == "3.167"
    assert math.isclose(float(row[9]), 1.9 / 0.6 / 0.7910, abs_tol=1e-3)


def test_current_density_command_line(folder):
    out = folder / "report.txt"
    result = subprocess.run(
        [sys.executable, "-m", "analysis.current_density",
         str(CASES / "metal_past.txt"), str(CASES), str(out)],
        cwd=ROOT, capture_output=True, text=True,
        env={**os.environ, "PYTHONDONTWRITEBYTECODE": "1"})
    assert result.returncode == 1, result.stderr
    assert out.read_text().splitlines()[-1].startswith("verdict: FAIL")
