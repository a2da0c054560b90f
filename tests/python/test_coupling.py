# ==============================================================================
# test_coupling.py : coupling check between IN and OUT
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal

import pytest

from analysis import coupling as cp
from analysis import inputs as stated
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "coupling"


def _check(capsys, case, *options):
    """Exit status, output and error output of one run on a case file."""
    status = cp.main([str(CASES / case), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def _verdict(out):
    return out.splitlines()[-1]


# ------------------------------------------------------------------------------
# Limit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, status, verdict", [
    ("past.spice", 1, "verdict: FAIL (2.01 fF, limit 2 fF)"),
    ("under.spice", 0, "verdict: PASS (1.99 fF, limit 2 fF)"),
    ("at_limit.spice", 0, "verdict: PASS (2 fF, limit 2 fF)"),
])
def test_coupling_limit(capsys, case, status, verdict):
    got, out, err = _check(capsys, case)
    assert (got, err) == (status, "")
    assert _verdict(out) == verdict


def test_coupling_both_orders(capsys):
    _, out, _ = _check(capsys, "past.spice")
    rows = [line.split() for line in out.splitlines()[2:-1]]
    assert rows == [["C0", "IN", "OUT", "1.01"], ["C1", "OUT", "IN", "1"]]


def test_coupling_limit_given(capsys):
    status, out, _ = _check(capsys, "past.spice", "--limit", "2.5f")
    assert status == 0
    assert _verdict(out) == "verdict: PASS (2.01 fF, limit 2.5 fF)"


# ------------------------------------------------------------------------------
# Nets
# ------------------------------------------------------------------------------

def test_coupling_other_nets(capsys):
    """IN to VSS, OUT to VDDA and nets whose names start like IN or OUT."""
    status, out, _ = _check(capsys, "other_nets.spice")
    assert status == 0
    assert "no capacitor joins IN and OUT" in out
    assert _verdict(out) == "verdict: PASS (0 fF, limit 2 fF)"


def test_coupling_other_pair(capsys):
    status, out, _ = _check(capsys, "other_nets.spice", "--first", "vss", "--second", "IN")
    assert status == 1
    assert _verdict(out) == "verdict: FAIL (40 fF, limit 2 fF)"


def test_coupling_split_nets(capsys):
    """Pieces of rc-extracted nets, in any case, folded into IN and OUT;
    capacitors between pieces of one net do not count."""
    status, out, _ = _check(capsys, "split.spice")
    assert status == 0
    assert _verdict(out) == "verdict: PASS (1.8 fF, limit 2 fF)"
    names = [line.split()[0] for line in out.splitlines()[2:-1]]
    assert names == ["C0", "C1", "C2"]


@pytest.mark.parametrize("node, folded", [
    ("IN", "in"), ("IN__3", "in"), ("out__12", "out"), ("IN_BIAS", "in_bias"),
    ("OUT__4__2", "out"),
])
def test_coupling_net(node, folded):
    assert cp.net(node) == folded


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("options, status, total", [
    (["--cell", "lna"], 0, "1.5"),
    (["--cell", "LNA"], 0, "1.5"),
    (["--cell", "bias"], 1, "3"),
    ([], 0, "0.25"),
])
def test_coupling_cell(capsys, options, status, total):
    got, out, _ = _check(capsys, "cells.spice", *options)
    assert got == status
    assert f"({total} fF, limit 2 fF)" in _verdict(out)


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("1.234f", "1.234e-15"), ("1.234F", "1.234e-15"), ("0.5p", "5e-13"),
    ("250a", "2.5e-16"), ("1.5e-15", "1.5e-15"), ("2E-16", "2e-16"), ("3", "3"),
    ("1m", "1e-3"), ("1M", "1e-3"), ("1meg", "1e6"), (".5u", "5e-7"), ("2n", "2e-9"),
])
def test_coupling_value(text, value):
    assert cp.farads(text) == Decimal(value)


@pytest.mark.parametrize("text", ["1.2x", "f", "1.5fF", "nan", "1e", "", "1,5f"])
def test_coupling_value_garbled(text):
    with pytest.raises(cp.CouplingError, match="is not a capacitance"):
        cp.farads(text)


def test_coupling_units(capsys):
    status, out, _ = _check(capsys, "units.spice")
    assert status == 0
    assert _verdict(out) == "verdict: PASS (1.5 fF, limit 2 fF)"


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, options, message", [
    ("absent.spice", [], r"cannot read .*absent\.spice"),
    ("garbled_value.spice", [], r"'1\.2x' is not a capacitance in .*garbled_value\.spice"),
    ("garbled_line.spice", [], r"garbled_line\.spice has a capacitor that is not"),
    ("neither_net.spice", [], r"neither_net\.spice names no net IN or OUT"),
    ("one_net.spice", [], r"one_net\.spice names no net OUT"),
    ("cells.spice", ["--cell", "mixer"], r"cells\.spice has no subcircuit mixer"),
    ("under.spice", ["--limit", "two"], r"'two' is not a capacitance"),
    ("under.spice", ["--limit=-2f"], "the limit -2f is negative"),
    ("under.spice", ["--second", "in"], "IN and in are one net"),
])
def test_coupling_bad_input(capsys, case, options, message):
    status, out, err = _check(capsys, case, *options)
    assert status == cp.BAD_INPUT
    assert out == ""
    assert re.search(message, err), err


@pytest.mark.parametrize("text, message", [
    ("* title\n+ C0 IN OUT 1f\n", "opens with a continuation line"),
    ("* title\n.subckt a IN OUT\n.subckt b IN OUT\n.ends\n", "opens a subcircuit"),
    ("* title\n.subckt a IN OUT\n.ends\n.subckt A IN OUT\n.ends\n", "defines A twice"),
    ("* title\nC0 IN OUT 1f\n.ends\n", "closes no subcircuit"),
    ("* title\n.subckt a IN OUT\nC0 IN OUT 1f\n", "leaves a subcircuit open"),
    ("* title\n.include parasitics.spice\nC0 IN OUT 1f\n", "reads another file"),
])
def test_coupling_bad_structure(folder, text, message):
    path = folder / "netlist.spice"
    path.write_text(text)
    with pytest.raises(cp.CouplingError, match=message):
        cp.coupling(path)


def test_coupling_command_line():
    runs = {}
    for case in ("past.spice", "under.spice", "absent.spice"):
        runs[case] = subprocess.run([sys.executable, "-m", "analysis.coupling", str(CASES / case)],
                                    cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert [run.returncode for run in runs.values()] == [1, 0, 2]
    assert runs["past.spice"].stdout.splitlines()[-1].startswith("verdict: FAIL")
    error = runs["absent.spice"].stderr.strip().splitlines()
    assert len(error) == 1 and "cannot read" in error[0]


# ------------------------------------------------------------------------------
# Magic's extraction against a hand estimate
# ------------------------------------------------------------------------------

# Two met1 wires 100 um long, 0.5 um wide and 0.5 um apart (tests/cases/
# coupling/wires.tcl). The nominal extract style of the kit's tech file gives
# met1 "defaultsidewall allm1 metal1 44 0.25": facing met1 edges couple by
# 44 aF x facing length / (gap + 0.25 um), counted where the gap is within
# "sidehalo 8" um. Its "defaultsideoverlap" entries of metal1 couple to other
# planes, which hold nothing here. So IN to OUT is 44 x 100 / (0.5 + 0.25)
# = 5866.7 aF, 5.867 fF.
SIDEWALL   = 44.0      # aF
OFFSET     = 0.25      # um
SIDEHALO   = 8.0       # um
LENGTH     = 100.0     # um
GAP        = 0.5       # um
ESTIMATE   = SIDEWALL * LENGTH / (GAP + OFFSET) * 1e-18
TOLERANCE  = 0.25


def test_coupling_kit_sidewall_figures():
    """The figures of the estimate are the first, nominal, ones of the kit."""
    tech = stated.load()["kit_root"] / "libs.tech" / "magic" / "sky130A.tech"
    extract = tech.read_text().split("\nextract\n", 1)[1]
    sidewall = re.search(r"defaultsidewall\s+allm1\s+metal1\s+(\S+)\s+(\S+)", extract)
    sidehalo = re.search(r"\n\s*sidehalo\s+(\S+)", extract)
    assert (float(sidewall.group(1)), float(sidewall.group(2))) == (SIDEWALL, OFFSET)
    assert float(sidehalo.group(1)) == SIDEHALO > GAP


def test_coupling_magic_wires(folder, capsys):
    kit = stated.load()["kit_root"]
    rcfile = kit / "libs.tech" / "magic" / "sky130A.magicrc"
    assert shutil.which("magic"), "magic is not on PATH"
    assert rcfile.is_file(), f"{rcfile} is missing"
    for stale in ("coupled_wires.ext", "coupled_wires.spice", "coupled_wires.mag"):
        (folder / stale).unlink(missing_ok=True)

    # Magic exits 0 after a script that it cannot run, so the last line is required.
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile),
                             str(CASES / "wires.tcl")],
                            cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, PDK_ROOT=str(kit.parent)))
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    assert "extracted: coupled_wires" in result.stdout.splitlines(), log[-2000:]
    assert "drc errors: 0" in result.stdout.splitlines(), log[-2000:]

    spice = folder / "coupled_wires.spice"
    joined, total = cp.coupling(spice)
    assert len(joined) == 1
    assert abs(float(total) / ESTIMATE - 1) <= TOLERANCE, (float(total), ESTIMATE)

    assert cp.main([str(spice)]) == cp.OVER_LIMIT
    assert _verdict(capsys.readouterr().out).startswith("verdict: FAIL (5.8")
