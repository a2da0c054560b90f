# ==============================================================================
# test_transient.py : start-up and kick readings
# ==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import pytest

from analysis import transient

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "transient"
PERIOD = 5e-9
TANK = 2 * 39.8 / (2 * math.pi * 200e6)


def kick_of(burst, floor="floor_quiet"):
    read = transient.read
    burst = read(CASES / f"{burst}.txt", ("dout",))
    floor = read(CASES / f"{floor}.txt", ("dout",))
    return transient.Kick(tuple(transient.envelope(*burst, t, PERIOD) for t in transient.KICK_TIMES),
                          tuple(transient.envelope(*floor, t, PERIOD) for t in transient.KICK_TIMES),
                          transient.decay(*burst, PERIOD))


def run_folder(folder, burst, floor):
    for name, case in ((transient.BURST_FILE, burst), (transient.FLOOR_FILE, floor)):
        (folder / name).write_text((CASES / f"{case}.txt").read_text())
    return folder


def main(*args):
    return subprocess.run([sys.executable, "-B", "-m", "analysis.transient", *args], cwd=ROOT,
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_cases_equal_generator(tmp_path):
    source = (CASES / "generate.py").read_text().replace(
        'HERE = Path(__file__).resolve().parent', f'HERE = Path({str(tmp_path)!r})')
    script = tmp_path / "generate.py"
    script.write_text(source)
    subprocess.run([sys.executable, str(script)], check=True)
    written = sorted(path.name for path in tmp_path.glob("*.txt"))
    assert written == sorted(path.name for path in CASES.glob("*.txt"))
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

def test_tank_alone_reads_far_under_half():
    reading = kick_of("tank")
    assert reading.ringdown < 1e-6
    # the window's first crest, a quarter period before 1 us, is the largest;
    # the 100 ps samples miss it by half a step at most
    assert reading.envelopes[0] == pytest.approx(0.35 * math.exp(-(1e-6 - 1.25e-9) / TANK),
                                                 rel=2e-3)


@pytest.mark.parametrize("tail", ["5e-5", "2e-4"])
def test_planted_tail_reads_above_half(tail):
    reading = kick_of(f"tank_tail_{tail}")
    assert reading.ringdown > 0.5
    assert reading.ringdown == pytest.approx(math.exp(-1e-6 / 7e-6), rel=0.01)


def test_decay_against_loaded_q():
    assert kick_of("tank").decay == pytest.approx(TANK, rel=1e-3)


@pytest.mark.parametrize("floor", ["floor_within_at_1us", "floor_within_at_2us"])
def test_floor_within_100_times_gives_no_figure(floor):
    reading = kick_of("tank", floor)
    assert reading.envelopes[0] / reading.floor == pytest.approx(99, rel=1e-6)
    with pytest.raises(transient.TransientError, match="less than 100 times"):
        reading.ringdown


def test_floor_just_past_100_times_gives_figure():
    reading = kick_of("tank", "floor_past_at_both")
    assert reading.envelopes[0] / reading.floor == pytest.approx(101, rel=1e-6)
    assert reading.ringdown < 1e-6


def test_zero_envelope_gives_no_figure():
    with pytest.raises(transient.TransientError, match="no ringdown"):
        transient.Kick((0.0, 0.0), (0.0, 0.0), TANK).ringdown


@pytest.mark.parametrize("values", [(0.5, -0.9, 0.2), (-0.9, 0.5, 0.2)])
def test_envelope_takes_largest_excursion_either_sign(values):
    times = [k * 0.1e-9 for k in range(-30, 31)]
    excursion = [0.0] * len(times)
    for index, value in zip((25, 30, 35), values):
        excursion[index] = value
    assert transient.envelope(times, excursion, 0.0, PERIOD) == 0.9


def test_envelope_needs_the_window_covered():
    times = [k * 0.1e-9 for k in range(0, 31)]
    with pytest.raises(transient.TransientError, match="does not cover"):
        transient.envelope(times, [0.0] * len(times), 1e-9, PERIOD)


def test_envelope_needs_dense_samples():
    times = [k * 0.3e-9 for k in range(-10, 11)]
    with pytest.raises(transient.TransientError, match="fewer than 20"):
        transient.envelope(times, [0.0] * len(times), 0.0, PERIOD)


def test_decay_that_rises_stops():
    times = [k * 0.1e-9 for k in range(0, 5101)]
    rising = [t * math.sin(2 * math.pi * 200e6 * t) for t in times]
    with pytest.raises(transient.TransientError, match="does not fall"):
        transient.decay(times, rising, PERIOD)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    (" time dout\n 0 1\n 1e-9 abc\n", "reads"),
    (" time dout\n 0 1\n 1e-9\n", "has 1 values"),
    (" time v(out)\n 0 1\n 1e-9 2\n", "columns"),
    (" time dout\n 0 1\n 1e-9 nan\n", "holds"),
    (" time dout\n 0 1\n 0 2\n", "back in time"),
    (" time dout\n 0 1\n", "fewer than two"),
    ("", "no waveform"),
])
def test_garbled_waveform_stops(tmp_path, text, words):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(transient.TransientError, match=words):
        transient.read(path, ("dout",))


def test_missing_waveform_stops(tmp_path):
    with pytest.raises(transient.TransientError, match="cannot read"):
        transient.read(tmp_path / "none.txt", ("dout",))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_of(name):
    return transient.read(CASES / f"startup_{name}.txt", ("ibias_ma", "final_ma"))


def test_settle_of_exponential():
    times, current, final = startup_of("settled")
    assert transient.settle(times, current, final[0]) == pytest.approx(100e-6 * math.log(100),
                                                                       abs=0.1e-6)


def test_run_just_short_of_settled_stops():
    times, current, final = startup_of("unsettled")
    with pytest.raises(transient.TransientError, match="too short"):
        transient.settle(times, current, final[0])


def test_settle_waits_for_the_last_exit():
    times, current, final = startup_of("bump")
    assert transient.settle(times, current, final[0]) == pytest.approx(610e-6, abs=5e-6)


@pytest.mark.parametrize("final", [0.0, -1.9, float("nan")])
def test_settle_needs_a_positive_final(final):
    with pytest.raises(transient.TransientError, match="final bias current"):
        transient.settle([0.0, 1.0], [0.0, final], final)


def test_two_finals_stop(tmp_path):
    (tmp_path / transient.STARTUP_FILE).write_text((CASES / "startup_two_finals.txt").read_text())
    with pytest.raises(transient.TransientError, match="not one value"):
        transient.startup(tmp_path)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def test_main_prints_ringdown(tmp_path):
    result = main("kick", "--folder", str(run_folder(tmp_path, "tank_tail_5e-5", "floor_quiet")))
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["ringdown"]) == pytest.approx(math.exp(-1 / 7), rel=0.01)
    assert float(lines["decay_ns"]) > 0


def test_main_prints_no_ringdown_over_a_high_floor(tmp_path):
    result = main("kick", "--folder", str(run_folder(tmp_path, "tank", "floor_within_at_2us")))
    assert result.returncode == 1
    assert "ringdown" not in result.stdout
    assert "less than 100 times" in result.stderr


def test_main_prints_settle(tmp_path):
    (tmp_path / transient.STARTUP_FILE).write_text((CASES / "startup_settled.txt").read_text())
    result = main("startup", "--folder", str(tmp_path))
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.splitlines()[0].split(" = ")
    assert name == "settle_us" and float(value) == pytest.approx(1e-4 * math.log(100) * 1e6,
                                                                  abs=0.1)


@pytest.mark.parametrize("bench", ["startup", "kick"])
def test_main_fails_on_an_empty_folder(tmp_path, bench):
    result = main(bench, "--folder", str(tmp_path))
    assert result.returncode == 1 and "cannot read" in result.stderr


def test_main_needs_a_folder():
    result = subprocess.run([sys.executable, "-B", "-m", "analysis.transient", "kick"], cwd=ROOT,
                            capture_output=True, text=True,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT)})
    assert result.returncode == 2 and "SIGNOFF_DIR" in result.stderr
