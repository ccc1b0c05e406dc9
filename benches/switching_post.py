"""Least ring swing and least frequency step over the code sweeps of switching.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402
from averingtune.ngspice import SimulationError, read_printed  # noqa: E402

CODES = range(32)
CONTROLS = (-0.25, 0.25)
PERIODS = 6


def sweep(t, out, ring, vdd, slot, settle):
    frequencies = []
    swings = []
    for code in CODES:
        start = code * slot + settle
        stop = (code + 1) * slot
        try:
            frequency, swing = measure.steady_oscillation(t, out, ring, vdd / 2, start, stop, PERIODS)
        except ValueError as error:
            print(f"note: code {code} has no steady oscillation ({error})")
            frequency = swing = None
        frequencies.append(frequency)
        swings.append(swing)
    return frequencies, swings


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    timing = read_printed(folder / "switching_timing.txt")
    for vd in CONTROLS:
        t, waves = measure.read_wrdata(folder / f"switching_vd{vd:g}", ["out", "ring"])
        print(f"note: v_d = {vd:g} V")
        frequencies, swings = sweep(t, waves["out"], waves["ring"], vdd, timing["slot"], timing["settle"])
        least_swing, least_step = measure.sweep_extremes(frequencies, swings)
        print(f"least_swing_mv = {least_swing * 1e3:.1f}")
        print(f"least_step_mhz = {least_step / 1e6:.2f}")
        for frequency, swing in zip(frequencies, swings):
            print(f"code_freq_mhz = {(frequency or 0.0) / 1e6:.2f}")
            print(f"code_swing_mv = {(swing or 0.0) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError, KeyError, OSError) as error:
        print(f"switching failed: {error}", file=sys.stderr)
        sys.exit(1)
