from dataclasses import replace
import re
from types import SimpleNamespace

import numpy as np
import pytest

from averingtune import gmid, sizing
from test_gmid import write_square_law

# Hand numbers below use the square law with k' per unit W/L and the tables' own
# length of 1 um, so a width in um is also the W/L.


def table(tmp_path, name, vt, k_prime):
    return gmid.load_table(write_square_law(tmp_path / f"{name}.csv", vt, k_prime))


def test_coarse_current():
    # 4 * 10 uA * (32 + code) / 48
    assert sizing.coarse_current(0) == pytest.approx(26.667e-6, rel=1e-4)
    assert sizing.coarse_current(16) == pytest.approx(40e-6, rel=1e-9)
    assert sizing.coarse_current(31) == pytest.approx(52.5e-6, rel=1e-9)
    with pytest.raises(ValueError):
        sizing.coarse_current(32)


def test_frequency():
    # 65 uA / (2 * 4 * 30 fF * 0.6 V) = 451.39 MHz
    assert sizing.frequency(65e-6, 30e-15, 0.6) == pytest.approx(451.39e6, rel=1e-4)


def drawn_block(**changes):
    block = sizing.FineBlock(mirror=3.5, tail=3 / 16, floor=4 / 32, r_fixed=205e3,
                             branches=sizing.binary_branches(930e3), switches=(1.0, 1.0, 1.0, 2.0, 4.0),
                             floor_unit=0.15 / 32)
    return replace(block, **changes)


def test_fine_current_of_the_split_block():
    # code 0, I_C 26.667 uA, R + 2/gm 220 kOhm: 3.5 * (10/32 * 26.667 uA -+ 0.25 V / 220 kOhm)
    # = 3.5 * (8.3333 -+ 1.1364) uA = 25.189 and 33.144 uA
    block = drawn_block()
    coarse = sizing.coarse_current(0)
    assert sizing.fine_current(block, coarse, -0.25, 220e3) == pytest.approx(25.189e-6, rel=1e-4)
    assert sizing.fine_current(block, coarse, 0.25, 220e3) == pytest.approx(33.144e-6, rel=1e-4)
    # at -2 V the pair would steer 9.09 uA but has only its 5 uA tail, so the floor legs are left:
    # 3.5 * 4/32 * 26.667 uA = 11.667 uA, 0.4375 I_C
    assert sizing.fine_current(block, coarse, -2.0, 220e3) == pytest.approx(11.667e-6, rel=1e-4)
    assert sizing.fine_current(block, coarse, 2.0, 220e3) == pytest.approx(block.largest * coarse, rel=1e-9)


def test_first_block_is_the_same_law_without_floor():
    # 7 * (0.1375 * 26.667 uA -+ 0.25 V / 116.67 kOhm) = 7 * (3.6667 -+ 2.1428) uA = 10.667 and 40.667 uA
    block = sizing.FineBlock(mirror=7.0, tail=0.1375, r_fixed=97.41e3)
    coarse = sizing.coarse_current(0)
    assert sizing.fine_current(block, coarse, -0.25, 116.67e3) == pytest.approx(10.667e-6, rel=1e-3)
    assert sizing.fine_current(block, coarse, 0.25, 116.67e3) == pytest.approx(40.667e-6, rel=1e-3)
    assert sizing.trim_design().fine.floor == 0.0


def test_shares_of_the_drawn_block():
    # least 3.5 * 4/32 = 0.4375, quiescent 3.5 * (3/16 + 4/32) = 1.09375, largest 3.5 * (3/8 + 4/32) = 1.75
    block = drawn_block()
    assert block.least == pytest.approx(0.4375)
    assert block.quiescent == pytest.approx(1.09375)
    assert block.largest == pytest.approx(1.75)
    # 37.5 uA * 2.09375 = 78.516 uA a stage at code 13 without the coded legs
    assert sizing.stage_current(13, replace(block, floor_unit=0.0)) == pytest.approx(78.516e-6, rel=1e-4)
    # code 13 sets b2 and b3, 3 units of 0.15/32: 37.5 uA * (1 + 3.5 * (10/32 + 0.45/32)) = 80.361 uA
    assert sizing.stage_current(13, block) == pytest.approx(80.361e-6, rel=1e-4)


def test_code_conductance_by_hand():
    # G_0 = 1 / 205k = 4.878 uS, G_u = 1 / 930k = 1.0753 uS
    # G(13) = 4.878 + 13 * 1.0753 = 18.857 uS, G(31) = 4.878 + 31 * 1.0753 = 38.211 uS
    block = drawn_block()
    assert sizing.code_conductance(block, 0) == pytest.approx(4.878e-6, rel=1e-4)
    assert sizing.code_conductance(block, 13) == pytest.approx(18.857e-6, rel=1e-4)
    assert sizing.code_conductance(block, 31) == pytest.approx(38.211e-6, rel=1e-4)
    # at res_wcs every resistor is 1.1 times longer: 38.211 / 1.1 = 34.738 uS
    assert sizing.code_conductance(block, 31, 1.1) == pytest.approx(34.738e-6, rel=1e-4)
    # a 1 kOhm switch on bit 4: 1 / 59.125k + 4.878 uS = 16.913 + 4.878 = 21.791 uS at code 16
    r_on = [0.0, 0.0, 0.0, 0.0, 1e3]
    assert sizing.code_conductance(block, 16, r_on=r_on) == pytest.approx(21.791e-6, rel=1e-4)
    with pytest.raises(ValueError):
        sizing.code_conductance(block, 32)


def test_doubled_bit_weight_fails():
    # bit 2 drawn at 116.25k instead of 232.5k weighs 8 G_u: G(5) = 4.878 + (1 + 8) * 1.0753 = 14.555 uS
    # against 4.878 + 5 * 1.0753 = 10.254 uS
    branches = list(sizing.binary_branches(930e3))
    branches[2] /= 2
    doubled = drawn_block(branches=tuple(branches))
    assert sizing.code_conductance(drawn_block(), 5) == pytest.approx(10.254e-6, rel=1e-4)
    assert sizing.code_conductance(doubled, 5) == pytest.approx(14.555e-6, rel=1e-4)
    errors = sizing.weight_errors(sizing.branch_conductances(doubled))
    assert errors[2] == pytest.approx(1.0)
    row = sizing.weight_row(errors)
    assert row[2] is False and row[1] == "+100.0% at bit 2"
    assert sizing.weight_row(sizing.weight_errors(sizing.branch_conductances(drawn_block())))[2] is True


def test_weight_tolerance_at_its_edge():
    # bit 4 at 1.028 and 1.032 times 58.125k: 1 / 1.028 - 1 = -2.72 % passes, 1 / 1.032 - 1 = -3.10 % fails
    for factor, ok in ((1.028, True), (1.032, False)):
        branches = list(sizing.binary_branches(930e3))
        branches[4] *= factor
        errors = sizing.weight_errors(sizing.branch_conductances(drawn_block(branches=tuple(branches))))
        assert errors[4] == pytest.approx(1 / factor - 1, rel=1e-9)
        assert sizing.weight_row(errors)[2] is ok


def test_slope_law_by_hand():
    # G(13) = 18.857 uS, so 1/G = 53.031 kOhm; with 2/gm = 10 kOhm: 3.5 / 63.031 kOhm = 55.53 uA/V
    slope = sizing.fine_slope(3.5, sizing.code_conductance(drawn_block(), 13), 200e-6)
    assert slope == pytest.approx(55.53e-6, rel=1e-3)
    # the tail of 3/16 of 37.5 uA = 7.031 uA against 0.25 V / 63.031 kOhm = 3.966 uA: ratio 1.773
    assert sizing.quiescent_ratio(7.031e-6, 63.031e3) == pytest.approx(1.773, rel=1e-3)


def slopes_of(block, gm=200e-6):
    return [sizing.fine_slope(block.mirror, sizing.code_conductance(block, code), gm) for code in sizing.CODES]


def test_slope_falling_with_the_code_fails():
    # binary weights rise with the code, and the slope with them: 15 to 16 adds G_u = 1.0753 uS to
    # 4.878 + 15 * 1.0753 = 21.007 uS, 3.5 / (47.603k + 10k) = 60.76 and 3.5 / (45.279k + 10k) = 63.31 uA/V
    rising = sizing.slope_rows({"tt": SimpleNamespace(slopes=slopes_of(drawn_block()))})
    assert rising[0][2] is True
    assert sizing.slope_steps(slopes_of(drawn_block()))[15] == pytest.approx(2.55e-6, rel=2e-3)
    # bit 0 carrying the heaviest branch swaps the sign of the 15 to 16 step:
    # G(15) = 4.878 + (16 + 8 + 4 + 2) * 1.0753 = 37.136 uS, 3.5 / (26.928k + 10k) = 94.78 uA/V
    # G(16) = 4.878 + 1.0753 = 5.953 uS, 3.5 / (167.98k + 10k) = 19.67 uA/V, a step of -75.11 uA/V
    swapped = drawn_block(branches=tuple(reversed(sizing.binary_branches(930e3))))
    steps = sizing.slope_steps(slopes_of(swapped))
    assert steps[15] == pytest.approx(-75.11e-6, rel=1e-3)
    falling = sizing.slope_rows({"ss_cold": SimpleNamespace(slopes=slopes_of(swapped))})
    assert falling[0][2] is False
    assert falling[0][1] == "least step -75.11 at 15 to 16"
    # read backwards, the slope falls most where it rose most, from code 0 to 1:
    # 3.5 / (205k + 10k) = 16.28 uA/V to 3.5 / (167.97k + 10k) = 19.67 uA/V, now -3.39 at 30 to 31
    backwards = sizing.slope_rows({"ff_hot": SimpleNamespace(slopes=slopes_of(drawn_block())[::-1])})
    assert backwards[0][2] is False
    assert backwards[0][1] == "least step -3.39 at 30 to 31"


def test_floor_and_tails_from_the_budget():
    # floor: 0.44 / 3.5 = 0.1257 of I_C, 1.006 bias units of I_C / 8, nearest eighth 1 (4/32 of I_C)
    assert sizing.FLOOR_TARGET == 0.44
    assert sizing.floor_units(3.5) == pytest.approx(1.0)
    # the earlier third: 1/3 / 3.5 * 8 = 0.762, nearest eighth 0.75 (3/32 of I_C)
    assert sizing.floor_units(3.5, 1 / 3) == pytest.approx(0.75)
    # tails at code 13: 75 / 37.5 - 1 = 1 of I_C, / 3.5 = 0.2857, less the floor's 0.125 and the creep
    # tail's 0.015625 leaves 0.1451, 1.161 bias units, an eighth below 1.125
    assert sizing.tail_units(3.5, 1.0, code=13) == pytest.approx(1.125)
    # the 3/32 floor leaves 0.1763, 1.411 bias units, so 1.375 (11/64 of I_C)
    assert sizing.tail_units(3.5, 0.75, code=13) == pytest.approx(1.375)
    # with X = 4: floor round(7.04) eighths = 0.875, tails (0.25 - 0.109375 - 0.015625) * 8 = 1 unit
    assert sizing.floor_units(4.0) == pytest.approx(0.875)
    assert sizing.tail_units(4.0, 0.875, code=13) == pytest.approx(1.0)
    # at a budget under the floor no tail is left
    with pytest.raises(sizing.SizingError):
        sizing.tail_units(3.5, 0.75, stage_max=40e-6)


def test_tails_at_the_nominal_code():
    # code 10: 75 / 35.0 - 1 = 1.14286 of I_C, / 3.5 = 0.32653. Its b3 switches in 2 coded legs of 0.0375 units:
    # 0.32653 - (1 + 0.075 + 0.125) / 8 = 0.17653, 1.412 units, so 1.375
    assert sizing.NOMINAL_CODE == 10
    assert sizing.tail_units(3.5, 1.0, coded=0.0375) == pytest.approx(1.375)
    # twice the coded unit leaves 0.32653 - 1.275 / 8 = 0.16716, 1.337 units, so 1.25
    assert sizing.tail_units(3.5, 1.0, coded=0.075) == pytest.approx(1.25)
    # the drawn 11/64 tails at code 10: 35.0 uA * (1 + 3.5 * (11/64 + 4/32 + 0.3/32 + 1/64)) = 74.430 uA,
    # and at code 11, one unit more: 35.833 uA * 2.12656 = 76.201 uA, over the 75 uA budget
    block = drawn_block(tail=11 / 64, creep=1 / 64)
    assert sizing.stage_current(10, block) == pytest.approx(74.430e-6, rel=1e-4)
    assert sizing.stage_current(11, block) == pytest.approx(76.201e-6, rel=1e-4)


def test_rhigh_by_hand():
    # w 0.5 um less 0.04 um, leff = 36 x 20 + (2 / 1.85 x 0.46 + 0.18) x 35 = 743.71 um,
    # 1360 x 743.71 / 0.46 + 2 x 80e-6 / 0.5e-6 = 2.19910 MOhm
    assert sizing.rhigh_resistance(0.5, 20.0, 35) == pytest.approx(2.19910e6, rel=1e-5)
    # legs of 40 um: 36 x 40 + 23.71 = 1463.71 um, 4.32780 MOhm
    assert sizing.rhigh_resistance(0.5, 40.0, 35) == pytest.approx(4.32780e6, rel=1e-5)


def test_creep_pair_keeps_the_fine_current_rising():
    # X = 3.5, tail 11/64, floor 4/32, creep 1/64 of I_C = 40 uA, creep 2.2 MOhm, main pair 50 kOhm:
    # at -0.7 V the main pair is steered (tail 6.875 uA < 14 uA) and the creep pair carries
    # -0.7 / 2.2M = -0.318 uA of its 0.625 uA, so 3.5 (40u (11/64 + 8/64 + 1/64) - 6.875u - 0.318u)
    block = sizing.FineBlock(mirror=3.5, tail=11 / 64, floor=4 / 32, creep=1 / 64, r_creep=2.2e6)
    low = sizing.fine_current(block, 40e-6, -0.7, 50e3)
    assert low == pytest.approx(3.5 * (40e-6 * 20 / 64 - 6.875e-6 - 0.7 / 2.2e6))
    # the current still rises from -0.7 to -0.5 V, by 3.5 x 0.2 / 2.2M = 0.318 uA
    assert sizing.fine_current(block, 40e-6, -0.5, 50e3) - low == pytest.approx(3.5 * 0.2 / 2.2e6)


def test_switch_widths_by_hand():
    # bit 4 branch at res_wcs: 58.125k * 1.1 = 63.94 kOhm. A 1 um switch of 3 kOhm needs
    # 3k / (0.015 * 63.94k) = 3.13 um, so 4 um, halving to the 1 um minimum: 1, 1, 1, 2, 4
    branches = [r * 1.1 for r in sizing.binary_branches(930e3)]
    assert sizing.switch_widths(3e3, branches) == (1.0, 1.0, 1.0, 2.0, 4.0)
    # 1.5 kOhm needs 1.56 um, so 2 um; 6.5 kOhm needs 6.78 um, so 8 um
    assert sizing.switch_widths(1.5e3, branches) == (1.0, 1.0, 1.0, 1.0, 2.0)
    assert sizing.switch_widths(6.5e3, branches) == (1.0, 1.0, 2.0, 4.0, 8.0)


def test_rule_conductances_by_hand():
    # code 0: 3.5 / 16.667 uA/V - 10k = 200 kOhm, G_0 = 5 uS
    # code 20 at res_wcs: 3.5 / 70 uA/V - 10k = 40 kOhm, 1.1 / 40k = 27.5 uS typical,
    # G_u = (27.5 - 5) / 20 = 1.125 uS
    g_0, g_u = sizing.rule_conductances([(0, 3.5 / 210e3, 10e3, 1.0), (20, 3.5 / 50e3, 10e3, 1.1)], 3.5)
    assert g_0 == pytest.approx(5e-6, rel=1e-9)
    assert g_u == pytest.approx(1.125e-6, rel=1e-9)
    # a slope that 2/gm alone exceeds has no degeneration
    with pytest.raises(sizing.SizingError):
        sizing.rule_conductances([(0, 3.5 / 5e3, 10e3, 1.0), (20, 3.5 / 50e3, 10e3, 1.0)], 3.5)


def test_gain_segments():
    v_d = sizing.V_D_POINTS
    frequencies = 433e6 + 126e6 * v_d + 40e6 * v_d**2
    # slope of a parabola over a segment is its value at the midpoint: 126 + 80 * v_mid
    expected = [126e6 + 80e6 * mid for mid in (-0.1875, -0.0625, 0.0625, 0.1875)]
    assert sizing.gain_segments(frequencies) == pytest.approx(expected, rel=1e-9)


def test_swing_of_diode_half(tmp_path):
    # vt 0.3, k' 100u, W/L 10: 36.25 uA at 0.3 + sqrt(2 * 36.25u / 1m) = 0.56926 V
    pmos = table(tmp_path, "p", 0.3, 100e-6)
    assert sizing.swing(pmos, 1.0, 10.0, 36.25e-6, 1.2) == pytest.approx(0.56926, abs=1e-3)


@pytest.fixture
def share(monkeypatch):
    monkeypatch.setattr(sizing, "DIODE_SHARE_MAX", 0.6)


def test_load_bounds_equal_halves(tmp_path, share):
    # ff: vt 0.28, diode per W/L at 450 mV = 50u * 0.17^2 = 1.445 uA, W/L <= 0.6 * 26.667 / 1.445 = 11.073
    # ss: vt 0.35, diode 50u * 0.1^2 = 0.5 uA, biased at vsg 0.66 = 50u * 0.31^2 = 4.805 uA,
    #     equal halves need W/L >= 52.5 / 5.305 = 9.896, centre sqrt(9.896 * 11.073) = 10.468
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.35, 100e-6)
    bounds = sizing.load_bounds(ff, ss, 1.0, i_floor=0.0)
    assert bounds["ratio_max"] == pytest.approx(11.073, rel=2e-3)
    assert bounds["ratio_min_equal"] == pytest.approx(9.896, rel=2e-3)
    assert bounds["diode"] == bounds["biased"] == pytest.approx(10.468, rel=2e-3)


def test_load_bounds_widened_biased_half(tmp_path, share):
    # ss: vt 0.40, diode 50u * 0.05^2 = 0.125 uA, biased 50u * 0.26^2 = 3.38 uA, equal needs 14.98 > 11.073,
    #     so diode 11.073 and biased (52.5 - 0.125 * 11.073) / 3.38 = 15.12
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.40, 100e-6)
    bounds = sizing.load_bounds(ff, ss, 1.0, i_floor=0.0)
    assert bounds["ratio_min_equal"] == pytest.approx(14.979, rel=2e-3)
    assert bounds["diode"] == pytest.approx(11.073, rel=2e-3)
    assert bounds["biased"] == pytest.approx(15.123, rel=2e-3)
    assert "widened" in bounds["reason"]


def test_load_bounds_at_design_share(tmp_path):
    # the bound moved from 0.9 to 0.45 with the W/L 10 diode.
    # ff as above, W/L <= 0.45 * 26.667 / 1.445 = 8.305; ss equal halves need 9.896 > 8.305,
    # so diode 8.305 and biased (52.5 - 0.5 * 8.305) / 4.805 = 10.062
    assert sizing.DIODE_SHARE_MAX == 0.45
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.35, 100e-6)
    bounds = sizing.load_bounds(ff, ss, 1.0, i_floor=0.0)
    assert bounds["ratio_max"] == pytest.approx(8.305, rel=2e-3)
    assert bounds["diode"] == pytest.approx(8.305, rel=2e-3)
    assert bounds["biased"] == pytest.approx(10.062, rel=2e-3)
    assert sizing.check_load(ff, ss, (1.0, 8.305, 10.062), i_floor=0.0)[0] == pytest.approx(0.45, rel=2e-3)


def test_share_bound_at_its_edge(tmp_path):
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.35, 100e-6)
    # W/L 8.2 gives 8.2 * 1.445 / 26.667 = 0.4443, W/L 8.4 gives 0.4552
    inside = sizing.check_load(ff, ss, (1.0, 8.2, 10.062), i_floor=0.0)
    outside = sizing.check_load(ff, ss, (1.0, 8.4, 10.062), i_floor=0.0)
    assert inside[0] == pytest.approx(0.4443, rel=2e-3)
    assert outside[0] == pytest.approx(0.4552, rel=2e-3)
    assert sizing.load_rows(*inside)[0][2] is True
    assert sizing.load_rows(*outside)[0][2] is False
    # vbp bound at 0.42 V on either side
    assert sizing.load_rows(0.3, 0.421)[1][2] is True
    assert sizing.load_rows(0.3, 0.419)[1][2] is False


def test_check_load_at_both_bound_points(tmp_path):
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.35, 100e-6)
    # W/L 10 halves: ff share 10 * 1.445 / 26.667 = 0.542; ss biased carries 52.5 - 5 = 47.5 uA,
    # vsg = 0.35 + sqrt(2 * 4.75 / 100) = 0.6582, vbp = 1.08 - 0.6582 = 0.4218
    share, vbp = sizing.check_load(ff, ss, (1.0, 10.0, 10.0), i_floor=0.0)
    assert share == pytest.approx(0.5419, rel=2e-3)
    assert vbp == pytest.approx(0.4218, abs=1e-3)
    # at the window's edges: share 0.6 at W/L 11.073, vbp 0.42 at W/L 9.896
    assert sizing.check_load(ff, ss, (1.0, 11.073, 11.073), i_floor=0.0)[0] == pytest.approx(0.6, rel=2e-3)
    assert sizing.check_load(ff, ss, (1.0, 9.896, 9.896), i_floor=0.0)[1] == pytest.approx(0.42, abs=1e-3)


def test_stage_gain_at_balance(tmp_path):
    # load: vt 0.3, k' 100u, both halves W/L 10 (beta 1 mA/V2), biased vsg 0.6 (vov 0.3)
    #   32.5 uA with the diode off: 1m (0.3 V - V^2 / 2) = 32.5u gives V = 0.14189,
    #   g = 1m (0.3 - 0.14189) = 158.1 uS
    # pair: vt 0.3, k' 200u, W/L 20 (beta 4 mA/V2): gm = sqrt(2 * 4m * 32.5u) = 509.9 uS
    # gain = 509.9 / 158.1 = 3.225
    pmos = table(tmp_path, "p", 0.3, 100e-6)
    nmos = table(tmp_path, "n", 0.3, 200e-6)
    point = sizing.stage_balance(pmos, nmos, (1.0, 10.0, 10.0), 1.0, 20.0, 0.6, 32.5e-6, 1.2)
    assert point.drop == pytest.approx(0.14189, abs=1e-3)
    assert point.load_conductance == pytest.approx(158.1e-6, rel=1e-2)
    assert point.pair_gm == pytest.approx(509.9e-6, rel=1e-2)
    assert point.gain == pytest.approx(3.225, rel=2e-2)


def test_snap_width():
    assert sizing.snap_width(4.793) == (4.8, 3)
    assert sizing.snap_width(0.2) == (0.3, 1)


def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(gmid.TableError, match="missing"):
        sizing.load_tables(tmp_path)
    assert sizing.main(["--build", str(tmp_path)]) == 1
    assert "gm/ID table missing" in capsys.readouterr().err


def test_one_missing_corner_fails(tmp_path, capsys):
    for corner in ("tt", "ss_cold"):
        for device in gmid.DEVICES:
            path = gmid.table_path(corner, device, tmp_path)
            path.parent.mkdir(parents=True, exist_ok=True)
            write_square_law(path, 0.3, 100e-6)
    assert sizing.main(["--build", str(tmp_path), "--check"]) == 1
    err = capsys.readouterr().err
    assert "gm/ID table missing" in err and "ff_hot" in err
    assert not (tmp_path / "sizing.txt").exists()


def test_garbled_table_fails(tmp_path, capsys):
    for corner in gmid.CORNERS:
        for device in gmid.DEVICES:
            path = gmid.table_path(corner, device, tmp_path)
            path.parent.mkdir(parents=True, exist_ok=True)
            write_square_law(path, 0.3, 100e-6)
    broken = gmid.table_path("ff_hot", "sg13_lv_pmos", tmp_path)
    with open(broken, "a") as handle:
        handle.write("2,1.0,0.5,0.6,1e-6,oops,1,1,1,1\n")
    assert sizing.main(["--build", str(tmp_path)]) == 1
    assert "non-numeric" in capsys.readouterr().err


def test_load_bounds_with_fine_floor(tmp_path, share):
    # ss as in the equal-halves case, least current 52.5 + 20 uA: 72.5 / 5.305 = 13.667 > 11.073,
    # so diode 11.073 and biased (72.5 - 0.5 * 11.073) / 4.805 = 13.936
    ff, ss = table(tmp_path, "ff", 0.28, 100e-6), table(tmp_path, "ss", 0.35, 100e-6)
    bounds = sizing.load_bounds(ff, ss, 1.0, i_floor=20e-6)
    assert bounds["ratio_min_equal"] == pytest.approx(13.667, rel=2e-3)
    assert bounds["biased"] == pytest.approx(13.936, rel=2e-3)


def test_effective_capacitance_and_derating():
    # constants refitted on the tt trim. 0.543 * 55.3 fF = 30.028 fF; 75 uA / (8 * 30.028 fF * 0.65 V) = 480.3 MHz
    c = sizing.effective_capacitance(55.3e-15)
    assert c == pytest.approx(30.028e-15, rel=1e-4)
    assert sizing.frequency(75e-6, c, 0.65) == pytest.approx(480.3e6, rel=1e-3)
    # 430 MHz + 0.626 * (480 - 430) MHz = 461.3 MHz, and 398.7 MHz below
    assert sizing.derated(430e6, 480e6) == pytest.approx(461.3e6, rel=1e-9)
    assert sizing.derated(430e6, 380e6) == pytest.approx(398.7e6, rel=1e-9)


def test_fits_by_hand():
    # table 1 and 2 against a run at 2 and 4: scale (1 + 4) / (2 + 8) = 0.5
    assert sizing.scale_fit([1.0, 2.0], [2.0, 4.0]) == pytest.approx(0.5)
    assert sizing.scale_fit([2.0, 4.0], [1.0, 2.0]) == pytest.approx(2.0)
    # steps of +-1 against +-0.5 give 0.5, a reversed run gives -0.5
    assert sizing.derating_fit([1.0, -1.0], [0.5, -0.5]) == pytest.approx(0.5)
    assert sizing.derating_fit([1.0, -1.0], [-0.5, 0.5]) == pytest.approx(-0.5)


def test_calibration_from_trim():
    # table model at the trim's sizes, tt v_d 0: 230.57, 235.04, 239.46 and 256.77 MHz at codes 7, 8, 9 and 13
    # against the search's 426.5, 433.83, 441.13 and 469.63 MHz: 231678.3 / 426525.4 = 0.5432
    search = sizing.TRIM["tt"]["search"]
    assert search == {7: 426.50, 8: 433.83, 9: 441.13, 13: 469.63}
    scale = sizing.scale_fit([230.57, 235.04, 239.46, 256.77], [search[code] for code in sorted(search)])
    assert scale == pytest.approx(0.5432, abs=2e-4)
    assert sizing.C_EFF_SCALE == pytest.approx(scale, abs=1e-3)
    # staircase steps from v_d 0 at code 8, model (scaled 0.543) against the run, in MHz:
    # 5006.4 / 8006.3 = 0.6253
    assert sizing.TRIM["tt"]["code"] == 8
    staircase = sizing.TRIM["tt"]["staircase"]
    steps = [round(f - staircase[2], 2) for index, f in enumerate(staircase) if index != 2]
    assert steps == [-32.5, -17.5, 18.6, 38.0]
    derating = sizing.derating_fit([-57.27, -28.68, 28.23, 55.74], steps)
    assert derating == pytest.approx(0.6253, abs=5e-4)
    assert sizing.DF_DI_DERATING == pytest.approx(derating, abs=1e-3)


def test_trim_data_are_the_named_runs():
    # the code each corner trimmed to and the power of the whole VCO there
    assert {corner: run["code"] for corner, run in sizing.TRIM.items()} == {"tt": 8, "ss_cold": 20, "ff_hot": 0}
    assert sizing.TRIM["tt"]["power"] == 437.5
    for run in sizing.TRIM.values():
        assert len(run["staircase"]) == len(sizing.V_D_POINTS)
        assert run["search"][run["code"]] == pytest.approx(run["staircase"][2], abs=1.5)
    # the extracted core with the switched degeneration trims at 13, 25 and 2, and its tt staircase
    # steps 11.28, 12.19, 12.70 and 12.98 MHz a 0.125 V: 90.2 to 103.8 MHz/V
    assert {corner: run["code"] for corner, run in sizing.CORE_TRIM.items()} == {"tt": 13, "ss_cold": 25, "ff_hot": 2}
    segments = sizing.gain_segments(sizing.CORE_TRIM["tt"]["staircase"])
    assert segments.min() == pytest.approx(90.24, abs=0.01)
    assert segments.max() == pytest.approx(103.84, abs=0.01)


def test_mim_term():
    # 1.5 fF/um2 * 2.7^2 + 40 aF/um * 4 * 2.7 = 10.935 + 0.432 = 11.367 fF at cap_typ
    assert sizing.mim_capacitance(2.7) == pytest.approx(11.367e-15, rel=1e-6)
    # area term times 1.1 and 0.9 at the wcs and bcs corners, edge term unscaled
    assert sizing.mim_capacitance(2.7, "cap_wcs") == pytest.approx(12.4605e-15, rel=1e-6)
    assert sizing.mim_capacitance(2.7, "cap_bcs") == pytest.approx(10.2735e-15, rel=1e-6)
    assert sizing.mim_side(11.367e-15) == pytest.approx(2.7, rel=1e-6)
    assert sizing.mim_side(12.4605e-15, "cap_wcs") == pytest.approx(2.7, rel=1e-6)
    # the top level's 3 fF on the last stage spread over four nodes, 0.75 fF and 0.825 fF at cap_wcs
    assert sizing.C_WIRE == pytest.approx(0.75e-15, rel=1e-9)
    assert sizing.wire_capacitance("cap_wcs") == pytest.approx(0.825e-15, rel=1e-9)
    # the 1.6 um MIM that the 4 um pair ran with: 1.5 fF * 2.56 + 40 aF * 6.4 = 4.096 fF, and the 2.2 um before
    # the coded load 7.612 fF
    assert sizing.PAIR_PROBES[0][:2] == (4.0, 1.6)
    assert sizing.mim_capacitance(1.6) == pytest.approx(4.096e-15, rel=1e-6)
    assert sizing.mim_capacitance(2.2) == pytest.approx(7.612e-15, rel=1e-6)
    # the 3 um MIM of the schematic trim runs: 1.5 fF * 9 + 40 aF * 12 = 13.98 fF
    assert sizing.mim_capacitance(sizing.TRIM_MIM_SIDE_UM) == pytest.approx(13.98e-15, rel=1e-6)
    with pytest.raises(sizing.SizingError):
        sizing.mim_side(-1e-15)


def square_tables(tmp_path):
    tables = {}
    for corner in gmid.CORNERS:
        tables[corner] = {"sg13_lv_nmos": table(tmp_path, f"{corner}_n", 0.3, 200e-6),
                          "sg13_lv_pmos": table(tmp_path, f"{corner}_p", 0.3, 100e-6)}
    return tables


def test_mim_in_node_capacitance(tmp_path, monkeypatch):
    # square-law tables have one length, so the pair is read at 1 um
    monkeypatch.setattr(sizing, "PAIR_LENGTH_UM", 1.0)
    tables = square_tables(tmp_path)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, pair_width=20.0, mim_side=2.7, fine=drawn_block(),
                           fine_width=20.0)
    steps = {}
    for corner in ("tt", "ss_cold", "ff_hot"):
        model = sizing.Model(design, tables, corner)
        with_mim = model.node_capacitance(30e-6, 13)
        steps[corner] = with_mim - model.node_capacitance(30e-6, 13, mim=False)
    assert steps["tt"] == pytest.approx(11.367e-15, rel=1e-6)
    assert steps["ss_cold"] == pytest.approx(12.4605e-15, rel=1e-6)
    assert steps["ff_hot"] == pytest.approx(10.2735e-15, rel=1e-6)


def test_stage_gain_check_under_and_over():
    under = sizing.gain_rows({"tt": result({(0, 0.25): 1.69, (16, 0.0): 2.5})})
    assert under[0][2] is False
    assert under[0][1] == "1.69 at code 0 v_d +0.25 V"
    over = sizing.gain_rows({"tt": result({(0, 0.25): 1.71, (16, 0.0): 2.5})})
    assert over[0][2] is True
    # the worst is found in either order
    first = sizing.gain_rows({"ff_hot": result({(0, 0.25): 1.2, (31, -0.25): 3.0})})
    last = sizing.gain_rows({"ff_hot": result({(31, -0.25): 3.0, (0, 0.25): 1.2})})
    assert first[0][1] == last[0][1] == "1.20 at code 0 v_d +0.25 V"
    # one row a corner
    both = sizing.gain_rows({"tt": result({(0, 0.0): 2.0}), "ss_cold": result({(0, 0.0): 1.5})})
    assert [ok for *_, ok in both] == [True, False]


def test_crossing_code():
    # tt search at v_d 0: 7 + (433 - 426.5) / (433.83 - 426.5) = 7.887
    tt = {7: 426.5e6, 8: 433.83e6, 9: 441.13e6, 13: 469.63e6}
    assert sizing.crossing_code(tt) == pytest.approx(7.887, abs=0.01)
    # ss_cold search: 20 + (433 - 432.59) / (438.8 - 432.59) = 20.066
    ss = {13: 388.87e6, 18: 420.17e6, 19: 426.42e6, 20: 432.59e6, 21: 438.8e6}
    assert sizing.crossing_code(ss) == pytest.approx(20.066, abs=0.01)
    # ff_hot search runs above 433 MHz at code 0
    assert sizing.crossing_code({0: 464.97e6, 1: 471.46e6, 13: 556.17e6}) is None


def result(gains):
    return SimpleNamespace(gains=gains)


def test_candidate_order():
    # fewest failures first, then the largest worst stage gain, in either order
    short = {"tt": result({(0, 0.25): 2.5}), "ff_hot": result({(0, 0.25): 2.2})}
    long = {"tt": result({(0, 0.25): 2.86}), "ss_cold": result({(0, -0.25): 2.11})}
    assert sizing.worst_gain(short) == pytest.approx(2.2)
    assert sizing.worst_gain(long) == pytest.approx(2.11)
    candidates = [(2, long), (2, short)]
    assert min(candidates, key=lambda c: sizing.candidate_order(*c))[1] is short
    assert min(reversed(candidates), key=lambda c: sizing.candidate_order(*c))[1] is short
    fewer = (1, {"tt": result({(0, 0.0): 1.9})})
    assert min([*candidates, fewer], key=lambda c: sizing.candidate_order(*c)) is fewer


def trim_row(corner, run, code, v_d, f_trim, f_model):
    return (corner, run, code, v_d, f_trim * 1e6, f_model * 1e6)


def test_trim_notes_flag_fine_gain_and_trim_code(monkeypatch):
    monkeypatch.setattr(sizing, "TRIM", {
        "tt": {"search": {7: 426.5, 8: 433.83}, "code": 8, "staircase": (401.0, 416.0, 433.5, 452.1, 471.5)},
        "ff_hot": {"search": {0: 464.97, 1: 471.46}, "code": 0, "staircase": (389.7, 422.6, 463.9, 513.2, 571.4)},
    })
    rows = [trim_row("tt", "search", 8, 0.0, 433.83, 442.51)]
    rows += [trim_row("tt", "staircase", 8, v, f, f * 0.99)
             for v, f in zip(sizing.V_D_POINTS, sizing.TRIM["tt"]["staircase"])]
    # ff_hot model 345.3 to 431.5 MHz: 183, 177, 164 and 166 MHz/V against the run's 263 to 466 MHz/V
    model = (345.3, 368.2, 390.3, 410.8, 431.5)
    rows += [trim_row("ff_hot", "staircase", 0, v, f, m)
             for v, f, m in zip(sizing.V_D_POINTS, sizing.TRIM["ff_hot"]["staircase"], model)]
    results = {"tt": SimpleNamespace(k_segments=np.array([140e6, 146e6]), trimmed=8),
               "ff_hot": SimpleNamespace(k_segments=np.array([156e6, 175e6]), trimmed=5)}
    notes = sizing.trim_notes(rows, results, {"tt": 7.9, "ff_hot": 4.7})
    gain = [note for note in notes if "fine gain" in note]
    assert len(gain) == 1 and gain[0].startswith("ff_hot")
    assert "263 to 466 MHz/V" in gain[0] and "164 to 183 MHz/V" in gain[0] and "row passes" in gain[0]
    crossing = [note for note in notes if "trim search" in note]
    assert len(crossing) == 1
    assert "above it at code 0" in crossing[0] and "near code 4.7" in crossing[0]
    # tt model 1 % low on the staircase and 2 % high on the search
    assert "tt: the model frequency is -1% to +2% off" in notes[0]


def test_swing_notes():
    rows = [("ff_hot", 0, -0.25, 389.04e6, 345.3e6, 0.4428, 0.5219),
            ("ff_hot", 0, 0.25, 569.16e6, 431.5e6, 0.4584, 0.6654)]
    notes = sizing.swing_notes(rows)
    # 521.9 / 442.8 - 1 = +18 %, 665.4 / 458.4 - 1 = +45 %
    assert notes[0] == "ff_hot: the model swing is +18% to +45% off the switching run"
    assert "from 443 to 458 mV" in notes[1] and "from 522 to 665 mV" in notes[1]
    assert len(notes) == 2


def ratios(code_0, least=3.0, code=31):
    values = [3.0] * 32
    values[0], values[code] = code_0, least
    return SimpleNamespace(tail_ratios=values)


def test_tail_rows():
    # rule 2 at code 0 (the least over the corners), and the least over every code against 1
    rows = sizing.tail_rows({"tt": ratios(4.4), "ff_hot": ratios(4.07, 1.37)})
    assert [ok for *_, ok in rows] == [True, True]
    assert rows[0][1] == "4.07 at ff_hot" and rows[1][1] == "1.37 at ff_hot code 31"
    # 1.9 at code 0 breaks rule 2, 0.95 at code 28 steers the pair fully
    rows = sizing.tail_rows({"tt": ratios(1.9), "ss_cold": ratios(4.0, 0.95, 28)})
    assert [ok for *_, ok in rows] == [False, False]
    assert rows[1][1] == "0.95 at ss_cold code 28"


def test_floor_rows_against_15_ua():
    # the model's least and the DC run's least (ss_cold code 0, 21.4744 uA at -0.25 V)
    above = SimpleNamespace(corner="ff_hot", fine_low=21.9e-6, fine_low_code=2)
    rows = sizing.floor_rows({"ff_hot": above})
    assert [ok for *_, ok in rows] == [True, True]
    assert rows[1][1] == "21.5 at ss_cold code 0"
    # a run of 14.9 uA at -0.25 V and a model of 14.9 uA both fail
    run = {("ff_hot", 0): (32.69, (22.5, 14.9, 33.6, 35.9, 38.3, 40.6, 48.8))}
    below = SimpleNamespace(corner="ff_hot", fine_low=14.9e-6, fine_low_code=0)
    assert [ok for *_, ok in sizing.floor_rows({"ff_hot": below}, run)] == [False, False]


def test_dc_run_by_hand():
    # tt code 16: (58.3651 - 30.0143) uA / 0.5 V = 56.70 uA/V, code 15: (57.0736 - 29.7566) / 0.5 = 54.63 uA/V,
    # a step of 2.07 uA/V
    assert sizing.dc_slope("tt", 16) == pytest.approx(56.702e-6, rel=1e-4)
    assert sizing.dc_slope("tt", 16) - sizing.dc_slope("tt", 15) == pytest.approx(2.068e-6, rel=1e-3)
    # the floor legs with the pair steered away: 18.5388 / 54.5369 = 0.340 of I_C at ss_cold code 31 and -0.7 V
    coarse, current = sizing.dc_point("ss_cold", 31, -0.7)
    assert current / coarse == pytest.approx(0.340, abs=1e-3)


def test_missing_tables_of_the_fine_law_raise():
    # the trimmed ss_cold code 25 has no DC run, nor has a control of 0.3 V
    with pytest.raises(sizing.SizingError, match="no DC run of the fine block at ss_cold code 25"):
        sizing.dc_slope("ss_cold", 25)
    with pytest.raises(sizing.SizingError, match="no v_d"):
        sizing.dc_point("tt", 16, 0.3)
    # the slopes at the trimmed codes need every corner's gm/ID tables
    design = sizing.Design(0.4, 4.1, 12.25, "test", {}, fine=drawn_block(), fine_width=20.0)
    with pytest.raises(gmid.TableError, match="gm/ID table missing for"):
        sizing.trim_slopes(design, {})


def test_rppd_by_hand():
    # leff = 10 * 19.8 + (2 / 1.85 * 0.506 + 0.18) * 9 = 204.54 um,
    # 260 * 204.54 / 0.512 + 2 * 35u / 0.5u = 103.87 k + 140 = 104.01 kOhm (ngspice 104.01 kOhm at tt)
    assert sizing.rppd_resistance(0.5, 19.8, 9) == pytest.approx(104.01e3, rel=1e-3)
    assert sizing.rppd_length(104.01e3, 9) == pytest.approx(19.8, abs=1e-9)
    # the first block's l=18.5u: leff = 185 + 6.543 = 191.54 um, 260 * 191.54 / 0.512 + 140 = 97.41 kOhm
    assert sizing.rppd_resistance(0.5, 18.5, 9) == pytest.approx(97.41e3, rel=1e-3)
    assert sizing.rppd_length(97.41e3, 9) == pytest.approx(18.5, abs=1e-9)


def test_rppd_legs_of_the_branches():
    # a 20 um leg is 260 * 20 / 0.512 = 10.156 kOhm. Bit 0 half: 465k / 10.156k = 45.8, so 46 legs
    # (45 bends); leff = (465k - 140) * 0.512 / 260 = 915.41 um, less 45 * 0.727 = 32.72 um of bends,
    # over 46 legs = 19.19 um
    assert sizing.rppd_geometry(465e3) == (19.19, 45)
    # bit 4 half: 29.06k / 10.156k = 2.86, so 3 legs; the fixed 205k: 20.2, so 20 legs
    assert sizing.rppd_geometry(29.0625e3)[1] == 2
    assert sizing.rppd_geometry(205e3)[1] == 19


CELL_TEXT = """* small cell
.subckt demo vdd vss a b
xd a a vdd vdd sg13_lv_pmos w=8u l=0.4u ng=2 ; diode
xp a b tail vss sg13_lv_nmos
+ w=3.5u l=0.5u ng=2
.ends demo
"""


def test_spice_number():
    assert sizing.spice_number("8u") == pytest.approx(8e-6)
    assert sizing.spice_number("10meg") == pytest.approx(1e7)
    assert sizing.spice_number("2.5") == 2.5
    with pytest.raises(ValueError):
        sizing.spice_number("w8")


def test_check_parser_match_mismatch_missing(tmp_path):
    path = tmp_path / "demo.spice"
    path.write_text(CELL_TEXT)
    cells = sizing.parse_cells(path.read_text())
    assert cells["demo"]["xp"][1] == "sg13_lv_nmos"
    rows = [("demo", "xd", "w", 8.3, "within 10 %"),
            ("demo", "xp", "w", 3.0, "17 % off"),
            ("demo", "xq", "w", 1.0, "not drawn")]
    compared = sizing.compare(rows, cells)
    assert [ok for *_, ok in compared] == [True, False, False]
    assert compared[1][4] == pytest.approx(3.5)
    text, failed = sizing.check_text(compared)
    assert failed == 2
    assert "FAIL missing" in text


DESIGN_CELLS = """.subckt delay_cell vdd vss inp inn outp outn vbn vbf vbp
xdp outn outn vdd vdd sg13_lv_pmos w=4u l=0.4u ng=1
xmp outn inp tail vss sg13_lv_nmos w=8u l=0.15u ng=4
xmn outp inn tail vss sg13_lv_nmos w=4u l=0.15u ng=2
.ends delay_cell
.subckt fine_tune vdd vss b0 b1 b2 b3 b4 vctrlp vctrln vbn vbf
xtailp sp vbn vss vss sg13_lv_nmos w=3u l=1u ng=2
xtailn sn vbc vss vss sg13_lv_nmos w=2u l=1u ng=1
xs2 m2 b3 n2 vss sg13_lv_nmos w=1u l=0.13u
.ends fine_tune
"""


def drawn_design(**changes):
    return sizing.Design(0.4, 4.1, 12.25, "test", {}, pair_width=8.0,
                         fine=drawn_block(**changes), fine_width=19.45, diode_unit=0.4,
                         finger_switches=(0.7, 1.4, 2.8), floor_switches=(0.3, 0.3, 0.6))


def test_devices_describe_pair_and_tails():
    design = drawn_design()
    rows = {(cell, instance, quantity): value for cell, instance, quantity, value, _ in sizing.devices(design)}
    # the 8 um pair on both sides and a quarter of it, 2 um, in the replica; no ring-node MIM
    assert rows[("delay_cell", "xmp", "w")] == rows[("delay_cell", "xmn", "w")] == pytest.approx(8.0)
    assert rows[("replica_cell", "xmr", "w")] == pytest.approx(2.0)
    assert not [key for key in rows if key[1] in ("xcp", "xcn")]
    # 3/16 of I_C is 1.5 bias units of I_C / 8, the floor's 4/32 is 1, both on the coded bias
    assert rows[("fine_tune", "xtailp", "units")] == pytest.approx(1.5)
    assert rows[("fine_tune", "xflp", "units")] == pytest.approx(1.0)
    assert rows[("fine_tune", "xtailn", "gate")] == "vbn"
    # bit 3 branch 930k / 8 in two halves of 58.125k, its switch on b3, and the 7/8 mirror
    assert rows[("fine_tune", "xr3p", "r_kohm")] == pytest.approx(58.125)
    assert rows[("fine_tune", "xs3", "gate")] == "b3"
    assert rows[("fine_tune", "xmir", "mirror")] == pytest.approx(0.875)
    assert ("fine_tune", "xcodep", "w") not in rows
    cells = sizing.parse_cells(DESIGN_CELLS)
    wanted = [row for row in sizing.devices(design)
              if (row[1], row[2]) in {("xmp", "w"), ("xmn", "w"), ("xtailp", "units"), ("xtailn", "units"),
                                      ("xtailp", "gate"), ("xtailn", "gate"), ("xs2", "gate")}]
    status = {(instance, quantity): ok for _, instance, quantity, _, _, ok in sizing.compare(wanted, cells)}
    # xmn drawn at half the pair, the unit count exact, xtailn sits on vbc and xs2 on b3
    assert status == {("xmp", "w"): True, ("xmn", "w"): False, ("xtailp", "units"): True,
                      ("xtailn", "units"): False, ("xtailp", "gate"): True, ("xtailn", "gate"): False,
                      ("xs2", "gate"): False}
    text, failed = sizing.check_text(sizing.compare(wanted, cells))
    assert failed == 4
    assert "vbc" in text and "FAIL" in text
    # a tail that is not drawn at all
    text, failed = sizing.check_text(sizing.compare([("fine_tune", "xcodep", "gate", "vbn", "")], cells))
    assert failed == 1 and "FAIL missing" in text


def test_pair_against_its_cells():
    # xmp and xmn at 8 um by 0.15 um, the replica's xmr at a quarter, 2 um, and no MIM on a ring node
    cells = sizing.read_cells()
    pair = {"xmp", "xmn", "xmr"}
    rows = [row for row in sizing.devices(drawn_design()) if row[1] in pair]
    compared = sizing.compare(rows, cells)
    # w and l of each
    assert len(compared) == 6
    assert [row[:3] for row in compared if not row[5]] == []
    assert not [name for name, device in cells["delay_cell"].items() if device[1] == "cap_cmim"]
    # the earlier 4 um pair, or twice the drawn one, fails on every width, the replica with it (1 or 4 um against 2)
    for width in (4.0, 16.0):
        rows = [row for row in sizing.devices(replace(drawn_design(), pair_width=width)) if row[1] in pair]
        failed = [(row[1], row[2]) for row in sizing.compare(rows, cells) if not row[5]]
        assert failed == [("xmp", "w"), ("xmn", "w"), ("xmr", "w")]


def test_pair_width_beside_its_table_rule(tmp_path, monkeypatch):
    # square law, k' 200u at L 1 um. Code 10: I_C = 35.0 uA, I_t = 3.5 (6/32 + 4/32 + 0.3/32) I_C = 39.430 uA,
    # 37.215 uA a side. gm/ID 13 is vov = 2 / 13 = 0.15385 V, W/L = 2 * 37.215u / (200u * 0.15385^2) = 15.722
    monkeypatch.setattr(sizing, "PAIR_LENGTH_UM", 1.0)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, fine=drawn_block())
    assert sizing.pair_balance_current(design) == pytest.approx(37.215e-6, rel=1e-4)
    sizing._size_pair(design, square_tables(tmp_path))
    assert design.pair_width_need == pytest.approx(15.722, rel=1e-2)
    # the drawn width is the probes', whatever the rule
    assert design.pair_width == sizing.PAIR_WIDTH_UM == 8.0


def test_tail_node_by_hand(tmp_path):
    # vt 0.3, k' 200u, 8 um at L 1 um (beta 1.6 mA/V2), 100 uA at vdd 1.08. A 0.2 V swing leaves the on side
    # saturated: vov = sqrt(2 * 100u / 1.6m) = 0.35355, tail 1.08 - 0.3 - 0.35355 = 0.42645 V
    nmos = table(tmp_path, "n", 0.3, 200e-6)
    assert sizing.tail_node(nmos, 1.0, 8.0, 100e-6, 1.08, 0.2) == pytest.approx(0.42645, abs=2e-3)
    # a 0.7 V swing puts it in triode, vds = u and vov = u + 0.4: u^2 / 2 + 0.4 u = 0.0625, u = 0.13385,
    # tail 0.38 - 0.13385 = 0.24615 V
    assert sizing.tail_node(nmos, 1.0, 8.0, 100e-6, 1.08, 0.7) == pytest.approx(0.24615, abs=2e-3)
    # twice the width raises it: u^2 / 2 + 0.4 u = 0.03125, u = 0.07170, tail 0.30830 V
    assert sizing.tail_node(nmos, 1.0, 16.0, 100e-6, 1.08, 0.7) == pytest.approx(0.30830, abs=2e-3)


def test_node_without_mim(tmp_path, monkeypatch):
    # square law, every device 1 fF cgg, 0.25 fF cgd and 0.5 fF cdd a um. At code 10 the diode (10 um) and the
    # fingers on and cut (2 and 5 um) take 1 fF a um, the biased half 0.5 fF a um and the pair 2 fF a um
    # (drain 0.75, gate 1.25), with 13.25 fF of wire: 35.25 fF + 2 W.
    # The diode at W/L 12 carries 0.5 * 100u * 12 * 0.15^2 = 13.5 uA at 450 mV, and 13.5 + 39.430 uA drops
    # 0.3 + sqrt(2 * 52.930u / 1.2m) = 0.59701 V, so 433 MHz takes 74.430 uA / (8 * 433 MHz * 0.59701 V) = 35.990 fF,
    # 66.280 fF at C_EFF_SCALE 0.543
    monkeypatch.setattr(sizing, "PAIR_LENGTH_UM", 1.0)
    tables = square_tables(tmp_path)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, pair_width=8.0, fine=drawn_block(), diode_unit=1.0,
                           finger_length=1.0)
    sizing._size_node(design, tables)
    assert design.c_target == pytest.approx(66.280e-15, rel=2e-3)
    assert design.c_other == pytest.approx(51.25e-15, rel=1e-6)
    # 15.030 fF of MIM: 1.5 s^2 + 0.16 s = 15.030, s = 3.11 um; the design itself carries none
    assert design.mim_model_side == pytest.approx(3.11)
    assert design.mim_side == 0.0
    # a 17 um pair takes 69.25 fF, over the target, so the model takes no MIM rather than failing
    design.pair_width = 17.0
    sizing._size_node(design, tables)
    assert design.c_other == pytest.approx(69.25e-15, rel=1e-6)
    assert design.mim_model_side == 0.0


def test_choose_needs_the_drawn_load_length(tmp_path):
    # the square-law tables have only L = 1 um, and the design is sized at the runs' 0.4 um
    assert sizing.LOAD_LENGTH_UM == 0.4
    with pytest.raises(sizing.SizingError, match="no load length of 0.4 um"):
        sizing.choose(square_tables(tmp_path))


def test_table_choice_beside_the_drawn_length():
    # fewest failed checks first, whatever the length; a length without a design is skipped
    short = {"tt": result({(0, 0.25): 1.93})}
    drawn = {"tt": result({(0, 0.25): 2.02})}
    candidates = [(0.2, object(), short, 1, ""), (0.4, object(), drawn, 2, ""), (0.5, None, None, None, "no design")]
    assert sizing.table_choice(candidates)[0] == 0.2
    assert sizing.table_choice(candidates[1:])[0] == 0.4
    assert sizing.table_choice(candidates[2:]) is None


def test_fine_block_against_its_cell():
    # every fine_tune device of the sized block matches cells/fine_tune.spice, whose tails are
    # 11/64 of I_C beside a creep tail of 1/64
    cells = sizing.read_cells()
    drawn = {"tail": 11 / 64, "creep": 1 / 64}
    rows = [row for row in sizing.devices(drawn_design(**drawn)) if row[0] == "fine_tune"]
    compared = sizing.compare(rows, cells)
    # 53 rows before the coded load, and 6 coded legs and 6 switches of 3 rows each
    assert len(compared) == 53 + 36
    assert [row[:3] for row in compared if not row[5]] == []
    # the bit 2 halves drawn as 116.39 kOhm against 58.125k sized for a doubled weight
    branches = list(sizing.binary_branches(930e3))
    branches[2] /= 2
    rows = [row for row in sizing.devices(drawn_design(branches=tuple(branches), **drawn)) if row[0] == "fine_tune"]
    failed = [row[1] for row in sizing.compare(rows, cells) if not row[5]]
    assert failed == ["xr2p", "xr2n"]
    # the earlier floor, 3/32 and 0.3/32 a unit, fails on every leg's units and on the b2 legs' length
    rows = [row for row in sizing.devices(drawn_design(floor=3 / 32, floor_unit=0.3 / 32, **drawn))
            if row[0] == "fine_tune"]
    failed = {(row[1], row[2]) for row in sizing.compare(rows, cells) if not row[5]}
    assert failed == ({(f"xfl{side}", "units") for side in "pn"}
                      | {(f"xfl{side}{bit}", "units") for side in "pn" for bit in (2, 3, 4)}
                      | {("xflp2", "l"), ("xfln2", "l")})


def test_resistor_tolerance_is_one_percent():
    cells = sizing.parse_cells(""".subckt fine_tune a b
xr4p a b vss rppd w=0.5u l=18.59u b=2
.ends fine_tune
""")
    # drawn 29.199 kOhm: 29.0625k is 0.47 % off and passes, 28.9k is 1.03 % off and fails
    drawn = sizing.drawn_value(cells, "fine_tune", "xr4p", "r_kohm")
    assert drawn == pytest.approx(29.199, abs=1e-3)
    rows = [("fine_tune", "xr4p", "r_kohm", 29.0625, ""), ("fine_tune", "xr4p", "r_kohm", 28.9, "")]
    assert [row[5] for row in sizing.compare(rows, cells)] == [True, False]


def test_check_missing_cell_file_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cell netlist missing"):
        sizing.read_cells(tmp_path)


def test_drawn_and_trim_wire():
    # 12.5 fF of extracted wiring plus the schematic's 0.75 fF, and 1.1 times that at cap_wcs
    assert sizing.C_WIRE_DRAWN == pytest.approx(13.25e-15, rel=1e-9)
    assert sizing.wire_capacitance("cap_wcs", sizing.C_WIRE_DRAWN) == pytest.approx(14.575e-15, rel=1e-9)
    assert sizing.wire_capacitance("cap_bcs") == pytest.approx(0.675e-15, rel=1e-9)
    # the calibration runs were schematic runs with the 3 um MIM, the drawn design carries the extracted wiring
    trim = sizing.trim_design()
    assert trim.wire == sizing.C_WIRE
    assert trim.mim_side == 3.0
    assert sizing.Design(0.4, 4.0, 12.0, "test", {}).wire == sizing.C_WIRE_DRAWN


def test_coded_diode_by_hand():
    # fixed half 4u/0.4u (W/L 10) and 0.4u/0.2u a unit (W/L 2): b2 + 2 b3 + 4 b4 units
    # codes 0 and 3: no unit, 10; 4: 1 unit, 12; 13 (8 + 4 + 1): 3 units, 16; 22 (16 + 4 + 2): 5 units, 20;
    # 28 and 31: 7 units, 24
    wl = {code: sizing.coded_ratio(code, 4.0 / 0.4, 0.4 / 0.2) for code in (0, 3, 4, 13, 22, 28, 31)}
    assert wl == pytest.approx({0: 10.0, 3: 10.0, 4: 12.0, 13: 16.0, 22: 20.0, 28: 24.0, 31: 24.0})
    # the unit at the load length is half as strong: 10 + 5 * 0.4 / 0.4 = 15 at code 22, not 20
    assert sizing.coded_ratio(22, 10.0, 0.4 / 0.4) == pytest.approx(15.0)
    # the recorded attempts: 0.3u/0.4u at code 23 (16 + 4 + 2 + 1), 5 units of 0.75, 13.75; 0.4u/0.4u at code 24
    # (16 + 8), 6 units of 1, 16
    for unit, length, code, ratio, _ in sizing.FINGER_ATTEMPTS:
        assert sizing.coded_ratio(code, 10.0, unit / length) == pytest.approx(ratio)
    # bits swapped (b4 on the unit): code 4 takes 4 units, 10 + 8 = 18; code 13 takes 4 + 2, 10 + 12 = 22
    swapped = (4, 3, 2)
    assert sizing.coded_ratio(4, 10.0, 2.0, swapped) == pytest.approx(18.0)
    assert sizing.coded_ratio(13, 10.0, 2.0, swapped) == pytest.approx(22.0)
    with pytest.raises(ValueError):
        sizing.coded_units(32)
    # the design: 4.1 / 0.4 + 3 * 0.4 / 0.2 = 10.25 + 6 = 16.25 at code 13, fingers 0.4 + 0.8 = 1.2 um at 0.2 um
    design = drawn_design()
    assert design.diode_ratio(13) == pytest.approx(16.25)
    (length, width), = design.switched_in(13)
    assert (length, width) == pytest.approx((0.2, 1.2))
    assert design.switched_in(3) == ()
    assert design.fingers() == pytest.approx((0.4, 0.8, 1.6))


def test_diode_unit_beside_the_table_rule():
    # table rule at the finger length: (15 - 10.27) * 0.2 / 7 = 0.13514 um; at 0.4 um twice that, 0.27029 um
    assert sizing.diode_unit_need(10.27, 0.2) == pytest.approx(0.13514, rel=1e-4)
    assert sizing.diode_unit_need(10.27, 0.4) == pytest.approx(0.27029, rel=1e-4)
    # the drawn unit and length are the runs', whatever the bound
    assert (sizing.DIODE_UNIT_UM, sizing.FINGER_LENGTH_UM) == (0.4, 0.2)
    design = sizing.Design(0.4, 4.108, 12.27, "test", {"ratio_max": 10.27})
    sizing._size_coded_load(design)
    assert (design.diode_unit, design.finger_length) == (0.4, 0.2)
    assert design.diode_unit_need == pytest.approx(0.13514, rel=1e-4)
    assert design.finger_switches == pytest.approx((0.7, 1.4, 2.8))
    # 4.108 / 0.4 + 7 * 0.4 / 0.2 = 10.27 + 14 = 24.27 from code 28
    assert design.diode_ratio(28) == pytest.approx(24.27)


def test_replica_twins_by_hand():
    # b2: 0.4 / 4 = 0.1 um is under 0.15, raised by 1.5 and l with it: 0.15 / 0.3, W/L 0.5 = 2 / 4.
    # Doubling both would give 0.2 / 0.4, which the cell does not carry.
    assert sizing.replica_twin(0.4, 0.2) == (0.15, 0.3)
    assert 0.15 / 0.3 == pytest.approx(0.4 / 0.2 / 4)
    assert sizing.replica_twin(0.4, 0.2) != (0.2, 0.4)
    # b3 and b4: 0.8 / 4 = 0.2 and 1.6 / 4 = 0.4 keep l = 0.2
    assert sizing.replica_twin(0.8, 0.2) == (0.2, 0.2)
    assert sizing.replica_twin(1.6, 0.2) == (0.4, 0.2)
    # the first cut's 0.3u/0.4u: 0.075 is raised by 2, 0.15 / 0.8
    assert sizing.replica_twin(0.3, 0.4) == (0.15, 0.8)
    # a 0.1 um finger: 0.025 raised by 6 to 0.15 / 2.4, W/L 0.0625 = 0.25 / 4
    assert sizing.replica_twin(0.1, 0.4) == (0.15, 2.4)
    # twin switches: 0.7 / 4 = 0.175 rounds up to 0.18, 1.4 / 4 = 0.35, 2.8 / 4 = 0.7; 0.5 / 4 = 0.125 takes 0.15
    assert [sizing.twin_switch(width) for width in (0.7, 1.4, 2.8, 0.5)] == pytest.approx([0.18, 0.35, 0.7, 0.15])


def test_coded_floor_by_hand():
    # (5/32 - 4/32) / 7 = 0.1429/32 of I_C, a 0.1429/32 * 8 * 2 = 0.0714 um leg at L 1 um. The 0.15 um least
    # width is 2.1 times that, so the unit is 0.15 um at L 2 um, 0.15/32 of I_C
    assert sizing.floor_unit_share(4 / 32) == pytest.approx(0.15 / 32)
    # from 3/32 the leg is 0.143 um, 1.05 times under the least width, so it keeps L 1 um: 0.3/32
    assert sizing.floor_unit_share(3 / 32) == pytest.approx(0.3 / 32)
    # from 4.5/32 it is 0.0357 um, 4.2 times under, so L 4 um: 0.075/32
    assert sizing.floor_unit_share(4.5 / 32) == pytest.approx(0.075 / 32)
    # from no floor 0.714/32 takes 0.357 um, 0.36 um on the grid at L 1 um: 0.72/32
    assert sizing.floor_unit_share(0.0) == pytest.approx(0.72 / 32)
    block = drawn_block()
    # floor 4/32 + 0.15/32 units: codes 0 and 3 none, 4 one, 13 three, 26 six, 28 and 31 seven
    shares = {code: block.floor_at(code) * 32 for code in (0, 3, 4, 13, 26, 28, 31)}
    assert shares == pytest.approx({0: 4.0, 3: 4.0, 4: 4.15, 13: 4.45, 26: 4.9, 28: 5.05, 31: 5.05})
    # at -3 V the pair steers its whole 9.375 uA tail (3/16 of 50 uA) and only the floor is left at code 28:
    # 3.5 * 5.05/32 * 50 uA = 27.617 uA
    coarse = sizing.coarse_current(28)
    assert sizing.fine_current(block, coarse, -3.0, 220e3, code=28) == pytest.approx(27.617e-6, rel=1e-4)
    # legs of 0.075, 0.15 and 0.3 um at L 1 um (I_C / 8 a 2 um unit); the b2 leg is drawn 0.15 um at L 2 um
    assert block.floor_legs() == pytest.approx((0.15 / 32, 0.3 / 32, 0.6 / 32))
    assert [sizing.floor_leg(share) for share in block.floor_legs()] == [(0.15, 2.0), (0.15, 1.0), (0.3, 1.0)]
    # a 0.05/32 leg, 0.025 um at L 1 um, takes L 6 um
    assert sizing.floor_leg(0.05 / 32) == (0.15, 6.0)
    # switches halve from the widest to 0.3 um: 0.375 um takes 0.6, 0.75 um takes 1.2
    assert sizing.floor_switch_widths(0.375) == pytest.approx((0.3, 0.3, 0.6))
    assert sizing.floor_switch_widths(0.3) == pytest.approx((0.3, 0.3, 0.3))
    assert sizing.floor_switch_widths(0.75) == pytest.approx((0.3, 0.6, 1.2))


def test_floor_switches_by_hand(tmp_path, monkeypatch):
    # square law at L 1 um, k' 200u, ss_cold vdd 1.08. A 2 um unit carries 52.5 uA / 8 = 6.5625 uA at code 31,
    # vov = sqrt(2 * 6.5625u / 400u) = 0.18114. The b4 leg of 0.6/32 is 0.3 um: gm = 200u * 0.3 * 0.18114 = 10.869 uS.
    # A 0.3 um switch at vgs 1.08 V and vds 0 has gds = 60u * 0.78 = 46.8 uS, so gm R_on = 23.22 %
    monkeypatch.setattr(sizing, "SWITCH_LENGTH_UM", 1.0)
    tables = square_tables(tmp_path)
    nmos = tables["ss_cold"]["sg13_lv_nmos"]
    assert sizing.floor_loss(nmos, 31, 0.6 / 32, 0.3, 1.08) == pytest.approx(0.23223, rel=1e-3)
    # the b2 leg at L 2 um is taken as 0.075 um at L 1 um, a quarter of it
    assert sizing.floor_loss(nmos, 31, 0.15 / 32, 0.3, 1.08) == pytest.approx(0.058058, rel=1e-3)
    # under 3 % takes 0.3 * 0.23223 / 0.03 = 2.322 um, so 2.4 um on b4, halving to 0.6 um on b2
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, fine=drawn_block())
    sizing._size_floor_switches(design, tables)
    assert design.floor_switch_need == pytest.approx(2.3223, rel=1e-3)
    assert design.floor_switches == pytest.approx((0.6, 1.2, 2.4))
    # legs of twice the share need twice the switch: 4.645 um, so 4.8 um
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, fine=drawn_block(floor_unit=0.3 / 32))
    sizing._size_floor_switches(design, tables)
    assert design.floor_switches == pytest.approx((1.2, 2.4, 4.8))
    with pytest.raises(gmid.TableError, match="ss_cold"):
        sizing._size_floor_switches(design, {"tt": tables["tt"]})


def test_finger_switches_by_hand(tmp_path, monkeypatch):
    # 5 * 0.4 / 0.4 * 0.13 = 0.65 um, 0.7 on the 0.1 um grid, doubling: 0.7, 1.4, 2.8
    assert sizing.finger_switch_widths(0.4, 0.4) == pytest.approx((0.7, 1.4, 2.8))
    # the first cut's 0.3 um unit: 5 * 0.75 * 0.13 = 0.4875, so 0.5, 1, 2 as it was drawn
    assert sizing.finger_switch_widths(0.3, 0.4) == pytest.approx((0.5, 1.0, 2.0))
    # at the finger's own 0.2 um the rule doubles: 5 * 2 * 0.13 = 1.3 um, 1.3, 2.6, 5.2
    assert sizing.finger_switch_widths(0.4, 0.2) == pytest.approx((1.3, 2.6, 5.2))
    # square law at L 1 um (k' 100u): a 2 um finger at 450 mV has gm = 200u * 0.15 = 30 uS, a 7 um switch at
    # vsg 1.2 V and vds 0 has gds = 700u * 0.9 = 630 uS, gm R_on = 4.76 %; the 8 um finger on 28 um is the same
    monkeypatch.setattr(sizing, "SWITCH_LENGTH_UM", 1.0)
    pmos = table(tmp_path, "p", 0.3, 100e-6)
    assert sizing.finger_loss(pmos, 1.0, 2.0, 7.0, 1.2) == pytest.approx(0.047619, rel=1e-4)
    assert sizing.finger_loss(pmos, 1.0, 8.0, 28.0, 1.2) == pytest.approx(0.047619, rel=1e-4)
    # share rows: 2.7 % passes the 3 % bound, 4.1 % fails
    rows = sizing.switch_share_rows({"tt": [0.027, 0.027, 0.027], "ff_hot": [0.041, 0.041, 0.041]})
    assert [ok for *_, ok in rows] == [True, False]
    assert rows[1][1] == "4.1% at b2"


def test_finger_share_of_a_design(tmp_path, monkeypatch):
    # square law, vdd 1.2 at tt and 1.08 at ss_cold; fingers 1, 2, 4 um at 1 um on switches 3, 6, 12 um:
    # tt 100u * 0.15 / (300u * 0.9) = 5.56 %, ss_cold 15 / (300 * 0.78) = 6.41 %, every bit alike
    monkeypatch.setattr(sizing, "SWITCH_LENGTH_UM", 1.0)
    tables = square_tables(tmp_path)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, diode_unit=1.0, finger_length=1.0,
                           finger_switches=(3.0, 6.0, 12.0))
    losses = sizing.finger_losses(design, tables)
    assert losses["tt"] == pytest.approx([0.05556] * 3, rel=1e-3)
    assert losses["ss_cold"] == pytest.approx([0.06410] * 3, rel=1e-3)


def test_p1_check_by_hand():
    # attempt 3 at ss_cold code 22: 433 - 0.125 * (121.7 + 134.0) = 401.0375 MHz at -0.25 V
    assert sizing.p1_reference() == pytest.approx(401.0375e6, rel=1e-9)
    # coarse law: f(27) = 401.0375 * 59 / 54 = 438.171 MHz, code step 401.0375 / 54 = 7.4266 MHz;
    # a unit of W/L 2 is -4.3 % * 2 / 5 = -1.72 %, -7.5365 MHz, so 27 to 28 nets -0.110 MHz without a floor
    steps = sizing.p1_steps(401.0375e6, 22, 2.0, lambda code: 0.0)
    assert sorted(steps) == [3, 7, 11, 15, 19, 23, 27]
    coarse, diode, floor = steps[27]
    assert coarse == pytest.approx(7.4266e6, rel=1e-4)
    assert diode == pytest.approx(-7.5365e6, rel=1e-4)
    assert sum(steps[27]) == pytest.approx(-0.1099e6, rel=1e-2)
    assert sizing.p1_row(steps)[2] is False
    # a floor of 1 MHz a unit lifts it to +0.890 MHz, still the least step (3 to 4 nets 7.427 - 4.471 + 1)
    lifted = sizing.p1_steps(401.0375e6, 22, 2.0, lambda code: 1e6)
    row = sizing.p1_row(lifted)
    assert row[2] is True
    assert row[1] == "least +0.89 MHz at 27 to 28 (code +7.43, diode -7.54, floor +1.00)"
    assert sum(lifted[3]) == pytest.approx(3.956e6, rel=1e-3)
    # the same unit at the load length (W/L 1) weighs half: -3.768 MHz, +3.658 MHz without a floor
    assert sum(sizing.p1_steps(401.0375e6, 22, 1.0, lambda code: 0.0)[27]) == pytest.approx(3.658e6, rel=1e-3)
    # bits swapped: 11 to 12 goes from 2 to 6 units, f(11) = 319.344 MHz, 4 * -1.72 % = -21.971 MHz against 7.427
    swapped = sizing.p1_steps(401.0375e6, 22, 2.0, lambda code: 1e6, bits=(4, 3, 2))
    assert sum(swapped[11]) == pytest.approx(-21.971e6 + 7.4266e6 + 4e6, rel=1e-3)
    assert sizing.p1_row(swapped)[2] is False


def test_diode_share_follows_the_code(tmp_path):
    # square law, vt 0.3, k' 100u at L 1 um: 50u * 0.15^2 = 1.125 uA a W/L at 450 mV
    # W/L 10 at code 0: 11.25 / 26.667 = 0.4219; W/L 17 from code 28: 19.125 / 50 = 0.3825
    tables = square_tables(tmp_path)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, fine=drawn_block(), diode_unit=1.0, finger_length=1.0)
    shares = sizing.diode_shares(design, tables, "ff_hot")
    assert shares[0] == pytest.approx(0.4219, rel=2e-3)
    assert shares[28] == pytest.approx(0.3825, rel=2e-3)
    # vbp at ss_cold code 31 with the W/L 17 diode: the biased half carries 72.5 - 19.125 = 53.375 uA,
    # vsg = 0.3 + sqrt(2 * 53.375 / 1000) = 0.6267, vbp = 1.08 - 0.6267 = 0.4533
    pmos = tables["ss_cold"]["sg13_lv_pmos"]
    _, vbp = sizing.check_load(pmos, pmos, (1.0, 10.0, 10.0), fingers=design.switched_in(31))
    assert vbp == pytest.approx(0.4533, abs=1e-3)
    # the fingers counted twice (W/L 24) leave 72.5 - 27 = 45.5 uA, vsg 0.6017, vbp 0.4783
    _, vbp = sizing.check_load(pmos, pmos, (1.0, 10.0, 10.0), fingers=((1.0, 14.0),))
    assert vbp == pytest.approx(0.4783, abs=1e-3)


def test_missing_table_of_the_coded_load_fails(tmp_path):
    # the shares, the P1 steps and the finger switches need their corners' tables
    tables = square_tables(tmp_path)
    design = sizing.Design(1.0, 10.0, 10.0, "test", {"ratio_max": 10.0}, fine=drawn_block(), diode_unit=1.0,
                           finger_length=1.0, finger_switches=(3.0, 6.0, 12.0))
    with pytest.raises(gmid.TableError, match="gm/ID table missing for ff_hot"):
        sizing.diode_shares(design, {"tt": tables["tt"]}, "ff_hot")
    with pytest.raises(gmid.TableError, match="gm/ID table missing for ss_cold"):
        sizing.ss_cold_steps(design, {})
    del tables["ff_hot"]
    with pytest.raises(gmid.TableError, match="gm/ID table missing for ff_hot"):
        sizing.finger_losses(design, tables)


def test_coded_load_against_its_cells():
    # every finger, twin, switch and coded leg of the drawn design matches the cells
    cells = sizing.read_cells()
    coded = re.compile(r"x(d[pnr]|s[pnr]|flp|fln|sfp|sfn)[234]$")
    rows = [row for row in sizing.devices(drawn_design(tail=11 / 64, creep=1 / 64)) if coded.match(row[1])]
    compared = sizing.compare(rows, cells)
    # delay cell 6 fingers x 2 and 6 switches x 3, replica 3 twins x 2 and 3 switches x 3, fine block 36
    assert len(compared) == 30 + 15 + 36
    assert [row[:3] for row in compared if not row[5]] == []
    values = {(row[1], row[2]): row[3] for row in rows}
    # twin switches a quarter of 0.7, 1.4 and 2.8 um rounded up on the grid: 0.18, 0.35 and 0.7
    assert [values[(f"xsr{bit}", "w")] for bit in (2, 3, 4)] == pytest.approx([0.18, 0.35, 0.7])
    assert values[("xdr2", "w")] == pytest.approx(0.15) and values[("xdr2", "l")] == pytest.approx(0.3)
    assert [values[(f"xdp{bit}", "l")] for bit in (2, 3, 4)] == pytest.approx([0.2] * 3)
    # a doubled unit fails on every ring finger and every twin: the b2 twin comes out 0.2 / 0.2 against 0.15 / 0.3
    doubled = [row for row in sizing.devices(replace(drawn_design(tail=11 / 64, creep=1 / 64), diode_unit=0.8))
               if coded.match(row[1]) and row[1][:3] in ("xdp", "xdn", "xdr")]
    failed = {row[1] for row in sizing.compare(doubled, cells) if not row[5]}
    assert failed == {f"xd{side}{bit}" for side in "pnr" for bit in (2, 3, 4)}
    # fingers at the load length fail on every length: 0.4 against 0.2, and the b2 twin 0.15 / 0.6 against 0.3
    long = [row for row in sizing.devices(replace(drawn_design(tail=11 / 64, creep=1 / 64), finger_length=0.4))
            if coded.match(row[1]) and row[2] == "l" and row[1][:3] in ("xdp", "xdn", "xdr")]
    assert [row[5] for row in sizing.compare(long, cells)] == [False] * 9
