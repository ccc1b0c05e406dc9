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


def test_fine_current_sign():
    # 4 * (6.25 uA +- 0.25 V / 140 kOhm) = 32.14 uA and 17.86 uA
    assert sizing.fine_current(6.25e-6, 0.25, 140e3) == pytest.approx(32.143e-6, rel=1e-4)
    assert sizing.fine_current(6.25e-6, -0.25, 140e3) == pytest.approx(17.857e-6, rel=1e-4)


def test_degeneration_from_gain():
    # 4 * 5 MHz/uA / 126 MHz/V = 158.73 kOhm, quiescent 6.25 uA * 158.73k / 0.25 V = 3.97
    r_eff = sizing.degeneration(5e12)
    assert r_eff == pytest.approx(158.73e3, rel=1e-4)
    assert sizing.quiescent_ratio(6.25e-6, r_eff) == pytest.approx(3.968, rel=1e-3)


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
    assert sizing.K_CORNER == "ss_cold" and sizing.K_CODE == 20
    for run in sizing.TRIM.values():
        assert len(run["staircase"]) == len(sizing.V_D_POINTS)
        assert run["search"][run["code"]] == pytest.approx(run["staircase"][2], abs=1.5)


def test_fine_chain_by_hand():
    # 3.5 MHz/uA from the tables, derated 0.6 = 2.1 MHz/uA, 126 / 2.1 = 60 uA/V per stage
    df_di = 0.6 * 3.5e12
    slope = sizing.fine_slope(df_di)
    assert slope == pytest.approx(60e-6, rel=1e-9)
    # R + 2/gm = 4 * 7/4 / 60 uA/V = 116.67 kOhm, and the same from degeneration()
    assert sizing.degeneration(df_di, mirror=1.75) == pytest.approx(116.67e3, rel=1e-4)
    # 4 * 1.75 * (5 uA - 0.25 V / 116.67 kOhm) = 20 uA at the low end
    assert sizing.fine_current(5e-6, -0.25, 116.67e3, mirror=1.75) == pytest.approx(20e-6, rel=1e-4)


def test_fine_law_at_codes_0_and_31():
    # tails on the coded bias alone: 0.55 * I_C / 4, so 0.55 * 6.6667 = 3.6667 uA at code 0 and
    # 0.55 * 13.125 = 7.2188 uA at code 31
    assert sizing.dac_diode_current(0) == pytest.approx(6.6667e-6, rel=1e-4)
    assert sizing.fine_tail(0, 0.55) == pytest.approx(3.6667e-6, rel=1e-4)
    assert sizing.fine_tail(31, 0.55) == pytest.approx(7.2188e-6, rel=1e-4)
    # 7 * (3.6667 uA +- 0.25 V / 116.67 kOhm) = 10.67 and 40.67 uA
    low, high = (sizing.fine_current(sizing.fine_tail(0, 0.55), v, 116.67e3, mirror=1.75) for v in (-0.25, 0.25))
    assert low == pytest.approx(10.667e-6, rel=1e-3)
    assert high == pytest.approx(40.667e-6, rel=1e-3)
    # 7 * (7.2188 uA +- 2.1428 uA) = 35.53 and 65.53 uA
    low, high = (sizing.fine_current(sizing.fine_tail(31, 0.55), v, 116.67e3, mirror=1.75) for v in (-0.25, 0.25))
    assert low == pytest.approx(35.53e-6, rel=1e-3)
    assert high == pytest.approx(65.53e-6, rel=1e-3)


def test_tails_within_stage_budget():
    # budget at code 13: (75 - 37.5) uA / 20 uA = 1.875, so 7 units over 4; at code 20 it is 6.33, so 6
    assert sizing.NOMINAL_CODE == 13
    assert sizing.mirror_budget() == 7
    assert sizing.mirror_budget(20) == 6
    # a side may take 37.5 uA / 7 = 5.3571 uA at code 13
    tail = sizing.nominal_tail(1.75)
    assert tail == pytest.approx(5.3571e-6, rel=1e-4)
    # 5.3571 / 9.375 = 0.5714 of the dac tail diode, 0.55 in steps of 0.05 (1.1 bias units, w = 2.2 um)
    assert sizing.coded_share(tail) == pytest.approx(0.55, abs=1e-9)
    # at code 20 with a 6/4 mirror: (75 - 43.333) / 6 = 5.2778 uA over 10.833 uA = 0.487, so 0.45
    assert sizing.coded_share(sizing.nominal_tail(1.5, code=20), code=20) == pytest.approx(0.45, abs=1e-9)
    # a tail on a step keeps that step, and less than one step fails
    assert sizing.coded_share(0.55 * 9.375e-6) == pytest.approx(0.55, abs=1e-9)
    with pytest.raises(sizing.SizingError):
        sizing.coded_share(0.4e-6)
    # the stage carries 37.5 + 7 * 5.1563 = 73.59 uA at code 13 and 33.333 + 7 * 4.5833 = 65.42 uA at code 8
    assert sizing.stage_current(13, 0.55, 1.75) == pytest.approx(73.594e-6, rel=1e-4)
    assert sizing.stage_current(8, 0.55, 1.75) == pytest.approx(65.417e-6, rel=1e-4)


def test_degeneration_at_the_resistor_corner():
    # 116.3 kOhm - 11.1 kOhm at res_wcs, scaled by 260 / 286 to typical: 95.64 kOhm
    assert sizing.typical_resistance(116.3e3, 11.1e3, "res_wcs") == pytest.approx(95.64e3, rel=1e-4)
    # at res_bcs the same split gives 105.2k * 260 / 234 = 116.89 kOhm
    assert sizing.typical_resistance(116.3e3, 11.1e3, "res_bcs") == pytest.approx(116.89e3, rel=1e-4)
    with pytest.raises(sizing.SizingError):
        sizing.typical_resistance(10e3, 11.1e3, "res_typ")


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
    # the drawn 2.2 um MIM: 1.5 fF * 4.84 + 40 aF * 8.8 = 7.612 fF
    assert sizing.MIM_SIDE_UM == 2.2
    assert sizing.mim_capacitance(sizing.MIM_SIDE_UM) == pytest.approx(7.612e-15, rel=1e-6)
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
    design = sizing.Design(1.0, 10.0, 10.0, "test", {}, pair_width=20.0, mim_side=2.7, mirror=1.75,
                           fine_coded=0.55, fine_width=20.0)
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


def test_swing_notes_and_floor():
    rows = [("ff_hot", 0, -0.25, 389.04e6, 345.3e6, 0.4428, 0.5219),
            ("ff_hot", 0, 0.25, 569.16e6, 431.5e6, 0.4584, 0.6654)]
    low = SimpleNamespace(corner="ff_hot", fine_low=9.8e-6, fine_low_code=0)
    high = SimpleNamespace(corner="tt", fine_low=10.6e-6, fine_low_code=0)
    notes = sizing.swing_notes(rows, {"tt": high, "ff_hot": low})
    # 521.9 / 442.8 - 1 = +18 %, 665.4 / 458.4 - 1 = +45 %
    assert notes[0] == "ff_hot: the model swing is +18% to +45% off the switching run"
    assert "from 443 to 458 mV" in notes[1] and "from 522 to 665 mV" in notes[1]
    assert "9.8 uA, under the 15 uA floor" in notes[-1] and "442.8 mV" in notes[-1]
    # the least fine current is found in either order, and no floor note above the floor
    assert sizing.swing_notes(rows, {"ff_hot": low, "tt": high})[-1] == notes[-1]
    above = SimpleNamespace(corner="ff_hot", fine_low=16e-6, fine_low_code=0)
    assert not any("floor" in note for note in sizing.swing_notes(rows, {"ff_hot": above}))


def test_rppd_by_hand():
    # leff = 10 * 19.8 + (2 / 1.85 * 0.506 + 0.18) * 9 = 204.54 um,
    # 260 * 204.54 / 0.512 + 2 * 35u / 0.5u = 103.87 k + 140 = 104.01 kOhm (ngspice 104.01 kOhm at tt)
    assert sizing.rppd_resistance(0.5, 19.8, 9) == pytest.approx(104.01e3, rel=1e-3)
    assert sizing.rppd_length(104.01e3) == pytest.approx(19.8, abs=1e-9)
    # the drawn l=18.5u: leff = 185 + 6.543 = 191.54 um, 260 * 191.54 / 0.512 + 140 = 97.41 kOhm
    assert sizing.rppd_resistance(0.5, 18.5, 9) == pytest.approx(97.41e3, rel=1e-3)
    assert sizing.rppd_length(97.41e3) == pytest.approx(18.5, abs=1e-9)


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
xcp outp vss cap_cmim w=3u l=3u
xcn outn vss cap_cmim w=3.1u l=3.1u
.ends delay_cell
.subckt fine_tune vdd vss vctrlp vctrln vbn vbf
xtailp sp vbn vss vss sg13_lv_nmos w=2.2u l=1u ng=1
xtailn sn vbc vss vss sg13_lv_nmos w=2u l=1u ng=1
.ends fine_tune
"""


def test_devices_describe_mim_and_tails():
    design = sizing.Design(0.4, 4.1, 12.25, "test", {}, pair_width=4.02, mim_side=3.0, mirror=1.75,
                           fine_coded=0.55, fine_width=20.02, r_deg=95.65e3)
    rows = {(cell, instance, quantity): value for cell, instance, quantity, value, _ in sizing.devices(design)}
    assert rows[("delay_cell", "xcp", "side")] == rows[("delay_cell", "xcn", "side")] == 3.0
    # 0.55 of the 2-unit dac tail diode is 1.1 bias units, on the coded bias
    assert rows[("fine_tune", "xtailp", "units")] == pytest.approx(1.1)
    assert rows[("fine_tune", "xtailn", "gate")] == "vbn"
    assert ("fine_tune", "xcodep", "w") not in rows
    cells = sizing.parse_cells(DESIGN_CELLS)
    wanted = [row for row in sizing.devices(design)
              if (row[1], row[2]) in {("xcp", "side"), ("xcn", "side"), ("xtailp", "units"), ("xtailn", "units"),
                                      ("xtailp", "gate"), ("xtailn", "gate")}]
    status = {(instance, quantity): ok for _, instance, quantity, _, _, ok in sizing.compare(wanted, cells)}
    # the MIM side and the unit count are exact (3.1 um is off), and xtailn sits on vbc
    assert status == {("xcp", "side"): True, ("xcn", "side"): False, ("xtailp", "units"): True,
                      ("xtailn", "units"): False, ("xtailp", "gate"): True, ("xtailn", "gate"): False}
    text, failed = sizing.check_text(sizing.compare(wanted, cells))
    assert failed == 3
    assert "vbc" in text and "FAIL" in text
    # a tail that is not drawn at all
    text, failed = sizing.check_text(sizing.compare([("fine_tune", "xcodep", "gate", "vbn", "")], cells))
    assert failed == 1 and "FAIL missing" in text


def test_mim_side_of_a_drawn_capacitor():
    cells = sizing.parse_cells(""".subckt delay_cell a b
xcp a b cap_cmim w=3u l=3u
xcn a b cap_cmim w=3u l=2.7u
xcq a b cap_cmim w=3u
xcr a b cap_cmim w=u3 l=3u
.ends delay_cell
""")
    assert sizing.drawn_value(cells, "delay_cell", "xcp", "side") == pytest.approx(3.0)
    # a capacitor that is not square is no MIM side
    rows = [("delay_cell", "xcn", "side", 3.0, ""), ("delay_cell", "xcq", "side", 3.0, "")]
    assert [ok for *_, ok in sizing.compare(rows, cells)] == [False, False]
    assert sizing.compare(rows, cells)[1][4] is None
    with pytest.raises(ValueError):
        sizing.compare([("delay_cell", "xcr", "side", 3.0, "")], cells)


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
