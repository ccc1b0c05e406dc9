"""Least ring swing and least frequency step over the codes that one run of switching.sp stepped.

A run steps one half of the code range at one fine control, and the rows take
the least over the four runs (two halves, two controls) that their at names.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402
from averingtune.ngspice import SimulationError, read_printed  # noqa: E402

PERIODS = 6


def code_range(timing):
    """First and last code of the run, from the deck's printed timing."""
    first, last = timing["first_code"], timing["last_code"]
    if first != int(first) or last != int(last) or not 0 <= first < last <= 31:
        raise ValueError(f"the codes {first:g} to {last:g} are not a range inside 0 to 31")
    return int(first), int(last)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    timing = read_printed(folder / "switching_timing.txt")
    first, last = code_range(timing)
    lead = timing["lead"]
    if lead != int(lead):
        raise ValueError(f"the deck printed {lead:g} settling slots")
    t, waves = measure.read_wrdata(folder / "switching", ["out", "ring"])
    frequencies, swings, notes = measure.code_slots(
        t, waves["out"], waves["ring"], vdd / 2, timing["slot"], timing["settle"], int(lead),
        last - first + 1, PERIODS)
    for index, reason in notes.items():
        print(f"note: code {first + index} has no steady oscillation ({reason})")
    least_swing, least_step = measure.sweep_extremes(frequencies, swings)
    print(f"first_code = {first}")
    print(f"last_code = {last}")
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
