"""Trim bench: coarse code for 433 MHz at zero fine control, then the fine
span, incremental gain and supply power at that code."""

import concurrent.futures
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from averingtune import measure, ngspice  # noqa: E402
from averingtune.ngspice import PROJECT, Runner, SimulationError, corner, nominal_code, vco_deck  # noqa: E402

TARGET = 433e6
CODES = range(0, 32)
SEARCH_RUNS = 6
STAIRCASE_ATTEMPTS = 3
PERIODS = 16
VCM = 0.7

SEARCH_STOP = 80e-9
# steps of 50 mV, and 25 mV at each end, where the slope turns fastest
STAIRCASE = (-0.25, -0.225, -0.2, -0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15, 0.2, 0.225, 0.25)
# the two halves run side by side, each from its own start, and both hold zero
HALVES = {"lower": STAIRCASE[:7], "upper": STAIRCASE[6:]}
# each half holds its first level for one unmeasured step, because 26 ns after the kick the first
# step read 0.46 MHz low at ff_hot, 9 MHz/V on a 50 mV step
LEAD_STEPS = 1
EDGE = 1e-9
# the fine bias mirrors settle with a tail of about 10 ns, and 15 ns left
# each step about 0.4 MHz short of its final frequency at tt
SETTLE = 25e-9
WINDOW = 48e-9
STEP = EDGE + SETTLE + WINDOW

HARNESS = PROJECT / "benches" / "vco_harness.inc"

TRANSIENT = """
ven ens 0 {vdd}
ren ens en 1k

.option method=gear reltol=1e-4
.ic v(xdut.xcore.a1p)={vdd} v(xdut.xcore.a1n)={vdd-0.5}
"""


def search_deck(setup, code, output):
    return (vco_deck(f"trim search at code {code}", setup["header"], setup["netlist"])
            + f".param code={code} vd=0 vcm={VCM} dvdd=0\n"
            + f".include {HARNESS}\n"
            + TRANSIENT
            + f".tran 10p {SEARCH_STOP:g}\n\n"
            + ".control\nsave v(out)\nrun\n"
            + f"wrdata {output} v(out)\n"
            + ".endc\n.end\n")


def staircase_deck(setup, code, levels, output):
    harness = ngspice.staircase_harness(HARNESS, levels, STEP, EDGE, VCM)
    return (vco_deck(f"trim staircase at code {code}, v_d {levels[0]:g} to {levels[-1]:g} V",
                     setup["header"], setup["netlist"])
            + f".param code={code} vd=0 vcm={VCM} dvdd=0\n"
            + harness
            + TRANSIENT
            + f".tran 10p {len(levels) * STEP:g}\n\n"
            + ".control\nsave v(out) vdd#branch\nrun\n"
            + f"wrdata {output} v(out) i(vdd)\n"
            + ".endc\n.end\n")


def window(t, values, start, stop):
    inside = (t >= start) & (t <= stop)
    return t[inside], values[inside]


def next_code(found):
    """The next code to run, from the codes run so far and their frequencies.

    One run gives a line through the DAC's zero current at code -32. From two
    runs on, the line goes through the two that lie nearest the target, so
    that a corner far from the nominal code is reached in two or three runs.
    A code that was run already is passed by one step towards the target.
    None means the search cannot go further inside the code range.
    """
    ranked = sorted(found, key=lambda key: (abs(found[key] - TARGET), key))
    nearest = ranked[0]
    if len(ranked) == 1 or found[ranked[1]] == found[nearest]:
        estimate = TARGET * (32 + nearest) / found[nearest] - 32
    else:
        other = ranked[1]
        slope = (found[other] - found[nearest]) / (other - nearest)
        estimate = nearest + (TARGET - found[nearest]) / slope
    code = min(max(round(estimate), CODES[0]), CODES[-1])
    if code in found:
        code = nearest + (1 if found[nearest] < TARGET else -1)
    if code not in CODES or code in found:
        return None
    return code


def code_search(runner, setup):
    level = setup["vdd"] / 2
    found = {}

    def run(code):
        output = f"search_c{code}.txt"
        runs.append(code)
        runner.run(f"search_c{code}", search_deck(setup, code, output), [output])
        t, data = measure.read_wrdata(runner.folder / output, ["out"])
        try:
            found[code] = measure.frequency(t, data["out"], level, PERIODS)
        except ValueError as error:
            # a code without a steady oscillation is no trim candidate, and the search
            # goes no further that way
            print(f"search code {code}: no steady oscillation ({error})")
            return False
        print(f"search code {code} at {found[code] / 1e6:.2f} MHz")
        return True

    def bracketed():
        return any(code + 1 in found
                   and min(found[code], found[code + 1]) <= TARGET <= max(found[code], found[code + 1])
                   for code in found)

    runs = []
    nominal = nominal_code()
    if not run(nominal):
        raise ValueError(f"no steady oscillation at the nominal code {nominal}")

    code = next_code(found)
    while code is not None and len(runs) < SEARCH_RUNS:
        if not run(code):
            break
        if bracketed():
            break
        code = next_code(found)

    trimmed = min(found, key=lambda key: (abs(found[key] - TARGET), key))
    return trimmed, found, bracketed()


class UnsteadyStep(Exception):
    pass


def half_staircase(setup, code, half):
    levels = HALVES[half]
    steps = (levels[0],) * LEAD_STEPS + levels
    runner = Runner(setup["folder"] / f"staircase_c{code}_{half}", limit=1)
    output = "staircase.txt"
    runner.run("staircase", staircase_deck(setup, code, steps, output), [output])
    t, data = measure.read_wrdata(runner.folder / output, ["out", "idd"])

    level = setup["vdd"] / 2
    try:
        frequencies = measure.staircase_frequencies(t, data["out"], level, len(steps), STEP, EDGE + SETTLE, PERIODS)
    except ValueError as error:
        raise UnsteadyStep(f"{half} half: no steady oscillation ({error})") from None
    frequencies = frequencies[LEAD_STEPS:]

    # power at zero control, over whole periods so that the ring's current pulses average out
    index = LEAD_STEPS + levels.index(0.0)
    t_step, out_step = window(t, data["out"], index * STEP + EDGE + SETTLE, (index + 1) * STEP)
    rises = measure.crossings(t_step, out_step, level, "rise")[-PERIODS - 1:]
    t_mean, current = window(t, -data["idd"], rises[0], rises[-1])
    charge = np.sum(np.diff(t_mean) * (current[1:] + current[:-1]) / 2)
    power = setup["vdd"] * charge / (t_mean[-1] - t_mean[0])
    return np.array(frequencies), power


def staircase(setup, code):
    """Frequencies of both halves and the power at zero control, from the upper half."""
    with concurrent.futures.ThreadPoolExecutor(len(HALVES)) as pool:
        futures = {half: pool.submit(half_staircase, setup, code, half) for half in HALVES}
        results = {half: future.result() for half, future in futures.items()}
    return {half: frequencies for half, (frequencies, _) in results.items()}, results["upper"][1]


def staircase_codes(trimmed):
    # neighbours on both sides, one more code first, because the fine slope rises with the
    # code and a search one way only would walk towards the steepest slopes
    order = [trimmed, trimmed + 1, trimmed - 1]
    return [code for code in order if code in CODES][:STAIRCASE_ATTEMPTS]


def label(vd):
    sign = "m" if vd < 0 else "p" if vd > 0 else ""
    return f"{sign}{round(abs(vd) * 1000):03d}"


def main():
    setup = corner()
    runner = Runner(setup["folder"], limit=SEARCH_RUNS)
    runs = 0
    try:
        trimmed, found, bracketed = code_search(runner, setup)
        for code in staircase_codes(trimmed):
            runs += len(HALVES)
            try:
                halves, power = staircase(setup, code)
                break
            except UnsteadyStep as error:
                print(f"staircase code {code}: {error}")
        else:
            raise ValueError(f"no code next to {trimmed} oscillates steadily over the fine span")
    finally:
        print(f"simulations = {runner.count + runs}")

    print(f"code = {code}")
    if code != trimmed:
        print(f"note: code {trimmed} is nearest 433 MHz at zero control, but its fine span does not oscillate throughout")
    if not bracketed:
        print("note: 433 MHz is not between two adjacent codes that were run")

    # each half's gain from its own zero step, which the two halves reach from different starts
    lower, upper = halves["lower"], halves["upper"]
    print(f"note: zero control reads {lower[-1] / 1e6:.3f} MHz in the lower half and "
          f"{upper[0] / 1e6:.3f} MHz in the upper half, whose figure is printed")
    frequencies = np.concatenate([lower[:-1], upper])
    for vd, frequency in zip(STAIRCASE, frequencies):
        print(f"f_{label(vd)}_mhz = {frequency / 1e6:.3f}")
    gains = np.concatenate([measure.gain_segments(HALVES["lower"], lower),
                            measure.gain_segments(HALVES["upper"], upper)])
    for gain in gains:
        print(f"kvco_mhz_v = {gain:.2f}")
    steepest, flattest = int(np.argmax(gains)), int(np.argmin(gains))
    print(f"note: least gain {gains[flattest]:.2f} MHz/V from {STAIRCASE[flattest]:+g} to "
          f"{STAIRCASE[flattest + 1]:+g} V, largest {gains[steepest]:.2f} MHz/V from "
          f"{STAIRCASE[steepest]:+g} to {STAIRCASE[steepest + 1]:+g} V")

    low, high = frequencies[0], frequencies[-1]
    if high > low:
        print(f"spare_pct = {measure.spare_pct(low, high, TARGET):.2f}")
    else:
        print("spare_pct = -100")
        print("note: fine gain is not positive")
    print(f"power_uw = {power * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, ValueError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
