# ==============================================================================
# transient.py : start-up and kick readings of the transient benches
# ==============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import inputs as stated

SETTLE_BAND = 0.01            # of the final bias current
END_SHARE = 0.1               # of the band, where the run must end
KICK_TIMES = (1e-6, 2e-6)     # s
FLOOR_MARGIN = 100            # least envelope at the first time over the floor
WINDOW_SAMPLES = 20           # least samples in one RF period
DECAY_SPAN = (100e-9, 500e-9) # s, where the input tank's ring rules the envelope

STARTUP_FILE = "startup.txt"
BURST_FILE = "kick_burst.txt"
FLOOR_FILE = "kick_floor.txt"


class TransientError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read(path, columns):
    """Time and the named columns of a file that ngspice's wrdata wrote with
    wr_singlescale and wr_vecnames. Lines that begin with '#' are notes.
    A missing file, a header that names other columns, a short or non-numeric
    row, a value that is not finite and a time that does not rise all stop."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise TransientError(f"transient: cannot read {path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines:
        raise TransientError(f"transient: {path} holds no waveform")
    header = lines[0].split()
    if header != ["time", *columns]:
        raise TransientError(f"transient: {path} has the columns {' '.join(header)}, "
                             f"not time {' '.join(columns)}")
    table = [[] for _ in header]
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise TransientError(f"transient: {path} row {number} has {len(words)} values")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TransientError(f"transient: {path} row {number} reads {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise TransientError(f"transient: {path} row {number} holds {line.strip()!r}")
        if table[0] and row[0] <= table[0][-1]:
            raise TransientError(f"transient: {path} row {number} goes back in time")
        for column, value in zip(table, row):
            column.append(value)
    if len(table[0]) < 2:
        raise TransientError(f"transient: {path} holds fewer than two rows")
    return table


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def settle(times, current, final, band=SETTLE_BAND):
    """Time after which the current stays within band of its final value.
    The crossing is interpolated between the two samples around it. A run
    that ends outside a tenth of the band has not settled and gives none."""
    if not final > 0:
        raise TransientError(f"transient: the final bias current reads {final} mA")
    error = [abs(value - final) / final for value in current]
    if error[-1] > band * END_SHARE:
        raise TransientError(f"transient: the current ends {100 * error[-1]:.3g} % from its "
                             f"final value, so the run is too short to settle")
    outside = [index for index, value in enumerate(error) if value > band]
    if not outside:
        return times[0]
    k = outside[-1]
    fraction = (error[k] - band) / (error[k] - error[k + 1])
    return times[k] + fraction * (times[k + 1] - times[k])


def startup(folder):
    times, current, final = read(Path(folder) / STARTUP_FILE, ("ibias_ma", "final_ma"))
    if max(final) != min(final):
        raise TransientError(f"transient: final_ma is not one value in {STARTUP_FILE}")
    return {"settle_us": 1e6 * settle(times, current, final[0]), "final_ma": final[0]}


# ------------------------------------------------------------------------------
# Kick
# ------------------------------------------------------------------------------

def envelope(times, excursion, centre, period):
    """Largest excursion from the final value over one period centred on
    centre; a window that the samples do not cover, or cover thinly, stops."""
    low, high = centre - period / 2, centre + period / 2
    if times[0] > low or times[-1] < high:
        raise TransientError(f"transient: the run from {times[0]:.4g} s to {times[-1]:.4g} s "
                             f"does not cover {low:.6g} s to {high:.6g} s")
    inside = [abs(value) for time, value in zip(times, excursion) if low <= time <= high]
    if len(inside) < WINDOW_SAMPLES:
        raise TransientError(f"transient: {len(inside)} samples in the period at {centre:.4g} s, "
                             f"fewer than {WINDOW_SAMPLES}")
    return max(inside)


@dataclass
class Kick:
    envelopes: tuple          # V, at KICK_TIMES
    floors: tuple             # V, the same times without the burst
    decay: float              # s, time constant of the ring

    @property
    def floor(self):
        return max(self.floors)

    def figures(self):
        """Every figure but ringdown, which has its own condition."""
        return {"envelope_1us_v": self.envelopes[0], "envelope_2us_v": self.envelopes[1],
                "floor_v": self.floor, "decay_ns": 1e9 * self.decay}

    @property
    def ringdown(self):
        """Envelope at the last time over the first; none when the first
        does not stand FLOOR_MARGIN times above the floor."""
        if not self.envelopes[0] > 0 or self.envelopes[0] < FLOOR_MARGIN * self.floor:
            raise TransientError(
                f"transient: the envelope at {KICK_TIMES[0] * 1e6:g} us reads "
                f"{self.envelopes[0]:.3g} V against a floor of {self.floor:.3g} V, less than "
                f"{FLOOR_MARGIN} times above it, so no ringdown is read")
        return self.envelopes[-1] / self.envelopes[0]


def decay(times, excursion, period, span=DECAY_SPAN):
    """Time constant of the envelope between the two times of span."""
    first, last = (envelope(times, excursion, time, period) for time in span)
    if not first > last > 0:
        raise TransientError(f"transient: the envelope does not fall from {span[0]:.3g} s "
                             f"to {span[1]:.3g} s ({first:.3g} V to {last:.3g} V)")
    return (span[1] - span[0]) / math.log(first / last)


def kick(folder, period):
    burst = read(Path(folder) / BURST_FILE, ("dout",))
    floor = read(Path(folder) / FLOOR_FILE, ("dout",))
    return Kick(tuple(envelope(*burst, time, period) for time in KICK_TIMES),
                tuple(envelope(*floor, time, period) for time in KICK_TIMES),
                decay(*burst, period))


# ------------------------------------------------------------------------------
# Entry point (a post script of signoff)
# ------------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(prog="python -m analysis.transient",
                                     description="Read the start-up or kick bench of one run.")
    parser.add_argument("bench", choices=("startup", "kick"))
    parser.add_argument("--folder", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("transient: no run folder: give --folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        if args.bench == "startup":
            figures = startup(folder)
        else:
            period = 1 / stated.load()["source"]["frequency"]
            reading = kick(folder, period)
            figures = reading.figures()
    except (TransientError, stated.InputError) as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if args.bench == "kick":
        try:
            print(f"ringdown = {reading.ringdown:.6g}")
        except TransientError as error:
            print(error, file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
