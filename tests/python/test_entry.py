# ==============================================================================
# test_entry.py : python -m analysis and its input errors
# ==============================================================================

import json
import subprocess
import sys

import pytest

from analysis import design_point as dp
from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "analysis"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "analysis", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def one_line_error(result, *words):
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert "Traceback" not in result.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.mark.parametrize("case, words", [
    ("absent.json", ["absent.json", "cannot read"]),
    ("design_point_garbled.json", ["design_point_garbled.json", "is not JSON"]),
    ("design_point_no_closing.json", ["design_point_no_closing.json", "has no closing"]),
])
def test_entry_bad_design_point(folder, case, words):
    result = run("check", str(folder), "--point", str(CASES / case))
    assert result.returncode == 2
    one_line_error(result, *words)
    assert not (folder / "model_check").exists()


def test_entry_missing_figure_before_any_run(folder):
    """A predicted figure that the check reads is missing: the file and the
    key are named, and nothing is simulated."""
    data = json.loads(dp.COMMITTED.read_text())
    del data["predictions"]["tt"]["figures"]["gain_db"]
    point = folder / "design_point.json"
    point.write_text(json.dumps(data))
    result = run("check", str(folder / "out"), "--point", str(point))
    assert result.returncode == 2
    one_line_error(result, str(point), "predictions.tt.figures.gain_db")
    assert not (folder / "out").exists()


def test_entry_garbled_figure(folder):
    data = json.loads(dp.COMMITTED.read_text())
    data["predictions"]["ss_hot"]["terms"]["RL"] = "high"
    point = folder / "design_point.json"
    point.write_text(json.dumps(data))
    result = run("check", str(folder / "out"), "--point", str(point))
    assert result.returncode == 2
    one_line_error(result, "predictions.ss_hot.terms.RL")


def test_entry_bad_inputs(folder):
    text = (ROOT / "analysis" / "inputs.toml").read_text().replace("coil_r    = 1.7", "")
    path = folder / "inputs.toml"
    path.write_text(text)
    result = run("--inputs", str(path), "study", str(folder / "out"))
    assert result.returncode == 2
    one_line_error(result, str(path), "[source]", "coil_r")


def test_entry_no_command():
    result = run()
    assert result.returncode == 2
    assert "Traceback" not in result.stderr
