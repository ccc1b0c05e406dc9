import math

import numpy as np
import pytest

from averingtune import model, ngspice
from averingtune.ngspice import SimulationError

# a law near the typical corner's fits
KNOWN = {
    "i_u": 0.87e-6, "n_0": 35.7,
    "i_f0": 2.1e-6, "q_f": 0.83, "r_f": 15.5e3, "v_f": 0.1, "k_f": 0.036,
    "i_spec": 1.83e-6, "v_th": 0.359, "v_s": 0.0668, "i_d0": 4.7e-6,
    "c_0": 34.1e-15, "c_b": 1.0e-15, "c_d": -0.1e-15, "c_e": -2.8e-15,
}


def grid():
    codes, vds = np.meshgrid([4, 16, 28], [-0.25, 0.0, 0.25])
    return codes.ravel(), vds.ravel()


def points(law, codes, vds):
    return {(int(code), float(vd)): float(value)
            for code, vd, value in zip(codes, vds, model.frequency(law, codes, vds))}


# known answers

def test_dac_fit_recovers_the_unit_and_offset():
    codes = np.arange(32)
    found = model.fit_dac(codes, model.coarse_current(KNOWN, codes))
    assert found["i_u"] == pytest.approx(KNOWN["i_u"], rel=1e-9)
    assert found["n_0"] == pytest.approx(KNOWN["n_0"], rel=1e-9)


def test_fine_fit_recovers_the_law():
    coarse, vd = np.meshgrid(model.coarse_current(KNOWN, [0, 8, 16, 24, 31]), np.linspace(-0.3, 0.3, 13))
    current = model.fine_current(KNOWN, coarse, vd)
    found = model.fit_fine(coarse.ravel(), vd.ravel(), current.ravel())
    for name in ("i_f0", "q_f", "r_f", "v_f", "k_f"):
        assert found[name] == pytest.approx(KNOWN[name], rel=1e-4, abs=1e-9)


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


def test_plain_law_gives_the_hand_figure():
    law = dict(KNOWN, c_b=0.0, c_d=0.0, c_e=0.0)
    coarse = 0.87e-6 * (35.7 + 13)
    quiescent = 2.1e-6 + 0.83 * coarse
    swing = model.diode_voltage(law, 4.7e-6 + quiescent)
    hand = (coarse + quiescent) / (8 * 34.1e-15 * swing)
    assert model.frequency(law, 13, 0.0)[0] == pytest.approx(hand, rel=1e-12)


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


def test_a_falling_dac_fails():
    with pytest.raises(model.FitError):
        model.fit_dac(np.arange(32), 60e-6 - 1e-6 * np.arange(32))


def test_the_bench_refuses_an_unparsed_result_line():
    bench = ngspice.load_bench("model")
    log = "coarse 0 3.0e-05\ncoarse 1 3.1e-05 extra\n"
    with pytest.raises(SimulationError):
        bench.printed(log, "coarse", 2)
    assert bench.printed("coarse 0 3.0e-05\n", "coarse", 2).tolist() == [[0.0, 3.0e-05]]


def test_the_control_is_held_to_the_fitted_span():
    assert model.frequency(KNOWN, 16, 0.6)[0] == model.frequency(KNOWN, 16, 0.25)[0]
    assert model.frequency(KNOWN, 16, -0.6)[0] == model.frequency(KNOWN, 16, -0.25)[0]
