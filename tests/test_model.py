import math
import re
from pathlib import Path

import numpy as np
import pytest

from averingtune import model, ngspice
from averingtune.ngspice import SimulationError

# a law near the typical corner's fits
KNOWN = {
    "i_u": 0.87e-6, "n_0": 35.7,
    "i_f0": 2.7e-6, "q_f": 0.92, "v_f": 0.24, "k_f": 0.19,
    "f_4": 0.033, "f_8": 0.066, "f_16": 0.131,
    "g_0": 20.7e-6, "g_1": 3.8e-6, "g_2": 7.7e-6, "g_4": 15.4e-6, "g_8": 31.3e-6, "g_16": 63.2e-6,
    "i_spec": 1.83e-6, "v_th": 0.359, "v_s": 0.0668, "i_d0": 4.7e-6,
    "d_4": 0.075, "d_8": 0.15, "d_16": 0.3,
    "c_0": 34.1e-15, "c_b": 1.0e-15, "c_d": -0.1e-15, "c_w": 3.0e-15,
}
FINE_CODES = (0, 1, 2, 4, 8, 16, 31)
STAIRCASE = (-0.25, -0.125, 0.0, 0.125, 0.25)
VERILOG_A = Path(__file__).resolve().parent.parent / "veriloga" / "vco.va"


def grid():
    codes, vds = np.meshgrid([4, 16, 28], [-0.25, 0.0, 0.25])
    return codes.ravel(), vds.ravel()


def points(law, codes, vds):
    return {(int(code), float(vd)): float(value)
            for code, vd, value in zip(codes, vds, model.frequency(law, codes, vds))}


def fine_runs(law, codes=FINE_CODES, controls=STAIRCASE):
    code, vd = (column.ravel() for column in np.meshgrid(codes, controls))
    coarse = model.coarse_current(law, code)
    return code, coarse, vd, model.fine_current(law, code, coarse, vd)


def chords(gains):
    """Frequencies at +-0.125 V whose chord is GAINS[code] (Hz/V), around 400 MHz."""
    table = {}
    for code, gain in gains.items():
        table[(code, -0.125)] = 400e6 - 0.125 * gain
        table[(code, 0.125)] = 400e6 + 0.125 * gain
    return table


# known answers

def test_dac_fit_recovers_the_unit_and_offset():
    codes = np.arange(32)
    found = model.fit_dac(codes, model.coarse_current(KNOWN, codes))
    assert found["i_u"] == pytest.approx(KNOWN["i_u"], rel=1e-9)
    assert found["n_0"] == pytest.approx(KNOWN["n_0"], rel=1e-9)


def test_fine_fit_recovers_the_law():
    found = model.fit_fine(*fine_runs(KNOWN))
    for name in model.FINE:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-12)


def test_switched_fine_law_gives_the_hand_figures():
    law = dict(KNOWN, i_u=1e-6, n_0=35.0, i_f0=2e-6, q_f=0.95, v_f=0.25, k_f=0.2, f_4=0.0, f_8=0.0, f_16=0.0,
               g_0=20e-6, g_1=4e-6, g_2=8e-6, g_4=16e-6, g_8=32e-6, g_16=64e-6)
    # code 5: I_C = 40 uA, G_d = 40 uS, 1/g = 25 + 6.25 kOhm, g v_d = 4 uA, I_t0 = 40 uA
    coarse = model.coarse_current(law, 5)
    assert coarse == pytest.approx(40e-6, rel=1e-12)
    assert model.degeneration(law, 5)[0] == pytest.approx(40e-6, rel=1e-12)
    assert model.fine_current(law, 5, coarse, 0.125)[0] == pytest.approx(43.992e-6, rel=1e-9)
    assert model.fine_current(law, 5, coarse, -0.125)[0] == pytest.approx(36.008e-6, rel=1e-9)
    assert model.fine_current(law, 5, coarse, 0.0)[0] == pytest.approx(40e-6, rel=1e-12)


def test_each_bit_adds_its_own_weight():
    law = dict(KNOWN, g_0=1e-6, g_1=2e-6, g_2=3e-6, g_4=5e-6, g_8=7e-6, g_16=11e-6)
    found = model.degeneration(law, [0, 1, 2, 4, 8, 16, 31, 17])
    expected = np.array([1, 3, 4, 6, 8, 12, 29, 14]) * 1e-6
    assert found == pytest.approx(expected, rel=1e-12)


def test_the_fine_slope_rises_with_the_code():
    coarse = model.coarse_current(KNOWN, [0, 31])
    low, high = (model.fine_current(KNOWN, [0, 31], coarse, vd) for vd in (-0.125, 0.125))
    slope = (high - low) / 0.25
    assert slope[1] > 3 * slope[0] > 0


def test_diode_fit_recovers_the_law_and_its_inverse():
    current = np.linspace(4e-6, 100e-6, 60)
    found = model.fit_diode(current, model.diode_voltage(KNOWN, current))
    for name in ("i_spec", "v_th", "v_s"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4)
    assert model.diode_current(KNOWN, model.diode_voltage(KNOWN, 20e-6)) == pytest.approx(20e-6, rel=1e-9)


def test_capacitance_fit_recovers_the_weights():
    codes, vds = grid()
    found = model.fit_capacitance(KNOWN, codes, vds, model.frequency(KNOWN, codes, vds))
    for name in model.CAPACITANCES:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-21)


def law_chords(law, codes, scale=1.0):
    chords = []
    for code in codes:
        low, high = model.frequency(law, [code, code], model.GAIN_CONTROLS)
        middle = (low + high) / 2
        chords.append((code, middle - scale * (high - low) / 2, middle + scale * (high - low) / 2))
    return chords


def test_capacitance_fit_with_chords_recovers_the_weights():
    codes, vds = grid()
    found = model.fit_capacitance(KNOWN, codes, vds, model.frequency(KNOWN, codes, vds), law_chords(KNOWN, [4, 16, 28]))
    for name in model.CAPACITANCES:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-6, abs=1e-21)


def test_the_chords_pull_the_fitted_gain_toward_the_transistors():
    codes, vds = grid()
    frequencies = model.frequency(KNOWN, codes, vds)
    steeper = law_chords(KNOWN, [4, 16, 28], scale=1.2)
    found = dict(KNOWN, **model.fit_capacitance(KNOWN, codes, vds, frequencies, steeper))
    for code, low, high in steeper:
        known = model.fine_gain(points(KNOWN, [code, code], model.GAIN_CONTROLS), code)
        fitted = model.fine_gain(points(found, [code, code], model.GAIN_CONTROLS), code)
        target = (high - low) / 0.25
        assert abs(fitted / target - 1) < 0.05 < abs(known / target - 1)


def test_a_garbled_chord_fails():
    codes, vds = grid()
    frequencies = model.frequency(KNOWN, codes, vds)
    for chord in [(16, 4.4e8, 4.3e8), (16, math.nan, 4.4e8), (16, 0.0, 4.4e8), (16, 4.3e8)]:
        with pytest.raises(model.FitError):
            model.fit_capacitance(KNOWN, codes, vds, frequencies, [chord])


def test_plain_law_gives_the_hand_figure():
    law = dict(KNOWN, c_b=0.0, c_d=0.0)
    # code 13 sets b2 and b3: floor 0.92 + 0.033 + 0.066 = 1.019 of I_C, diode 1 + 0.075 + 0.15 = 1.225 wide
    coarse = 0.87e-6 * (35.7 + 13)
    quiescent = 2.7e-6 + 1.019 * coarse
    swing = model.diode_voltage(law, 4.7e-6 + quiescent / 1.225)
    # the conducting fingers add c_w (s - 1) = 3.0 fF * 0.225 = 0.675 fF to c_0
    hand = (coarse + quiescent) / (8 * 34.775e-15 * swing)
    assert model.frequency(law, 13, 0.0)[0] == pytest.approx(hand, rel=1e-12)
    # at code 3 no finger conducts, so c_0 alone is left
    plain = dict(law, c_w=0.0)
    assert model.frequency(law, 3, 0.0)[0] == pytest.approx(model.frequency(plain, 3, 0.0)[0], rel=1e-12)


def test_coded_floor_and_width_follow_b2_to_b4():
    law = dict(KNOWN, q_f=0.9, f_4=0.01, f_8=0.02, f_16=0.04, d_4=0.1, d_8=0.2, d_16=0.4)
    # codes 3, 4, 8, 16, 28: no coded bit, b2, b3, b4, and b2 b3 b4
    codes = [3, 4, 8, 16, 28]
    assert model.floor_share(law, codes) == pytest.approx([0.9, 0.91, 0.92, 0.94, 0.97], rel=1e-12)
    assert model.diode_width(law, codes) == pytest.approx([1.0, 1.1, 1.2, 1.4, 1.7], rel=1e-12)
    # a swapped bit order would give b4's weight to code 4
    assert model.diode_width(law, 4)[0] != pytest.approx(1.4)


def test_a_wider_diode_narrows_the_swing():
    # the same current through a diode twice as wide drops as the law's half current does
    law = dict(KNOWN, d_4=1.0, d_8=0.0, d_16=0.0, q_f=0.0, i_f0=20e-6, f_4=0.0, f_8=0.0, f_16=0.0)
    _, fine, swing, width = model.operating_point(law, [0, 4], [0.0, 0.0])
    assert width == pytest.approx([1.0, 2.0])
    assert swing[0] == pytest.approx(model.diode_voltage(law, 4.7e-6 + fine[0]), rel=1e-12)
    assert swing[1] == pytest.approx(model.diode_voltage(law, 4.7e-6 + fine[1] / 2), rel=1e-12)
    assert swing[1] < swing[0]


def test_width_fit_recovers_a_wider_diode_and_fails_on_garbage():
    current = np.linspace(4e-6, 100e-6, 40)
    assert model.fit_width(KNOWN, current, model.diode_voltage(KNOWN, current / 1.3)) == pytest.approx(1.3, rel=1e-6)
    assert model.fit_width(KNOWN, current, model.diode_voltage(KNOWN, current / 0.65)) == pytest.approx(0.65, rel=1e-6)
    with pytest.raises(model.FitError):
        model.fit_width(KNOWN, current[:1], model.diode_voltage(KNOWN, current[:1]))
    with pytest.raises(model.FitError):
        model.fit_width(KNOWN, current, np.full(current.size, math.nan))


# the comparison

def test_identical_points_compare_to_zero():
    codes, vds = grid()
    table = points(KNOWN, codes, vds)
    assert model.compare(table, dict(table))[0] == 0
    assert model.compare(table, dict(table))[2] == len(codes)


def test_a_factor_of_two_is_caught():
    codes, vds = grid()
    table = points(KNOWN, codes, vds)
    doubled = dict(table)
    doubled[(16, 0.0)] *= 2
    error, where, _ = model.compare(doubled, table)
    assert error == pytest.approx(100)
    assert where == (16, 0.0)


def test_a_swapped_control_sign_is_caught():
    codes, vds = grid()
    swapped = points(KNOWN, codes, -vds)
    swapped = {(code, -vd): value for (code, vd), value in swapped.items()}
    assert model.compare(swapped, points(KNOWN, codes, vds))[0] > 3


@pytest.mark.parametrize("worst", [(4, -0.25), (28, 0.25)])
def test_the_worst_point_is_found_in_either_order(worst):
    codes, vds = grid()
    table = points(KNOWN, codes, vds)
    moved = {point: table[point] * (1 + 0.001 * index) for index, point in enumerate(sorted(table))}
    moved[worst] = table[worst] * 0.95
    forward = model.compare(moved, table)
    backward = model.compare(dict(reversed(list(moved.items()))), dict(reversed(list(table.items()))))
    assert forward[1] == backward[1] == worst
    assert forward[0] == backward[0] == pytest.approx(5)


def test_a_missing_point_fails():
    codes, vds = grid()
    table = points(KNOWN, codes, vds)
    short = dict(table)
    del short[(28, 0.25)]
    with pytest.raises(model.FitError):
        model.compare(short, table)
    with pytest.raises(model.FitError):
        model.compare({}, {})


def test_a_frequency_that_is_not_a_number_fails():
    codes, vds = grid()
    table = points(KNOWN, codes, vds)
    broken = dict(table)
    broken[(16, 0.0)] = math.nan
    with pytest.raises(model.FitError):
        model.compare(broken, table)


# block results

def test_a_garbled_block_result_fails():
    with pytest.raises(model.FitError):
        model.fit_dac([0, 1, 2], [30e-6, math.nan, 32e-6])
    with pytest.raises(model.FitError):
        model.fit_dac([0, 1, 2], [30e-6, 31e-6])
    with pytest.raises(model.FitError):
        model.fit_diode([1e-6, 2e-6], [0.3, 0.35])
    with pytest.raises(model.FitError):
        model.fit_capacitance(KNOWN, [4, 16], [0, 0], [4e8, 4.4e8])


def test_fine_codes_that_leave_a_weight_open_fail():
    # bits 0 to 2 are only ever set together here, so their weights can't be told apart
    with pytest.raises(model.FitError, match="determine"):
        model.fit_fine(*fine_runs(KNOWN, codes=(0, 8, 16, 24, 31)))
    # every bit alone but no code more, so v_f is open
    with pytest.raises(model.FitError, match="determine"):
        model.fit_fine(*fine_runs(KNOWN, codes=(0, 1, 2, 4, 8, 16)))


def test_a_garbled_fine_result_fails():
    code, coarse, vd, current = fine_runs(KNOWN)
    broken = current.copy()
    broken[3] = math.nan
    with pytest.raises(model.FitError):
        model.fit_fine(code, coarse, vd, broken)
    with pytest.raises(model.FitError):
        model.fit_fine(code, coarse, vd, current[:-1])
    with pytest.raises(model.FitError, match="code"):
        model.fit_fine(np.where(code == 31, 31.5, code), coarse, vd, current)
    with pytest.raises(model.FitError, match="code"):
        model.fit_fine(np.where(code == 31, 32, code), coarse, vd, current)
    two = np.isin(vd, (-0.25, 0.25)) | (code != 16)
    with pytest.raises(model.FitError, match="three controls"):
        model.fit_fine(code[two], coarse[two], vd[two], current[two])


def test_a_falling_dac_fails():
    with pytest.raises(model.FitError):
        model.fit_dac(np.arange(32), 60e-6 - 1e-6 * np.arange(32))


def test_the_bench_refuses_an_unparsed_result_line():
    bench = ngspice.load_bench("model")
    log = "coarse 0 3.0e-05\ncoarse 1 3.1e-05 extra\n"
    with pytest.raises(SimulationError):
        bench.printed(log, "coarse", 2)
    assert bench.printed("coarse 0 3.0e-05\n", "coarse", 2).tolist() == [[0.0, 3.0e-05]]


def test_the_bench_fit_recovers_the_law_and_keeps_its_points_apart():
    bench = ngspice.load_bench("model")
    codes = np.arange(32)
    coarse = np.column_stack([codes, model.coarse_current(KNOWN, codes)])
    fine = np.column_stack(fine_runs(KNOWN, bench.FINE_CODES, bench.FINE_CONTROLS))[:, [0, 2, 3]]
    current = np.linspace(4e-6, 100e-6, 60)
    diode = {code: np.column_stack([current, model.diode_voltage(KNOWN, current / model.diode_width(KNOWN, code)[0])])
             for code in bench.DIODE_CODES}
    drop = np.column_stack([bench.DROP_CODES, np.full(3, model.diode_voltage(KNOWN, KNOWN["i_d0"]))])
    staircases = sorted(set(bench.FIT_CODES) | set(bench.HELD_OUT_CODES))
    transistor = points(KNOWN, *(column.ravel() for column in np.meshgrid(staircases, bench.STAIRCASE)))

    found, used = bench.fitted(coarse, fine, diode, drop, transistor)
    for name in KNOWN:
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-18)
    assert {code for code, _ in used} == set(bench.FIT_CODES)
    assert {(code, vd) for code in bench.FIT_CODES for vd in model.GAIN_CONTROLS} <= set(used)
    assert not set(bench.FIT_CODES) & set(bench.HELD_OUT_CODES)


def test_the_control_is_held_to_the_fitted_span():
    assert model.frequency(KNOWN, 16, 0.6)[0] == model.frequency(KNOWN, 16, 0.25)[0]
    assert model.frequency(KNOWN, 16, -0.6)[0] == model.frequency(KNOWN, 16, -0.25)[0]


# the fine gain

def test_fine_gain_is_the_chord_over_a_quarter_volt():
    table = {(10, -0.125): 400e6, (10, 0.0): 420e6, (10, 0.125): 425e6}
    assert model.fine_gain(table, 10) == pytest.approx(100e6, rel=1e-12)


def test_a_doubled_gain_is_caught():
    transistors = chords({0: 40e6, 31: 140e6})
    doubled = chords({0: 40e6, 31: 280e6})
    error, where, count = model.compare_gain(doubled, transistors, [0, 31])
    assert error == pytest.approx(100)
    assert (where, count) == (31, 2)


def test_a_swapped_gain_sign_is_caught():
    transistors = chords({0: 40e6, 31: 140e6})
    swapped = {(code, -vd): value for (code, vd), value in transistors.items()}
    error, where, _ = model.compare_gain(swapped, transistors, [0, 31])
    assert error == pytest.approx(200)


def test_a_model_gain_that_matches_compares_to_zero():
    codes, vds = np.meshgrid([0, 10, 22, 31], STAIRCASE)
    table = points(KNOWN, codes.ravel(), vds.ravel())
    assert model.compare_gain(table, dict(table), [0, 10, 22, 31]) == (0.0, 0, 4)


@pytest.mark.parametrize("codes", [[0, 31], [31, 0]])
@pytest.mark.parametrize("errors", [(0.04, 0.06), (0.06, 0.04)])
def test_the_worst_gain_is_found_in_either_order(codes, errors):
    transistors = chords({0: 40e6, 31: 140e6})
    moved = chords({0: 40e6 * (1 + errors[0]), 31: 140e6 * (1 - errors[1])})
    error, where, _ = model.compare_gain(moved, transistors, codes)
    assert error == pytest.approx(100 * max(errors))
    assert where == (0 if errors[0] > errors[1] else 31)


def test_a_missing_gain_point_fails():
    transistors = chords({0: 40e6, 31: 140e6})
    short = dict(transistors)
    del short[(31, 0.125)]
    with pytest.raises(model.FitError, match="code 31"):
        model.compare_gain(short, transistors, [0, 31])
    with pytest.raises(model.FitError, match="code 31"):
        model.compare_gain(transistors, short, [0, 31])
    with pytest.raises(model.FitError):
        model.compare_gain(transistors, transistors, [0, 31, 22])
    with pytest.raises(model.FitError):
        model.compare_gain(transistors, transistors, [])


def test_a_garbled_gain_point_fails():
    transistors = chords({0: 40e6, 31: 140e6})
    for bad in (math.nan, math.inf, 0.0, -400e6):
        broken = dict(transistors)
        broken[(0, -0.125)] = bad
        with pytest.raises(model.FitError):
            model.compare_gain(broken, transistors, [0, 31])
        with pytest.raises(model.FitError):
            model.compare_gain(transistors, broken, [0, 31])


def test_a_falling_transistor_gain_fails():
    transistors = chords({0: -40e6, 31: 140e6})
    with pytest.raises(model.FitError, match="does not rise"):
        model.compare_gain(transistors, transistors, [0, 31])


# the verilog-a module

def test_the_module_declares_every_fitted_parameter():
    declared = set(re.findall(r"^\s*parameter\s+(?:real|integer)\s+(\w+)", VERILOG_A.read_text(), re.MULTILINE))
    fitted = {"i_u", "n_0", *model.FINE, *model.DIODE, "i_d0", *model.CAPACITANCES}
    assert fitted == set(KNOWN)
    assert fitted <= declared


def test_the_staircase_holds_its_first_level_unmeasured():
    bench = ngspice.load_bench("model")
    assert bench.LEAD_STEPS >= 1
    assert bench.LEVELS[:bench.LEAD_STEPS] == (bench.STAIRCASE[0],) * bench.LEAD_STEPS
    assert bench.LEVELS[bench.LEAD_STEPS:] == bench.STAIRCASE
