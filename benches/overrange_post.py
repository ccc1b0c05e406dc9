"""Least ring swing and least frequency rise over the fine controls of overrange.sp."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402

PERIODS = 6


def label(vd):
    sign = "m" if vd < 0 else "p" if vd > 0 else ""
    return f"{sign}{round(abs(vd) * 1000):03d}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels, lead, stop = measure.read_points(folder / "overrange_points.txt")

    frequencies = []
    swings = []
    for vd in levels:
        t, waves = measure.read_wrdata(folder / f"overrange_vd{vd:g}", ["out", "ring"])
        frequency, swing, reason = measure.run_oscillation(t, waves["out"], waves["ring"], vdd / 2, lead, stop, PERIODS)
        if reason:
            ring = measure.peak_to_peak(t, waves["ring"], lead, stop) * 1e3
            print(f"note: v_d = {vd:g} V has no steady oscillation at out ({reason}), the ring node spans {ring:.1f} mV")
        frequencies.append(frequency)
        swings.append(swing)

    least_swing, least_rise = measure.sweep_extremes(frequencies, swings)
    print(f"least_swing_mv = {least_swing * 1e3:.1f}")
    print(f"least_rise_mhz = {least_rise / 1e6:.2f}")
    for vd, frequency, swing in zip(levels, frequencies, swings):
        print(f"f_{label(vd)}_mhz = {(frequency or 0.0) / 1e6:.2f}")
        print(f"swing_{label(vd)}_mv = {(swing or 0.0) * 1e3:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"overrange failed: {error}", file=sys.stderr)
        sys.exit(1)
