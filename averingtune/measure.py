"""Waveform and small-signal measurements for the VCO benches.

Units are SI unless a name says otherwise. Bad input, and a quantity that
is not in the data, raise ValueError.
"""

import math
from pathlib import Path

import numpy as np

EDGES = ("rise", "fall")


def _count(name, value, least=1):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < least:
        raise ValueError(f"{name} must be at least {least}, got {value}")
    return int(value)


def _number(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} must be finite, got {number}")
    if positive and number <= 0.0:
        raise ValueError(f"{name} must be positive, got {number}")
    return number


def _vector(name, values, least=1, complex_values=False):
    kind = complex if complex_values else float
    try:
        array = np.asarray(values, dtype=kind)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < least:
        raise ValueError(f"{name} needs at least {least} points, got {array.size}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def _waveform(t, v):
    t = _vector("t", t, least=2)
    v = _vector("v", v, least=2)
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if np.any(np.diff(t) < 0.0):
        raise ValueError("t must not decrease")
    return t, v


# wrdata files

def _layouts(vectors, complex_values):
    # column count of each layout; with one vector two pairs of layouts
    # share a count, but each pair is read the same way
    layouts = {}
    for single in (False, True):
        for is_complex in (False, True):
            if complex_values is not None and is_complex != complex_values:
                continue
            width = 2 if is_complex else 1
            columns = 1 + width * vectors if single else (1 + width) * vectors
            layouts.setdefault(columns, (single, is_complex))
    return layouts


def read_wrdata(path, names, complex_values=None):
    """Read a table written by the ngspice `wrdata` command.

    Two layouts are accepted. By default ngspice repeats the scale in front
    of every vector (x, y1, x, y2, ...). With `set wr_singlescale` the scale
    is written once (x, y1, y2, ...). A complex vector (AC analysis) takes
    two columns, real part then imaginary part, behind its scale. The layout
    is recognised from the column count and the number of names. Pass
    complex_values=True or False to insist on complex or real vectors. A
    header line from `set wr_vecnames` is skipped. The names only label the
    columns in the order they were written and are not compared with the
    header.

    Returns (x, data) where x is the scale and data maps each name to its
    vector (complex for AC data). The file must hold one block, so a file
    with blank lines between rows (a nested sweep) is refused, as are rows
    of the wrong width, non-numeric or non-finite fields, and repeated
    scale columns that disagree.
    """
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names:
        raise ValueError("at least one vector name is needed")
    if len(set(names)) != len(names):
        raise ValueError(f"vector names repeat: {names}")

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"wrdata file {path} does not exist")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"wrdata file {path} is empty")

    rows = []
    header = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            raise ValueError(f"{path}:{number}: blank line inside the data (more than one block)")
        values = []
        for field in fields:
            try:
                values.append(float(field))
            except ValueError:
                values.append(None)
        if all(value is None for value in values) and number == 1:
            header = fields
            continue
        if any(value is None for value in values):
            raise ValueError(f"{path}:{number}: non-numeric field in {line.strip()!r}")
        if rows and len(values) != len(rows[0]):
            raise ValueError(
                f"{path}:{number}: {len(values)} columns where earlier rows have {len(rows[0])}")
        rows.append(values)
    if not rows:
        raise ValueError(f"wrdata file {path} holds no data rows")

    table = np.array(rows, dtype=float)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0])
        raise ValueError(f"{path}: non-finite value in data row {bad + 1}")
    columns = table.shape[1]
    if header is not None and len(header) != columns:
        raise ValueError(f"{path}: header has {len(header)} names for {columns} columns")

    layouts = _layouts(len(names), complex_values)
    if columns not in layouts:
        expected = ", ".join(str(count) for count in sorted(layouts))
        raise ValueError(
            f"{path}: {columns} columns do not fit {len(names)} vectors "
            f"(expected one of {expected})")
    single, is_complex = layouts[columns]

    width = 2 if is_complex else 1
    x = table[:, 0].copy()
    data = {}
    for index, name in enumerate(names):
        if single:
            first = 1 + width * index
        else:
            start = (1 + width) * index
            if not np.array_equal(table[:, start], x):
                raise ValueError(f"{path}: scale column of {name} differs from the first scale")
            first = start + 1
        if is_complex:
            data[name] = table[:, first] + 1j * table[:, first + 1]
        else:
            data[name] = table[:, first].copy()
    return x, data


# point records

POINT_NAMES = ("lead", "stop", "level")


def read_points(path):
    """Control levels and measured window of the runs that a deck recorded.

    The record holds "lead = L" and "stop = S" once each and "level = V"
    for every run, in rising order, so that a fall of frequency from one
    level to the next reads as a negative step. Each run is measured from
    L to its end at S. Returns (levels, lead, stop).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"point record {path} does not exist")
    found = {name: [] for name in POINT_NAMES}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in found:
            raise ValueError(f"{path}:{number}: not a point record line: {line.strip()!r}")
        found[name].append(_number(f"{path}:{number}: {name}", value.strip()))
    for name in ("lead", "stop"):
        if len(found[name]) != 1:
            raise ValueError(f"{path}: {name} is given {len(found[name])} times, not once")
    lead = found["lead"][0]
    stop = found["stop"][0]
    if not 0.0 <= lead < stop:
        raise ValueError(f"{path}: lead {lead:g} s is not before stop {stop:g} s")
    levels = found["level"]
    if len(levels) < 2:
        raise ValueError(f"{path}: at least 2 levels are needed, got {len(levels)}")
    if any(later <= earlier for earlier, later in zip(levels, levels[1:])):
        raise ValueError(f"{path}: levels do not rise from run to run: {levels}")
    return levels, lead, stop


# transient waveforms

def crossings(t, v, level, edge):
    """Times where v crosses level on a rising or falling edge.

    edge is "rise" or "fall". Each time is linearly interpolated between
    the two samples around the crossing. A sample exactly at the level
    counts as above it. Raises when there is no such crossing.
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    if edge not in EDGES:
        raise ValueError(f"edge must be 'rise' or 'fall', got {edge!r}")

    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if index.size == 0:
        raise ValueError(f"no {edge} crossing of {level} V")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def _last_rises(t, v, level, periods):
    periods = _count("periods", periods)
    rises = crossings(t, v, level, "rise")
    if rises.size < periods + 1:
        raise ValueError(
            f"{periods} periods need {periods + 1} rising crossings, found {rises.size}")
    rises = rises[-periods - 1:]

    # a glitch through the level splits a period in two
    lengths = np.diff(rises)
    typical = np.median(lengths)
    if typical <= 0.0 or np.any(np.abs(lengths - typical) > 0.25 * typical):
        raise ValueError(
            "a period in the window is more than 25% off the median period "
            "(glitch, or no steady oscillation)")
    return rises


def frequency(t, v, level, periods):
    """Mean frequency in Hz over the last `periods` full periods.

    The periods run between rising crossings of level. Every one of them
    must lie within 25% of their median, otherwise the waveform is taken
    as glitched and the function raises.
    """
    rises = _last_rises(t, v, level, periods)
    return float((rises.size - 1) / (rises[-1] - rises[0]))


def period_window(t, v, level, periods):
    """Start and end of the last `periods` full periods of v, between rising crossings.

    The periods are checked as in frequency. Returns (start, stop).
    """
    rises = _last_rises(t, v, level, periods)
    return float(rises[0]), float(rises[-1])


def mean_over(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule.

    y is taken as linear between its samples, and is interpolated at start
    and stop, which must lie inside the waveform.
    """
    t, y = _waveform(t, y)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"stop ({stop}) must come after start ({start})")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"the window {start:.4e} to {stop:.4e} s is not inside the waveform")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2.0) / (stop - start))


def output_levels(t, v, level, periods):
    """Settled low and high output levels over the last `periods` periods.

    The window between the first and last of the last periods + 1 rising
    crossings is resampled on a uniform grid, and each level is the median
    of the samples on its side of `level`, so edge overshoot and ringing
    do not count as swing. Returns (low, high).
    """
    t, v = _waveform(t, v)
    level = _number("level", level)
    rises = _last_rises(t, v, level, periods)
    grid = np.linspace(rises[0], rises[-1], 200 * (rises.size - 1) + 1)
    samples = np.interp(grid, t, v)
    above = samples >= level
    if above.all() or not above.any():
        raise ValueError("the waveform never spends time on both sides of the level")
    return float(np.median(samples[~above])), float(np.median(samples[above]))


def duty_cycle(t, v, level, periods):
    """Percent of time above level over the last `periods` full periods.

    Each period runs from a rising crossing to the next one. As in
    frequency, the periods must lie within 25% of their median, and each
    must hold exactly one falling crossing.
    """
    rises = _last_rises(t, v, level, periods)
    falls = crossings(t, v, level, "fall")

    high = 0.0
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(
                f"period starting at {start:.4e} s holds {inside.size} falling crossings")
        high += inside[0] - start
    return float(100.0 * high / (rises[-1] - rises[0]))


def settling_time(t, v, level, t_start, tolerance=0.01, final_periods=5):
    """Time from t_start until the period has settled.

    The periods are taken between rising crossings after t_start. The final
    period is the mean of the last final_periods of them, and a period is
    settled when it lies within tolerance (a fraction) of the final period.
    The result is the time from t_start to the start of the first period
    after which every period is settled. Raises when there are too few
    periods, or when an unsettled period falls among the last final_periods
    (the run never settles).
    """
    t_start = _number("t_start", t_start)
    tolerance = _number("tolerance", tolerance, positive=True)
    final_periods = _count("final_periods", final_periods)

    rises = crossings(t, v, level, "rise")
    rises = rises[rises >= t_start]
    periods = np.diff(rises)
    if periods.size < final_periods + 1:
        raise ValueError(
            f"{periods.size} periods after t_start, at least {final_periods + 1} needed")
    if np.any(periods <= 0.0):
        raise ValueError("rising crossings do not advance in time")

    final = periods[-final_periods:].mean()
    unsettled = np.flatnonzero(np.abs(periods - final) > tolerance * final)
    if unsettled.size == 0:
        return float(rises[0] - t_start)
    last = unsettled[-1]
    if last >= periods.size - final_periods:
        raise ValueError(
            f"period {last} of {periods.size} is off the final period by more than "
            f"{100 * tolerance:g}%: the run never settles")
    return float(rises[last + 1] - t_start)


def window(t, v, start, stop):
    """The samples of v from start to stop, both ends included."""
    t, v = _waveform(t, v)
    start = _number("start", start)
    stop = _number("stop", stop)
    if stop <= start:
        raise ValueError(f"stop ({stop}) must come after start ({start})")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 samples between {start:.4e} and {stop:.4e} s")
    return t[inside], v[inside]


def staircase_frequencies(t, v, level, count, step, lead, periods):
    """Frequency of each of COUNT steps of a control staircase, STEP long.

    Each step is measured from LEAD after its start to its end. A step without
    a steady oscillation raises ValueError, naming the step from 1.
    """
    found = []
    for index in range(_count("count", count)):
        t_step, v_step = window(t, v, index * step + lead, (index + 1) * step)
        try:
            found.append(frequency(t_step, v_step, level, periods))
        except ValueError as error:
            raise ValueError(f"step {index + 1}: {error}") from None
    return found


def peak_to_peak(t, v, start, stop):
    """Peak-to-peak of v between start and stop, from its samples."""
    return float(np.ptp(window(t, v, start, stop)[1]))


def steady_oscillation(t, clock, node, level, start, stop, periods):
    """Frequency and swing of an oscillation inside one window.

    The frequency is that of clock over its last `periods` full periods
    before stop, with the checks of frequency. The swing is the
    peak-to-peak of node over the same periods. Returns (frequency, swing)
    and raises when the window holds no steady oscillation.
    """
    t, clock = _waveform(t, clock)
    _, node = _waveform(t, node)
    t_window, clock_window = window(t, clock, start, stop)
    rises = _last_rises(t_window, clock_window, level, periods)
    return float((rises.size - 1) / (rises[-1] - rises[0])), peak_to_peak(t, node, rises[0], rises[-1])


def run_oscillation(t, clock, node, level, start, stop, periods):
    """Frequency and swing of one run, measured as steady_oscillation does.

    The record must reach stop. A run without a steady oscillation gives
    None as its frequency and swing, and the reason as the third value,
    which is None for a steady run. Returns (frequency, swing, reason).
    """
    t, clock = _waveform(t, clock)
    _, node = _waveform(t, node)
    stop = _number("stop", stop)
    if t[-1] < stop * (1.0 - 1e-6):
        raise ValueError(f"the record ends at {t[-1]:.4e} s, before the run's stop at {stop:.4e} s")
    try:
        rate, swing = steady_oscillation(t, clock, node, level, start, stop, periods)
    except ValueError as error:
        return None, None, str(error)
    return rate, swing, None


# code sweeps

# least step of a sweep where a code has no steady oscillation
FAILED_STEP = -100e6


def code_slots(t, clock, node, level, slot, settle, lead, count, periods):
    """Frequency and swing in each of COUNT code slots after LEAD settling slots.

    Slot k (from 0) runs from k * slot to (k + 1) * slot. Code i (from 0)
    holds slot lead + i, and is measured by steady_oscillation from SETTLE
    after the start of its slot to its end, over `periods` periods. A code
    without a steady oscillation gives None for both its frequency and its
    swing, and its reason in notes. Returns (frequencies, swings, notes),
    where notes maps the code's index to the reason. Raises when the
    waveform ends before the last slot or the timing is not consistent.
    """
    t, clock = _waveform(t, clock)
    _, node = _waveform(t, node)
    slot = _number("slot", slot, positive=True)
    settle = _number("settle", settle)
    if not 0.0 <= settle < slot:
        raise ValueError(f"settle ({settle}) must lie inside a slot of {slot} s")
    lead = _count("lead", lead, least=0)
    count = _count("count", count)
    end = (lead + count) * slot
    if t[-1] < end * (1.0 - 1e-9):
        raise ValueError(f"the waveform ends at {t[-1]:.4e} s, before the last slot ends at {end:.4e} s")

    frequencies, swings, notes = [], [], {}
    for index in range(count):
        start = (lead + index) * slot
        try:
            frequency, swing = steady_oscillation(t, clock, node, level, start + settle, start + slot, periods)
        except ValueError as error:
            notes[index] = str(error)
            frequency = swing = None
        frequencies.append(frequency)
        swings.append(swing)
    return frequencies, swings, notes


def least_step(values):
    """Smallest change between neighbouring values, negative where one falls."""
    values = _vector("values", values, least=2)
    return float(np.min(np.diff(values)))


def sweep_extremes(frequencies, swings):
    """Least swing and least frequency step over a code sweep, in code order.

    A code without a steady oscillation is None in both lists. It makes the
    least swing 0 and the least step FAILED_STEP, so both fail their rows
    and neither is left out. Returns (least_swing, least_step).
    """
    frequencies = list(frequencies)
    swings = list(swings)
    if len(frequencies) != len(swings):
        raise ValueError(f"frequencies and swings differ in length ({len(frequencies)} and {len(swings)})")
    if len(frequencies) < 2:
        raise ValueError(f"a sweep needs at least 2 codes, got {len(frequencies)}")
    for frequency, swing in zip(frequencies, swings):
        if (frequency is None) != (swing is None):
            raise ValueError("a code has a frequency without a swing, or a swing without a frequency")
    if any(frequency is None for frequency in frequencies):
        return 0.0, FAILED_STEP
    swing = _vector("swings", swings, least=2)
    return float(swing.min()), least_step(frequencies)


# loop gain

def phase_margin(freq, loop_gain):
    """Phase margin, unity-gain frequency and DC gain of a loop.

    loop_gain is the return ratio T(jw) of the loop: the closed loop is
    1 + T, so a stable negative-feedback loop has T = A*beta real and
    positive at low frequency, with its phase starting near 0 deg and
    falling. The phase is unwrapped from the lowest frequency and the
    margin at a unity crossing is 180 deg plus the phase there. Magnitude
    (in dB) and phase are interpolated linearly in log frequency.

    Returns (pm_deg, unity_freq, dc_gain). Where |T| crosses 1 more than
    once, the crossing with the smallest margin is returned. dc_gain is
    |T| at the first frequency. The sweep must start below the loop's
    first pole. Raises when |T| never crosses 1, and when the phase at the
    first frequency is beyond +-90 deg (positive feedback, or T given with
    the opposite sign).
    """
    freq = _vector("freq", freq, least=2)
    gain = _vector("loop_gain", loop_gain, least=2, complex_values=True)
    if freq.size != gain.size:
        raise ValueError(f"freq and loop_gain differ in length ({freq.size} and {gain.size})")
    if np.any(freq <= 0.0) or np.any(np.diff(freq) <= 0.0):
        raise ValueError("freq must be positive and strictly increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0.0):
        raise ValueError("loop_gain is zero at some frequency")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise ValueError(
            f"loop gain phase is {phase[0]:.1f} deg at the first frequency, "
            "expected near 0 deg for negative feedback")

    decibel = 20.0 * np.log10(magnitude)
    above = decibel >= 0.0
    index = np.flatnonzero(above[:-1] != above[1:])
    if index.size == 0:
        raise ValueError(
            f"|T| never crosses 1 (from {magnitude.min():.3g} to {magnitude.max():.3g})")

    fraction = -decibel[index] / (decibel[index + 1] - decibel[index])
    log_freq = np.log10(freq)
    unity = 10.0 ** (log_freq[index] + fraction * (log_freq[index + 1] - log_freq[index]))
    margins = 180.0 + phase[index] + fraction * (phase[index + 1] - phase[index])
    worst = int(np.argmin(margins))
    return float(margins[worst]), float(unity[worst]), float(magnitude[0])


def tian_loop_gain(v_voltage_run, i_voltage_run, v_current_run, i_current_run):
    """Return ratio T of a loop from the two AC runs of Tian's method.

    Tian et al., "Striving for small-signal stability", IEEE Circuits and
    Devices Magazine, 2001. The loop stays closed at DC and is probed at
    one break point between nodes x and y:

        vtest y x dc 0 ac {voltage run}
        itest 0 x dc 0 ac {current run}

    so v(y) - v(x) equals the test voltage and itest pushes its current
    into x. In the voltage run vtest has AC 1 and itest AC 0, in the
    current run vtest has AC 0 and itest AC 1. Each run gives the complex
    AC values of v(x) and of i(vtest), the ngspice branch current (from y
    through vtest into x).
    With the return ratio's sign (positive for negative feedback, the
    convention of phase_margin),

        Q = 2 (i1 v2 - v1 i2) - v1 - i2,    T = Q / (1 - Q)

    where 1 is the voltage run and 2 the current run. Because the current
    source and the measured node sit at the same terminal of vtest, the
    probe may face either way round the loop. The result equals
    (forward + reverse transmission) / (sum of the admittances at the two
    sides), so loading on both sides and transmission in both directions
    through the break are accounted for. All loops must pass through the
    break point.
    """
    v1 = _vector("v_voltage_run", v_voltage_run, complex_values=True)
    i1 = _vector("i_voltage_run", i_voltage_run, complex_values=True)
    v2 = _vector("v_current_run", v_current_run, complex_values=True)
    i2 = _vector("i_current_run", i_current_run, complex_values=True)
    if not v1.size == i1.size == v2.size == i2.size:
        raise ValueError("the four run vectors differ in length")

    q = 2.0 * (i1 * v2 - v1 * i2) - v1 - i2
    if np.any(q == 1.0):
        raise ValueError("loop gain is infinite at some frequency (Q = 1)")
    return q / (1.0 - q)


# tuning

def gain_segments(v, f):
    """Incremental gain in MHz/V between adjacent control voltages.

    v and f are the control voltages of a staircase (in any order) and the
    frequencies measured on them. The points are sorted by v and one gain
    is returned for each adjacent pair, in order of rising v.
    """
    v = _vector("v", v, least=2)
    f = _vector("f", f, least=2)
    if v.size != f.size:
        raise ValueError(f"v and f differ in length ({v.size} and {f.size})")
    order = np.argsort(v, kind="stable")
    v = v[order]
    f = f[order]
    step = np.diff(v)
    if np.any(step == 0.0):
        raise ValueError("control voltages repeat")
    return np.diff(f) / step / 1e6


def spare_pct(f_low, f_high, f_target):
    """Smaller of the two margins around f_target, in percent of the span.

    The margins are f_target - f_low and f_high - f_target over
    f_high - f_low. The result is negative when the target lies outside.
    """
    f_low = _number("f_low", f_low)
    f_high = _number("f_high", f_high)
    f_target = _number("f_target", f_target)
    if f_high <= f_low:
        raise ValueError(f"f_high ({f_high}) must exceed f_low ({f_low})")
    span = f_high - f_low
    return 100.0 * min(f_target - f_low, f_high - f_target) / span


# phase noise

def isf_rms_ring(stages, eta=0.75):
    """Approximate rms impulse sensitivity of a ring oscillator node.

    Gamma_rms = sqrt(2 pi^2 / (3 eta^3 N^3)) from Hajimiri, Limotyrakis
    and Lee, "Jitter and phase noise in ring oscillators", IEEE JSSC 1999.
    It is an approximation for rings with equal stages, where eta (about
    0.75) relates the rise time to the stage delay. A simulated ISF
    should replace it where one is available.
    """
    stages = _count("stages", stages, least=2)
    eta = _number("eta", eta, positive=True)
    return math.sqrt(2.0 * math.pi ** 2 / (3.0 * eta ** 3 * stages ** 3))


def phase_noise_isf(noise_density, isf_rms, q_max, offset, stages, differential=True):
    """Phase noise estimate in dBc/Hz from the impulse sensitivity function.

    Hajimiri and Lee, "A general theory of phase noise in electrical
    oscillators", IEEE JSSC 1998, for a ring of N equal stages with
    uncorrelated white noise:

        L(df) = 10 log10( N Gamma_rms^2 (i_n^2/df_bin)
                          / (2 q_max^2 (2 pi df)^2) )

    noise_density is the white noise current at one stage output node in
    A^2/Hz, single-sided as ngspice .noise reports it (4kT/R for a
    resistor), which is the convention of the formula. L is single-sideband
    relative to the carrier. q_max is C_node * V_swing with C_node the
    capacitance of one output node and V_swing its peak-to-peak swing.

    A differential stage (the default) has two output nodes with this
    density each, and isf_rms is that of its differential output. A charge
    dq on one node moves the differential voltage by dq / C_node, which is
    half as much, relative to its swing of 2 V_swing, as on a single-ended
    node. Each node therefore counts with a quarter of its power, and the
    stage as one source of noise_density / 2 against q_max. A single-ended
    stage (differential=False) counts once with the full density.
    """
    noise_density = _number("noise_density", noise_density, positive=True)
    isf_rms = _number("isf_rms", isf_rms, positive=True)
    q_max = _number("q_max", q_max, positive=True)
    offset = _number("offset", offset, positive=True)
    stages = _count("stages", stages, least=2)

    stage_density = noise_density / 2.0 if differential else noise_density
    ratio = (stages * isf_rms ** 2 * stage_density
             / (2.0 * q_max ** 2 * (2.0 * math.pi * offset) ** 2))
    return 10.0 * math.log10(ratio)
