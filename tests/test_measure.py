import math

import numpy as np
import pytest

from averingtune import measure

F_TARGET = 433e6
PERIOD = 1.0 / F_TARGET


def jittered_time(stop, step, seed=1):
    # uneven steps, as a simulator writes them
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, size=int(2 * stop / step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


def square_wave(t, period, duty, edge=20e-12, delay=0.0, low=0.0, high=1.2):
    # trapezoid whose edges cross mid-level at delay + k*period and
    # delay + k*period + duty*period
    corners_t = []
    corners_v = []
    count = int(math.ceil((t[-1] - delay) / period)) + 1
    for k in range(-1, count):
        rise = delay + k * period
        fall = rise + duty * period
        corners_t += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
        corners_v += [low, high, high, low]
    return np.interp(t, corners_t, corners_v)


def ring_from_periods(periods, first_rise, step=1e-12):
    # sine whose rising zero crossings sit exactly at first_rise + cumsum;
    # before the first one it rests at -1 (ring stopped)
    rises = first_rise + np.concatenate(([0.0], np.cumsum(periods)))
    knots = np.concatenate(([rises[0] - periods[0] / 4], rises))
    phase_knots = np.concatenate(([-0.25], np.arange(rises.size)))
    # the crossings are put on the grid, because linear interpolation
    # across a change of period would shift them by a few fs
    t = np.union1d(np.arange(0.0, rises[-1] + periods[-1] / 2, step), rises)
    phase = np.interp(t, knots, phase_knots)
    return t, np.sin(2 * np.pi * phase), rises


# read_wrdata

def write(path, text):
    path.write_text(text)
    return path


def row(*values):
    return "".join(f" {value: .8e}" for value in values) + " \n"


def test_wrdata_repeated_scale(tmp_path):
    t = np.array([0.0, 1e-12, 3e-12])
    a = np.array([0.1, 0.2, 0.3])
    b = np.array([1.1, -1.2, 1.3])
    text = "".join(row(t[k], a[k], t[k], b[k]) for k in range(3))
    x, data = measure.read_wrdata(write(tmp_path / "plain.txt", text), ["v(a)", "v(b)"])
    assert np.allclose(x, t)
    assert np.allclose(data["v(a)"], a)
    assert np.allclose(data["v(b)"], b)


def test_wrdata_single_scale_with_header(tmp_path):
    text = " time v(a) v(b) v(c)\n" + row(0.0, 1, 2, 3) + row(1e-9, 4, 5, 6)
    x, data = measure.read_wrdata(write(tmp_path / "single.txt", text), ["a", "b", "c"])
    assert np.allclose(x, [0.0, 1e-9])
    assert np.allclose(data["b"], [2, 5])
    assert np.allclose(data["c"], [3, 6])


def test_wrdata_complex_both_layouts(tmp_path):
    f = [1e3, 1e6]
    plain = row(f[0], 0.5, -0.25, f[0], 1, 0) + row(f[1], 0.1, -0.2, f[1], 2, 3)
    x, data = measure.read_wrdata(write(tmp_path / "ac.txt", plain), ["v(x)", "i(vtest)"])
    assert np.allclose(x, f)
    assert np.allclose(data["v(x)"], [0.5 - 0.25j, 0.1 - 0.2j])
    assert np.allclose(data["i(vtest)"], [1, 2 + 3j])

    single = row(f[0], 0.5, -0.25, 1, 0) + row(f[1], 0.1, -0.2, 2, 3)
    x, data = measure.read_wrdata(write(tmp_path / "acs.txt", single), ["v(x)", "i(vtest)"])
    assert np.allclose(data["i(vtest)"], [1, 2 + 3j])


def test_wrdata_forced_complex_single_vector(tmp_path):
    text = row(1e3, 0.5, -0.25) + row(2e3, 0.4, -0.5)
    _, data = measure.read_wrdata(write(tmp_path / "one.txt", text), ["v(x)"],
                                  complex_values=True)
    assert np.allclose(data["v(x)"], [0.5 - 0.25j, 0.4 - 0.5j])
    with pytest.raises(ValueError, match="columns"):
        measure.read_wrdata(tmp_path / "one.txt", ["v(x)"], complex_values=False)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" time v(a)\n", "no data"),
    (row(0, 1, 0, 2) + row(1, 1, 1) , "columns"),
    (row(0, 1, 0, 2) + " 1.0 abc 1.0 2.0\n", "non-numeric"),
    (row(0, 1, 0, 2) + " 1.0 nan 1.0 2.0\n", "non-finite"),
    (row(0, 1, 0, 2) + row(1, 1, 2, 2), "scale column"),
    (row(0, 1, 0, 2) + "\n" + row(1, 1, 1, 2), "blank line"),
    (row(0, 1, 2, 3, 4, 5, 6), "do not fit"),
    (" time v(a) v(b)\n" + row(0, 1, 0, 2), "header"),
])
def test_wrdata_garbled(tmp_path, text, message):
    path = write(tmp_path / "bad.txt", text)
    with pytest.raises(ValueError, match=message):
        measure.read_wrdata(path, ["a", "b"])


def test_wrdata_missing_file_and_names(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    path = write(tmp_path / "ok.txt", row(0, 1))
    with pytest.raises(ValueError, match="name"):
        measure.read_wrdata(path, [])
    with pytest.raises(ValueError, match="repeat"):
        measure.read_wrdata(path, ["a", "a"])


# crossings

def test_crossings_rise_and_fall_at_known_times():
    # 0 V to 1 V over 0..1 ns, flat to 2 ns, back to 0 V at 3 ns
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 1.0, 0.0])
    assert measure.crossings(t, v, 0.5, "rise") == pytest.approx([0.5e-9], rel=1e-12)
    assert measure.crossings(t, v, 0.5, "fall") == pytest.approx([2.5e-9], rel=1e-12)
    assert measure.crossings(t, v, 0.25, "rise") == pytest.approx([0.25e-9], rel=1e-12)
    assert measure.crossings(t, v, 0.25, "fall") == pytest.approx([2.75e-9], rel=1e-12)


def test_crossings_of_square_wave():
    t = jittered_time(10 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.3, delay=0.2e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises[:3] == pytest.approx(0.2e-9 + PERIOD * np.arange(3), abs=1e-15)
    assert falls[:3] == pytest.approx(0.2e-9 + PERIOD * (np.arange(3) + 0.3), abs=1e-15)


def test_crossings_bad_input():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no fall"):
        measure.crossings(t, v, 0.5, "fall")
    with pytest.raises(ValueError, match="edge"):
        measure.crossings(t, v, 0.5, "up")
    with pytest.raises(ValueError, match="non-finite"):
        measure.crossings(t, np.where(t > 0.5e-9, np.nan, v), 0.5, "rise")
    with pytest.raises(ValueError, match="length"):
        measure.crossings(t, v[:-1], 0.5, "rise")
    with pytest.raises(ValueError, match="at least 2"):
        measure.crossings([], [], 0.5, "rise")
    with pytest.raises(ValueError, match="decrease"):
        measure.crossings(t[::-1], v, 0.5, "rise")


# frequency and duty cycle

def test_frequency_and_duty_of_433mhz_square_wave():
    t = jittered_time(20 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.3, delay=0.1e-9)
    assert measure.frequency(t, v, 0.6, 15) == pytest.approx(F_TARGET, rel=1e-6)
    assert measure.duty_cycle(t, v, 0.6, 15) == pytest.approx(30.0, abs=0.01)
    inverted = 1.2 - v
    assert measure.duty_cycle(t, inverted, 0.6, 15) == pytest.approx(70.0, abs=0.01)


def test_frequency_takes_the_last_periods():
    periods = np.concatenate((np.full(10, 1 / 400e6), np.full(16, PERIOD)))
    t, v, _ = ring_from_periods(periods, 1e-9)
    assert measure.frequency(t, v, 0.0, 15) == pytest.approx(F_TARGET, rel=1e-6)
    assert measure.frequency(t, v, 0.0, 26) < 0.99 * F_TARGET


def test_duty_takes_the_last_periods():
    t = jittered_time(40 * PERIOD, 2e-12)
    first = square_wave(t, PERIOD, 0.7)
    last = square_wave(t, PERIOD, 0.45)
    v = np.where(t < 20.5 * PERIOD, first, last)
    assert measure.duty_cycle(t, v, 0.6, 15) == pytest.approx(45.0, abs=0.01)


def test_period_window_spans_the_last_whole_periods():
    t = jittered_time(40 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.5, delay=0.3e-9)
    start, stop = measure.period_window(t, v, 0.6, 16)
    assert stop - start == pytest.approx(16 * PERIOD, rel=1e-6)
    last_rise = 0.3e-9 + PERIOD * np.floor((t[-1] - 0.3e-9 - 10e-12) / PERIOD)
    assert stop == pytest.approx(last_rise, abs=1e-15)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.period_window(t, v, 0.6, 60)


def test_mean_over_known_answers():
    t = jittered_time(100e-9, 10e-12)
    # a ramp averages to its middle value, a sine over whole periods to its offset
    assert measure.mean_over(t, 2e-6 * t / 100e-9, 20e-9, 60e-9) == pytest.approx(0.8e-6, rel=1e-9)
    current = 30e-6 + 20e-6 * np.sin(2 * np.pi * t / PERIOD)
    fine = np.linspace(0.0, 100e-9, 200001)
    wave = 30e-6 + 20e-6 * np.sin(2 * np.pi * fine / PERIOD)
    assert measure.mean_over(fine, wave, 10e-9, 10e-9 + 20 * PERIOD) == pytest.approx(30e-6, rel=1e-6)
    # over part of a period the sine counts
    assert measure.mean_over(fine, wave, 0.0, PERIOD / 2) == pytest.approx(30e-6 + 40e-6 / np.pi, rel=1e-5)
    assert measure.mean_over(t, current, 10e-9, 10e-9 + 20 * PERIOD) == pytest.approx(30e-6, rel=1e-3)


def test_mean_over_picks_up_unequal_halves_both_orders():
    t = np.linspace(0.0, 10e-9, 10001)
    step = np.where(t < 5e-9, 10e-6, 30e-6)
    assert measure.mean_over(t, step, 0.0, 10e-9) == pytest.approx(20e-6, rel=1e-3)
    assert measure.mean_over(t, step, 0.0, 5e-9) == pytest.approx(10e-6, rel=1e-3)
    assert measure.mean_over(t, step[::-1], 0.0, 5e-9) == pytest.approx(30e-6, rel=1e-3)
    assert measure.mean_over(t, step, 5e-9, 10e-9) == pytest.approx(30e-6, rel=1e-3)


def test_mean_over_bad_input():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError, match="inside the waveform"):
        measure.mean_over(t, t, 5e-9, 11e-9)
    with pytest.raises(ValueError, match="after start"):
        measure.mean_over(t, t, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="length"):
        measure.mean_over(t, t[:-1], 1e-9, 5e-9)
    with pytest.raises(ValueError, match="non-finite"):
        measure.mean_over(t, np.where(t > 3e-9, math.nan, 1.0), 1e-9, 5e-9)


def test_output_levels_ignore_overshoot():
    t = jittered_time(20 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.4, delay=0.1e-9, low=0.05, high=1.15)
    spikes = np.where((np.abs(np.mod(t - 0.1e-9, PERIOD)) < 15e-12), 0.1, 0.0)
    low, high = measure.output_levels(t, v + spikes, 0.6, 15)
    assert low == pytest.approx(0.05, abs=1e-3)
    assert high == pytest.approx(1.15, abs=1e-3)


def test_output_levels_half_swing_and_stuck_output():
    t = jittered_time(20 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.5, delay=0.1e-9, low=0.6, high=1.2)
    low, high = measure.output_levels(t, v, 0.9, 15)
    assert high - low == pytest.approx(0.6, abs=1e-3)
    with pytest.raises(ValueError, match="crossing"):
        measure.output_levels(t, np.full(t.size, 1.2), 0.6, 15)


def test_too_few_periods():
    t = jittered_time(5.5 * PERIOD, 2e-12)
    v = square_wave(t, PERIOD, 0.5, delay=0.1e-9)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.frequency(t, v, 0.6, 15)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.duty_cycle(t, v, 0.6, 15)
    with pytest.raises(ValueError, match="periods"):
        measure.frequency(t, v, 0.6, 0)


@pytest.mark.parametrize("where", [0.2e-9, 1.5e-9])
def test_glitch_raises(where):
    # a 50 ps excursion through the level in the high or the low phase
    t = jittered_time(8 * PERIOD, 1e-12)
    v = square_wave(t, PERIOD, 0.5, delay=0.1e-9)
    glitch = (t > 6 * PERIOD + where) & (t < 6 * PERIOD + where + 50e-12)
    v = np.where(glitch, 1.2 - v, v)
    with pytest.raises(ValueError, match="median"):
        measure.duty_cycle(t, v, 0.6, 5)
    with pytest.raises(ValueError, match="median"):
        measure.frequency(t, v, 0.6, 5)


# settling time

def test_settling_at_a_known_step():
    # enable at 20 ns, the ring starts at 21 ns with 8 slow periods of 2 ns
    # and then runs at 433 MHz, so it settles at 21 + 16 = 37 ns
    periods = np.concatenate((np.full(8, 2e-9), np.full(30, PERIOD)))
    t, v, rises = ring_from_periods(periods, 21e-9)
    settle = measure.settling_time(t, v, 0.0, 20e-9)
    assert settle == pytest.approx(17e-9, abs=1e-14)
    assert rises[8] - 20e-9 == pytest.approx(17e-9)


def test_settling_waits_for_the_last_excursion():
    # in tolerance after 5 periods, out again (2%) at periods 8 and 9, and a
    # 0.5% wobble at 12 that stays inside
    periods = np.concatenate((np.full(5, 2e-9), np.full(3, PERIOD), np.full(2, 1.02 * PERIOD),
                              np.full(2, PERIOD), [1.005 * PERIOD], np.full(25, PERIOD)))
    t, v, rises = ring_from_periods(periods, 21e-9)
    settle = measure.settling_time(t, v, 0.0, 20e-9)
    assert settle == pytest.approx(rises[10] - 20e-9, abs=1e-14)
    loose = measure.settling_time(t, v, 0.0, 20e-9, tolerance=0.03)
    assert loose == pytest.approx(rises[5] - 20e-9, abs=1e-14)


def test_settling_already_settled_and_start_filter():
    periods = np.full(20, PERIOD)
    t, v, rises = ring_from_periods(periods, 21e-9)
    assert measure.settling_time(t, v, 0.0, 20e-9) == pytest.approx(1e-9, abs=1e-14)
    later = rises[4] - 0.1e-9
    assert measure.settling_time(t, v, 0.0, later) == pytest.approx(0.1e-9, abs=1e-14)


def test_settling_never_settles_or_too_short():
    drifting = PERIOD * (1 + 0.2 * np.linspace(1.0, 0.0, 10))
    t, v, _ = ring_from_periods(drifting, 21e-9)
    with pytest.raises(ValueError, match="never settles"):
        measure.settling_time(t, v, 0.0, 20e-9)
    t, v, _ = ring_from_periods(np.full(5, PERIOD), 21e-9)
    with pytest.raises(ValueError, match="periods after t_start"):
        measure.settling_time(t, v, 0.0, 20e-9)
    with pytest.raises(ValueError, match="tolerance"):
        measure.settling_time(t, v, 0.0, 20e-9, tolerance=0.0)


# phase margin

def two_pole_loop(freq, dc_gain=1000.0, pole1=1e3, pole2=1e6, sign=1.0):
    s = 1j * freq
    return sign * dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def test_phase_margin_two_pole_loop():
    # T = 1000 / ((1 + jf/1 kHz)(1 + jf/1 MHz)). Well above 1 kHz the first
    # pole gives 1e6/f, so |T| = 1 where (f/1 MHz)^2 = 1/(1 + (f/1 MHz)^2),
    # f/1 MHz = sqrt((sqrt(5) - 1)/2) = 0.78615, fu = 786.15 kHz.
    # PM = 180 - atan(786.15) - atan(0.78615) = 180 - 89.927 - 38.173 = 51.90 deg
    freq = np.logspace(0, 9, 9 * 200 + 1)
    pm, unity, dc = measure.phase_margin(freq, two_pole_loop(freq))
    assert unity == pytest.approx(786.15e3, rel=1e-3)
    assert pm == pytest.approx(51.90, abs=0.05)
    assert dc == pytest.approx(1000.0, rel=1e-5)


def test_phase_margin_single_pole_is_90_deg():
    freq = np.logspace(0, 8, 801)
    loop = 1000.0 / (1 + 1j * freq / 1e3)
    pm, unity, _ = measure.phase_margin(freq, loop)
    assert pm == pytest.approx(90.06, abs=0.02)
    assert unity == pytest.approx(1e6, rel=1e-3)


def test_phase_margin_picks_the_worst_crossing_both_orders():
    # |T| crosses 1 at 10 kHz (down), 215.4 kHz (up) and 1 MHz (down), with
    # a phase linear in log f. Falling phase: margins 110, 76.67 and 60 deg.
    # Rising phase: margins 120, 133.33 and 140 deg.
    freq = np.logspace(2, 8, 601)
    decades = np.log10(freq)
    magnitude = 10 ** (np.interp(decades, [2, 4, 5, 5.5, 6, 8], [40, 0, -20, 10, 0, -40]) / 20)
    for phase_ends, expected_pm, expected_unity in [
            ((-20.0, -170.0), 60.0, 1e6),
            ((-80.0, -20.0), 120.0, 1e4)]:
        phase = np.interp(decades, [2, 8], phase_ends)
        loop = magnitude * np.exp(1j * np.radians(phase))
        pm, unity, dc = measure.phase_margin(freq, loop)
        assert pm == pytest.approx(expected_pm, abs=0.05)
        assert unity == pytest.approx(expected_unity, rel=1e-3)
        assert dc == pytest.approx(100.0, rel=1e-9)


def test_phase_margin_no_crossing_and_sign():
    freq = np.logspace(0, 9, 901)
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(freq, two_pole_loop(freq, dc_gain=0.5))
    with pytest.raises(ValueError, match="never crosses"):
        measure.phase_margin(freq[:300], two_pole_loop(freq[:300]))
    with pytest.raises(ValueError, match="near 0 deg"):
        measure.phase_margin(freq, two_pole_loop(freq, sign=-1.0))
    with pytest.raises(ValueError, match="increasing"):
        measure.phase_margin(freq[::-1], two_pole_loop(freq))
    with pytest.raises(ValueError, match="non-finite"):
        loop = two_pole_loop(freq)
        loop[5] = np.nan
        measure.phase_margin(freq, loop)


# Tian's method

def probe_runs(freq, g1, c1, g2, c2, gm_forward, gm_reverse, flipped=False):
    """AC node values of both runs for a loop broken between x and y.

    Node x has g1 || c1 and a transconductor drawing gm_forward * v(y) from
    it; node y has g2 || c2 and one drawing gm_reverse * v(x). Unknowns are
    v(x), v(y) and the vtest branch current (from its + node through it).
    Normal probe: vtest y x, itest into x, v(x) is read.
    Flipped probe: vtest x y, itest into y, v(y) is read.
    """
    results = {"v1": [], "i1": [], "v2": [], "i2": []}
    for f in freq:
        y1 = g1 + 2j * np.pi * f * c1
        y2 = g2 + 2j * np.pi * f * c2
        if not flipped:
            matrix = np.array([[y1, gm_forward, -1], [gm_reverse, y2, 1], [-1, 1, 0]])
            read = 0
            inject = 0
        else:
            matrix = np.array([[y1, gm_forward, 1], [gm_reverse, y2, -1], [1, -1, 0]])
            read = 1
            inject = 1
        for run in (1, 2):
            rhs = np.zeros(3, dtype=complex)
            if run == 1:
                rhs[2] = 1.0
            else:
                rhs[inject] = 1.0
            solution = np.linalg.solve(matrix, rhs)
            results[f"v{run}"].append(solution[read])
            results[f"i{run}"].append(solution[2])
    return {key: np.array(value) for key, value in results.items()}


def analytic_loop(freq, g1, c1, g2, c2, gm_forward, gm_reverse):
    # closing the break merges x and y into one node of admittance
    # y1 + y2 + gm_forward + gm_reverse, against y1 + y2 with both
    # transconductors off, so 1 + T = that ratio
    y1 = g1 + 2j * np.pi * freq * c1
    y2 = g2 + 2j * np.pi * freq * c2
    return (gm_forward + gm_reverse) / (y1 + y2)


TIAN_FREQ = np.array([1e3, 1e6, 30e6, 300e6, 3e9])
UNILATERAL = dict(g1=1 / 200e3, c1=1e-12, g2=1 / 50e3, c2=0.3e-12,
                  gm_forward=1e-3, gm_reverse=0.0)
BIDIRECTIONAL = dict(g1=1 / 200e3, c1=1e-12, g2=1 / 50e3, c2=0.3e-12,
                     gm_forward=1e-3, gm_reverse=0.2e-3)


@pytest.mark.parametrize("circuit", [UNILATERAL, BIDIRECTIONAL])
@pytest.mark.parametrize("flipped", [False, True])
def test_tian_matches_analytic_loop(circuit, flipped):
    runs = probe_runs(TIAN_FREQ, flipped=flipped, **circuit)
    loop = measure.tian_loop_gain(runs["v1"], runs["i1"], runs["v2"], runs["i2"])
    expected = analytic_loop(TIAN_FREQ, **circuit)
    assert np.allclose(loop, expected, rtol=1e-9, atol=0)

    # unilateral at DC: 1 mS times 200k || 50k = 40
    if circuit is UNILATERAL:
        assert loop[0].real == pytest.approx(40.0, rel=1e-3)


@pytest.mark.parametrize("circuit", [UNILATERAL, BIDIRECTIONAL])
def test_naive_voltage_break_is_wrong(circuit):
    # -v(x)/v(y) in the voltage run ignores the loading by y, so it is off
    runs = probe_runs(TIAN_FREQ, **circuit)
    naive = -runs["v1"] / (runs["v1"] + 1.0)
    expected = analytic_loop(TIAN_FREQ, **circuit)
    assert np.all(np.abs(naive - expected) > 0.2 * np.abs(expected))


def test_tian_feeds_phase_margin():
    # unilateral loop: T = 1 mS * (z1 || z2), a single pole at
    # (g1 + g2) / (2 pi (c1 + c2)), so the margin is close to 90 deg
    freq = np.logspace(2, 10, 801)
    runs = probe_runs(freq, **UNILATERAL)
    loop = measure.tian_loop_gain(runs["v1"], runs["i1"], runs["v2"], runs["i2"])
    pm, unity, dc = measure.phase_margin(freq, loop)
    assert dc == pytest.approx(40.0, rel=1e-3)
    assert unity == pytest.approx(1e-3 / (2 * np.pi * 1.3e-12), rel=2e-3)
    assert pm == pytest.approx(91.4, abs=0.2)


def test_tian_bad_input():
    with pytest.raises(ValueError, match="length"):
        measure.tian_loop_gain([1, 2], [1, 2], [1, 2], [1])
    with pytest.raises(ValueError, match="non-finite"):
        measure.tian_loop_gain([np.nan], [1], [1], [1])
    with pytest.raises(ValueError, match="at least"):
        measure.tian_loop_gain([], [], [], [])


# gain segments and spare

def test_gain_segments_unsorted_staircase():
    v = np.array([-0.25, -0.125, 0.0, 0.125, 0.25])
    slopes = np.array([100.0, 120.0, 140.0, 90.0])
    f = 433e6 + np.concatenate(([0.0], np.cumsum(slopes * 1e6 * 0.125))) - 30e6
    order = np.array([3, 0, 4, 2, 1])
    assert measure.gain_segments(v[order], f[order]) == pytest.approx(slopes, rel=1e-9)
    falling = measure.gain_segments(v[order], -f[order])
    assert falling == pytest.approx(-slopes, rel=1e-9)


def test_gain_segments_bad_input():
    with pytest.raises(ValueError, match="repeat"):
        measure.gain_segments([0.0, 0.1, 0.1], [1e8, 2e8, 3e8])
    with pytest.raises(ValueError, match="at least 2"):
        measure.gain_segments([0.0], [1e8])
    with pytest.raises(ValueError, match="length"):
        measure.gain_segments([0.0, 0.1, 0.2], [1e8, 2e8])
    with pytest.raises(ValueError, match="non-finite"):
        measure.gain_segments([0.0, np.inf], [1e8, 2e8])


def test_spare_both_ends_both_orders():
    low, high = 400e6, 470e6
    assert measure.spare_pct(low, high, 433e6) == pytest.approx(100 * 33 / 70)
    assert measure.spare_pct(low, high, 404e6) == pytest.approx(100 * 4 / 70)
    assert measure.spare_pct(low, high, 467e6) == pytest.approx(100 * 3 / 70)
    assert measure.spare_pct(low, high, 390e6) == pytest.approx(-100 * 10 / 70)
    assert measure.spare_pct(low, high, 485e6) == pytest.approx(-100 * 15 / 70)
    with pytest.raises(ValueError, match="must exceed"):
        measure.spare_pct(high, low, 433e6)
    with pytest.raises(ValueError, match="must exceed"):
        measure.spare_pct(low, low, 433e6)
    with pytest.raises(ValueError, match="finite"):
        measure.spare_pct(low, high, math.nan)


# phase noise

def test_isf_rms_ring():
    # sqrt(2 pi^2 / (3 * 0.75^3 * 4^3)) = sqrt(19.7392 / 81) = 0.49365
    assert measure.isf_rms_ring(4) == pytest.approx(0.49365, rel=1e-4)
    assert measure.isf_rms_ring(8) / measure.isf_rms_ring(4) == pytest.approx(2 ** -1.5)
    with pytest.raises(ValueError):
        measure.isf_rms_ring(1)


def test_phase_noise_isf_hand_value():
    # 4 stages, Gamma_rms 0.5, 1e-23 A^2/Hz at each node, 30 fF * 0.5 V
    # = 15 fC, 500 kHz. Differential: 1e-23 / 2 per stage, so
    # 4 * 0.25 * 5e-24 / (2 * (15e-15)^2 * (2 pi 5e5)^2)
    # = 5e-24 / 4.4413e-15 = 1.1258e-9, that is -89.485 dBc/Hz
    value = measure.phase_noise_isf(1e-23, 0.5, 30e-15 * 0.5, 500e3, 4)
    assert value == pytest.approx(-89.485, abs=0.01)
    single = measure.phase_noise_isf(1e-23, 0.5, 15e-15, 500e3, 4, differential=False)
    assert single - value == pytest.approx(10 * math.log10(2), abs=1e-9)
    double_offset = measure.phase_noise_isf(1e-23, 0.5, 15e-15, 1e6, 4)
    assert value - double_offset == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_phase_noise_isf_bad_input():
    with pytest.raises(ValueError, match="positive"):
        measure.phase_noise_isf(0.0, 0.5, 15e-15, 500e3, 4)
    with pytest.raises(ValueError, match="finite"):
        measure.phase_noise_isf(1e-23, math.nan, 15e-15, 500e3, 4)
    with pytest.raises(ValueError, match="stages"):
        measure.phase_noise_isf(1e-23, 0.5, 15e-15, 500e3, 1)


# windows and code sweeps

def test_window_and_peak_to_peak():
    t = jittered_time(20e-9, 5e-12)
    v = np.where(t < 10e-9, 0.3, 0.8) * np.sin(2 * np.pi * 433e6 * t)
    assert measure.peak_to_peak(t, v, 1e-9, 9e-9) == pytest.approx(0.6, rel=1e-3)
    assert measure.peak_to_peak(t, v, 11e-9, 19e-9) == pytest.approx(1.6, rel=1e-3)
    inside, _ = measure.window(t, v, 2e-9, 3e-9)
    assert inside.min() >= 2e-9 and inside.max() <= 3e-9


def test_window_bad_input():
    t = np.linspace(0.0, 1e-9, 11)
    with pytest.raises(ValueError, match="after start"):
        measure.window(t, t, 0.5e-9, 0.5e-9)
    with pytest.raises(ValueError, match="fewer than 2"):
        measure.window(t, t, 0.51e-9, 0.59e-9)
    with pytest.raises(ValueError, match="finite"):
        measure.peak_to_peak(t, t, math.nan, 1e-9)


def two_code_sweep():
    # code 0 at 300 MHz with a 400 mV ring swing for 40 ns, code 1 at 320 MHz
    # with 500 mV, the ring node a sine about 0.9 V
    t = jittered_time(80e-9, 2e-12)
    first = t < 40e-9
    clock = np.where(first, square_wave(t, 1 / 300e6, 0.5), square_wave(t, 1 / 320e6, 0.5))
    swing = np.where(first, 0.4, 0.5)
    frequency = np.where(first, 300e6, 320e6)
    ring = 0.9 + swing / 2 * np.sin(2 * np.pi * frequency * t)
    return t, clock, ring


def test_steady_oscillation_in_each_window():
    t, clock, ring = two_code_sweep()
    for (start, stop), (expected_f, expected_swing) in [
            ((10e-9, 40e-9), (300e6, 0.4)), ((50e-9, 80e-9), (320e6, 0.5))]:
        frequency, swing = measure.steady_oscillation(t, clock, ring, 0.6, start, stop, 6)
        assert frequency == pytest.approx(expected_f, rel=1e-4)
        assert swing == pytest.approx(expected_swing, rel=1e-2)


def test_steady_oscillation_fails_without_one():
    t, clock, ring = two_code_sweep()
    stopped = np.where(t > 45e-9, 1.2, clock)
    with pytest.raises(ValueError, match="crossing"):
        measure.steady_oscillation(t, stopped, ring, 0.6, 50e-9, 80e-9, 6)
    with pytest.raises(ValueError, match="rising crossings"):
        measure.steady_oscillation(t, clock, ring, 0.6, 60e-9, 70e-9, 6)
    with pytest.raises(ValueError, match="length"):
        measure.steady_oscillation(t, clock, ring[:-1], 0.6, 50e-9, 80e-9, 6)


SLOT = 70e-9
SETTLE = 40e-9


def slot_sweep(frequencies, swings, lead=1):
    # LEAD slots with a stopped ring (clock low, node flat), then one slot a
    # code at the given frequency and ring swing about 0.9 V
    stop = (lead + len(frequencies)) * SLOT
    t = np.append(jittered_time(stop, 2e-12), stop)
    index = np.clip((t // SLOT).astype(int) - lead, -1, len(frequencies) - 1)
    clock = np.zeros_like(t)
    ring = np.full_like(t, 0.9)
    for code, (frequency, swing) in enumerate(zip(frequencies, swings)):
        inside = index == code
        clock[inside] = square_wave(t, 1 / frequency, 0.5)[inside]
        ring[inside] = 0.9 + swing / 2 * np.sin(2 * np.pi * frequency * t[inside])
    return t, clock, ring


def test_code_slots_reads_each_code_after_the_lead():
    t, clock, ring = slot_sweep([300e6, 320e6, 345e6], [0.40, 0.50, 0.45])
    frequencies, swings, notes = measure.code_slots(t, clock, ring, 0.6, SLOT, SETTLE, 1, 3, 6)
    assert notes == {}
    assert frequencies == pytest.approx([300e6, 320e6, 345e6], rel=1e-4)
    assert swings == pytest.approx([0.40, 0.50, 0.45], rel=1e-2)


def test_code_slots_and_extremes_pick_the_worst_both_orders():
    up = measure.code_slots(*slot_sweep([300e6, 320e6, 325e6], [0.40, 0.50, 0.45]), 0.6, SLOT, SETTLE, 1, 3, 6)
    down = measure.code_slots(*slot_sweep([325e6, 320e6, 300e6], [0.45, 0.50, 0.40]), 0.6, SLOT, SETTLE, 1, 3, 6)
    swing_up, step_up = measure.sweep_extremes(*up[:2])
    swing_down, step_down = measure.sweep_extremes(*down[:2])
    assert swing_up == pytest.approx(0.40, rel=1e-2)
    assert swing_down == pytest.approx(0.40, rel=1e-2)
    assert step_up == pytest.approx(5e6, rel=1e-2)
    assert step_down == pytest.approx(-20e6, rel=1e-2)


def test_code_slots_marks_a_code_without_oscillation():
    t, clock, ring = slot_sweep([300e6, 320e6, 345e6], [0.40, 0.50, 0.45])
    middle = (t >= 2 * SLOT) & (t < 3 * SLOT)
    clock[middle] = 1.2
    frequencies, swings, notes = measure.code_slots(t, clock, ring, 0.6, SLOT, SETTLE, 1, 3, 6)
    assert frequencies[1] is None and swings[1] is None
    assert list(notes) == [1] and "crossing" in notes[1]
    assert measure.sweep_extremes(frequencies, swings) == (0.0, measure.FAILED_STEP)


def test_code_slots_bad_input():
    t, clock, ring = slot_sweep([300e6, 320e6], [0.40, 0.50])
    with pytest.raises(ValueError, match="before the last slot"):
        measure.code_slots(t, clock, ring, 0.6, SLOT, SETTLE, 1, 3, 6)
    cut = t < 2.5 * SLOT
    with pytest.raises(ValueError, match="before the last slot"):
        measure.code_slots(t[cut], clock[cut], ring[cut], 0.6, SLOT, SETTLE, 1, 2, 6)
    with pytest.raises(ValueError, match="inside a slot"):
        measure.code_slots(t, clock, ring, 0.6, SLOT, SLOT, 1, 2, 6)
    with pytest.raises(ValueError, match="lead"):
        measure.code_slots(t, clock, ring, 0.6, SLOT, SETTLE, -1, 2, 6)
    with pytest.raises(ValueError, match="count"):
        measure.code_slots(t, clock, ring, 0.6, SLOT, SETTLE, 1, 0, 6)
    with pytest.raises(ValueError, match="length"):
        measure.code_slots(t, clock, ring[:-1], 0.6, SLOT, SETTLE, 1, 2, 6)
    garbled = clock.copy()
    garbled[10] = math.nan
    with pytest.raises(ValueError, match="non-finite"):
        measure.code_slots(t, garbled, ring, 0.6, SLOT, SETTLE, 1, 2, 6)


def test_least_step_both_orders():
    assert measure.least_step([1.0, 3.0, 4.0, 8.0]) == pytest.approx(1.0)
    assert measure.least_step([1.0, 2.0, 5.0, 8.0]) == pytest.approx(1.0)
    assert measure.least_step([1.0, 4.0, 7.0, 8.0]) == pytest.approx(1.0)
    assert measure.least_step([1.0, 4.0, 3.5, 8.0]) == pytest.approx(-0.5)
    with pytest.raises(ValueError, match="at least 2"):
        measure.least_step([1.0])
    with pytest.raises(ValueError, match="non-finite"):
        measure.least_step([1.0, math.nan, 3.0])


def test_sweep_extremes_picks_the_worst_both_orders():
    frequencies = [300e6, 309e6, 313e6, 322e6]
    assert measure.sweep_extremes(frequencies, [0.40, 0.45, 0.47, 0.50]) == pytest.approx((0.40, 4e6))
    assert measure.sweep_extremes(frequencies[::-1], [0.50, 0.47, 0.45, 0.40]) == pytest.approx((0.40, -9e6))
    assert measure.sweep_extremes([300e6, 304e6, 313e6], [0.5, 0.45, 0.38]) == pytest.approx((0.38, 4e6))


def test_sweep_extremes_fails_a_code_without_oscillation():
    least_swing, least_step = measure.sweep_extremes([300e6, None, 320e6], [0.45, None, 0.46])
    assert least_swing == 0.0
    assert least_step == measure.FAILED_STEP < 0
    with pytest.raises(ValueError, match="without"):
        measure.sweep_extremes([300e6, None], [0.45, 0.46])
    with pytest.raises(ValueError, match="length"):
        measure.sweep_extremes([300e6, 310e6], [0.45])
    with pytest.raises(ValueError, match="at least 2"):
        measure.sweep_extremes([300e6], [0.45])


def test_staircase_frequencies_reads_each_step():
    step = 40e-9
    t = np.linspace(0, 3 * step, 60001)
    rates = (300e6, 400e6, 500e6)
    phase = np.cumsum([rates[min(int(time // step), 2)] for time in t]) * (t[1] - t[0])
    wave = 0.6 + 0.6 * np.sin(2 * np.pi * phase)
    found = measure.staircase_frequencies(t, wave, 0.6, 3, step, 10e-9, 8)
    assert found == pytest.approx(rates, rel=1e-3)


def test_staircase_frequencies_names_the_unsteady_step():
    step = 40e-9
    t = np.linspace(0, 2 * step, 40001)
    wave = np.where(t < step, 0.6 + 0.6 * np.sin(2 * np.pi * 400e6 * t), 1.2)
    with pytest.raises(ValueError, match="step 2"):
        measure.staircase_frequencies(t, wave, 0.6, 2, step, 10e-9, 8)


# runs at fine controls beyond the span

def steady_run(frequency, swing, stop=80e-9):
    # clock and ring node of one run, a frequency of 0 holding the ring still
    t = jittered_time(stop, 2e-12)
    t = np.append(t[t < stop], stop)
    phase = frequency * t
    return t, 0.6 + 0.6 * np.sin(2 * np.pi * phase), 0.9 + swing / 2 * np.sin(2 * np.pi * phase)


def test_run_oscillation_known_answer():
    found = [measure.run_oscillation(*steady_run(frequency, swing), 0.6, 40e-9, 80e-9, 6)
             for frequency, swing in ((300e6, 0.40), (320e6, 0.45), (330e6, 0.50))]
    frequencies, swings, reasons = map(list, zip(*found))
    assert frequencies == pytest.approx([300e6, 320e6, 330e6], rel=1e-4)
    assert swings == pytest.approx([0.40, 0.45, 0.50], rel=1e-3)
    assert reasons == [None, None, None]
    assert measure.sweep_extremes(frequencies, swings) == pytest.approx((0.40, 10e6), rel=1e-2)


def test_fold_back_fails_in_both_orders():
    # a curve that turns over at either end of the control
    swings = [0.38, 0.45, 0.50, 0.52]
    assert measure.sweep_extremes([310e6, 300e6, 320e6, 335e6], swings) == pytest.approx((0.38, -10e6))
    assert measure.sweep_extremes([300e6, 315e6, 335e6, 323e6], swings[::-1]) == pytest.approx((0.38, -12e6))


def test_run_oscillation_stopped_ring():
    frequency, swing, reason = measure.run_oscillation(*steady_run(0.0, 0.0), 0.6, 40e-9, 80e-9, 6)
    assert frequency is None and swing is None
    assert "crossing" in reason
    _, _, reason = measure.run_oscillation(*steady_run(120e6, 0.45), 0.6, 40e-9, 80e-9, 6)
    assert "rising crossings" in reason
    assert measure.sweep_extremes([300e6, None, 320e6], [0.45, None, 0.5]) == (0.0, measure.FAILED_STEP)


def test_run_oscillation_bad_record():
    t, clock, ring = steady_run(320e6, 0.45, stop=60e-9)
    with pytest.raises(ValueError, match="record ends"):
        measure.run_oscillation(t, clock, ring, 0.6, 40e-9, 80e-9, 6)
    with pytest.raises(ValueError, match="length"):
        measure.run_oscillation(t, clock, ring[:-1], 0.6, 20e-9, 60e-9, 6)
    with pytest.raises(ValueError, match="finite"):
        measure.run_oscillation(t, np.where(t > 30e-9, math.nan, clock), ring, 0.6, 20e-9, 60e-9, 6)


RECORD = "lead = 6E-08\nstop = 9.6E-08\n" + "".join(
    f"level = {level}\n" for level in (-0.7, -0.5, -0.25, 0, 0.25, 0.5, 0.7))


def test_read_points(tmp_path):
    levels, lead, stop = measure.read_points(write(tmp_path / "points.txt", RECORD))
    assert levels == [-0.7, -0.5, -0.25, 0.0, 0.25, 0.5, 0.7]
    assert lead == pytest.approx(60e-9) and stop == pytest.approx(96e-9)


@pytest.mark.parametrize("text, message", [
    (RECORD.replace("lead =", "lead"), "not a point record line"),
    (RECORD + "span = 3.6E-08\n", "not a point record line"),
    (RECORD.replace("level = 0\n", "level = zero\n"), "must be a number"),
    (RECORD.replace("level = 0\n", "level = nan\n"), "finite"),
    (RECORD + "stop = 9.6E-08\n", "2 times"),
    (RECORD.replace("lead = 6E-08\n", ""), "0 times"),
    (RECORD.replace("lead = 6E-08", "lead = 1E-07"), "not before stop"),
    ("lead = 6E-08\nstop = 9.6E-08\nlevel = 0.7\n", "at least 2"),
    (RECORD.replace("level = -0.25\n", "level = 0.25\n"), "do not rise"),
    ("", "0 times"),
])
def test_read_points_garbled(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        measure.read_points(write(tmp_path / "points.txt", text))


def test_read_points_missing(tmp_path):
    with pytest.raises(ValueError, match="does not exist"):
        measure.read_points(tmp_path / "absent.txt")
