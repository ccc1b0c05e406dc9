"""Figures from the waveforms that a deck wrote into its run folder."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure  # noqa: E402

ENABLE_EDGE = 20e-9
MEASURED_PERIODS = 16
# the metered blocks of currents.sp, in the order of its wrdata columns after out and the supply
BLOCKS = ("vco_core", "coarse_dac", "fine_tune", "out_buffer")
CURRENT_PERIODS = 32
# the meters and the supply source carry the same current by Kirchhoff's law, so a larger
# difference of the averages means a path from vdd that no meter sees
SUM_TOLERANCE = 1e-3


def osc(folder, vdd):
    time, waves = measure.read_wrdata(folder / "osc", ["out"])
    print(f"freq_mhz = {measure.frequency(time, waves['out'], vdd / 2, MEASURED_PERIODS) / 1e6:.2f}")
    low, high = measure.output_levels(time, waves["out"], vdd / 2, MEASURED_PERIODS)
    print(f"swing_pct = {100 * (high - low) / vdd:.2f}")


def startup(folder, vdd):
    for code in (0, 31):
        time, waves = measure.read_wrdata(folder / f"startup_{code}", ["out"])
        try:
            settle = measure.settling_time(time, waves["out"], vdd / 2, ENABLE_EDGE, tolerance=0.01, final_periods=20)
        except ValueError as error:
            # a ring that never reaches a steady oscillation has not settled within the run,
            # so the run length after the edge is printed as a lower bound that fails the row
            settle = time[-1] - ENABLE_EDGE
            print(f"note: code {code} did not settle within the run ({error})")
        print(f"settle_ns = {settle * 1e9:.1f}")


def duty(folder, vdd):
    time, waves = measure.read_wrdata(folder / "duty", ["out"])
    print(f"duty_pct = {measure.duty_cycle(time, waves['out'], vdd / 2, MEASURED_PERIODS):.2f}")
    print(f"duty_freq_mhz = {measure.frequency(time, waves['out'], vdd / 2, MEASURED_PERIODS) / 1e6:.2f}")


def pushing(folder, vdd):
    low_time, low = measure.read_wrdata(folder / "pushing_low", ["out"])
    high_time, high = measure.read_wrdata(folder / "pushing_high", ["out"])
    f_low = measure.frequency(low_time, low["out"], (vdd - 0.05) / 2, MEASURED_PERIODS)
    f_high = measure.frequency(high_time, high["out"], (vdd + 0.05) / 2, MEASURED_PERIODS)
    print(f"f_low_mhz = {f_low / 1e6:.2f}")
    print(f"f_high_mhz = {f_high / 1e6:.2f}")
    print(f"mhz_per_100mv = {abs(f_high - f_low) / 1e6:.2f}")


def currents(folder, vdd):
    time, waves = measure.read_wrdata(folder / "currents", ["out", "supply", *BLOCKS])
    start, stop = measure.period_window(time, waves["out"], vdd / 2, CURRENT_PERIODS)
    blocks = {block: measure.mean_over(time, waves[block], start, stop) for block in BLOCKS}
    # the supply source's current flows into its positive node
    total = -measure.mean_over(time, waves["supply"], start, stop)
    metered = sum(blocks.values())
    if total <= 0.0 or abs(metered - total) > SUM_TOLERANCE * total:
        raise ValueError(f"the blocks draw {metered * 1e6:.3f} uA and the supply gives {total * 1e6:.3f} uA")
    print(f"note: averaged over {CURRENT_PERIODS} output periods from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    for block, current in blocks.items():
        print(f"{block}_ua = {current * 1e6:.2f}")
    print(f"sum_ua = {metered * 1e6:.2f}")
    print(f"total_ua = {total * 1e6:.2f}")
    print(f"current_freq_mhz = {CURRENT_PERIODS / (stop - start) / 1e6:.2f}")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    {"osc": osc, "startup": startup, "duty": duty, "pushing": pushing, "currents": currents}[sys.argv[1]](folder, vdd)


if __name__ == "__main__":
    main()
