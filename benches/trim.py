"""Trim bench: coarse code for 433 MHz at zero fine control, then the fine
span, gain segments and supply power at that code."""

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
STAIRCASE = (-0.25, -0.125, 0.0, 0.125, 0.25)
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


def staircase_harness():
    return ngspice.staircase_harness(HARNESS, STAIRCASE, STEP, EDGE, VCM)


def staircase_deck(setup, code, output):
    return (vco_deck(f"trim staircase at code {code}", setup["header"], setup["netlist"])
            + f".param code={code} vd=0 vcm={VCM} dvdd=0\n"
            + staircase_harness()
            + TRANSIENT
            + f".tran 10p {len(STAIRCASE) * STEP:g}\n\n"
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


def staircase(runner, setup, code):
    level = setup["vdd"] / 2
    output = f"staircase_c{code}.txt"
    runner.run(f"staircase_c{code}", staircase_deck(setup, code, output), [output])
    t, data = measure.read_wrdata(runner.folder / output, ["out", "idd"])

    try:
        frequencies = measure.staircase_frequencies(t, data["out"], level, len(STAIRCASE), STEP, EDGE + SETTLE, PERIODS)
    except ValueError as error:
        raise UnsteadyStep(f"no steady oscillation ({error})") from None

    # power at zero control, over whole periods so that the ring's current pulses average out
    index = STAIRCASE.index(0.0)
    t_step, out_step = window(t, data["out"], index * STEP + EDGE + SETTLE, (index + 1) * STEP)
    rises = measure.crossings(t_step, out_step, level, "rise")[-PERIODS - 1:]
    t_mean, current = window(t, -data["idd"], rises[0], rises[-1])
    charge = np.sum(np.diff(t_mean) * (current[1:] + current[:-1]) / 2)
    power = setup["vdd"] * charge / (t_mean[-1] - t_mean[0])
    return np.array(frequencies), power


def staircase_codes(trimmed):
    # neighbours on both sides, one more code first, because the fine slope rises with the
    # code and a search one way only would walk towards the steepest slopes
    order = [trimmed, trimmed + 1, trimmed - 1]
    return [code for code in order if code in CODES][:STAIRCASE_ATTEMPTS]


def main():
    setup = corner()
    runner = Runner(setup["folder"], limit=SEARCH_RUNS + STAIRCASE_ATTEMPTS)
    try:
        trimmed, found, bracketed = code_search(runner, setup)
        for code in staircase_codes(trimmed):
            try:
                frequencies, power = staircase(runner, setup, code)
                break
            except UnsteadyStep as error:
                print(f"staircase code {code}: {error}")
        else:
            raise ValueError(f"no code next to {trimmed} oscillates steadily over the fine span")
    finally:
        print(f"simulations = {runner.count}")

    print(f"code = {code}")
    if code != trimmed:
        print(f"note: code {trimmed} is nearest 433 MHz at zero control, but its fine span does not oscillate throughout")
    if not bracketed:
        print("note: 433 MHz is not between two adjacent codes that were run")
    for vd, frequency in zip(STAIRCASE, frequencies):
        sign = "m" if vd < 0 else "p" if vd > 0 else ""
        label = f"{sign}{round(abs(vd) * 1000):03d}"
        print(f"f_{label}_mhz = {frequency / 1e6:.3f}")
    for gain in measure.gain_segments(STAIRCASE, frequencies):
        print(f"kvco_mhz_v = {gain:.2f}")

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
