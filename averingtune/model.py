"""The VCO's frequency law, the fits of its parameters to block runs, and the
comparison of the model with the transistors.

    I_C   = i_u (n_0 + code)
    I_t   = I_t0 + g v_d (1 - k_f (g v_d / I_t0)^2)
            I_t0 = i_f0 + (q_f + f_4 b_2 + f_8 b_3 + f_16 b_4) I_C,  1 / g = 1 / G_d + v_f / I_C
            G_d  = g_0 + g_1 b_0 + g_2 b_1 + g_4 b_2 + g_8 b_3 + g_16 b_4
    s     = 1 + d_4 b_2 + d_8 b_3 + d_16 b_4
    V_sw  = v_th + v_s ln(exp(sqrt((i_d0 + I_t / s) / i_spec)) - 1)
    C_eff = c_0 + c_w (s - 1) + (I_C + I_t) (c_b / I_B + c_d / I_D)
            I_B = I_C - s i_d0,  I_D = s i_d0 + I_t
    v_d is held to the fitted span, -0.25 to 0.25 V
    f     = (I_C + I_t) / (2 N C_eff V_sw)
    K     = (f(code, 0.125 V) - f(code, -0.125 V)) / 0.25 V

b_0 to b_4 are the bits of the code, b_4 the most significant. s is the width
of the load's diode half over its width at code 0, whose coded fingers (and
the fine block's coded floor legs) follow b_2 to b_4, and i_d0 is the diode's
current at the replica's drop at code 0.
"""

import math

import numpy as np

STAGES = 4
CAPACITANCES = ("c_0", "c_b", "c_d", "c_w")
SPAN = (-0.25, 0.25)
BITS = 5
BIT_WEIGHTS = tuple(f"g_{2 ** bit}" for bit in range(BITS))
DEGENERATION = ("g_0",) + BIT_WEIGHTS
# the coded floor and diode fingers follow b_2 to b_4
CODED_BITS = (2, 3, 4)
FLOOR_WEIGHTS = tuple(f"f_{2 ** bit}" for bit in CODED_BITS)
WIDTH_WEIGHTS = tuple(f"d_{2 ** bit}" for bit in CODED_BITS)
FINE = ("i_f0", "q_f") + FLOOR_WEIGHTS + DEGENERATION + ("v_f", "k_f")
DIODE = ("i_spec", "v_th", "v_s") + WIDTH_WEIGHTS
GAIN_CONTROLS = (-0.125, 0.125)


class FitError(ValueError):
    pass


def _checked(name, values, least):
    array = np.asarray(values, dtype=float)
    if array.ndim == 0 or array.size < least:
        raise FitError(f"{name}: {array.size} points, at least {least} needed")
    if not np.all(np.isfinite(array)):
        raise FitError(f"{name}: a value is not a finite number")
    return array


def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-12):
    """Parameters that minimise the sum of squares of residual(parameters)."""
    parameters = np.array(start, dtype=float)
    damping = 1e-3
    error = residual(parameters)
    cost = float(error @ error)
    for _ in range(iterations):
        jacobian = np.empty((error.size, parameters.size))
        for index in range(parameters.size):
            delta = 1e-7 * max(abs(parameters[index]), 1.0)
            moved = parameters.copy()
            moved[index] += delta
            jacobian[:, index] = (residual(moved) - error) / delta
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            step = np.linalg.lstsq(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient, rcond=None)[0]
            trial = parameters + step
            trial_error = residual(trial)
            trial_cost = float(trial_error @ trial_error) if np.all(np.isfinite(trial_error)) else math.inf
            if trial_cost < cost:
                break
            damping *= 4
            if damping > 1e12:
                return parameters
        improvement = cost - trial_cost
        parameters, error, cost = trial, trial_error, trial_cost
        damping = max(damping / 3, 1e-12)
        if improvement <= tolerance * max(cost, 1e-300):
            break
    return parameters


# coarse dac

def fit_dac(codes, currents):
    """i_u and n_0 of I_C = i_u (n_0 + code), from the stage current at each code."""
    codes = _checked("dac codes", codes, 2)
    currents = _checked("dac currents", currents, 2)
    if codes.size != currents.size:
        raise FitError("dac: codes and currents differ in length")
    slope, intercept = np.polyfit(codes, currents, 1)
    if slope <= 0:
        raise FitError("dac: the stage current does not rise with the code")
    return {"i_u": slope, "n_0": intercept / slope}


def coarse_current(p, code):
    return p["i_u"] * (p["n_0"] + np.asarray(code, dtype=float))


# fine block

def code_bits(code):
    """The bits b_0 to b_4 of each code, one row a code."""
    code = np.atleast_1d(np.asarray(code, dtype=float))
    if not np.all(np.isfinite(code)) or np.any(code != np.round(code)):
        raise FitError("code: not a whole number")
    if np.any(code < 0) or np.any(code >= 2 ** BITS):
        raise FitError(f"code: outside 0 to {2 ** BITS - 1}")
    whole = code.astype(int)
    return np.stack([(whole >> bit) & 1 for bit in range(BITS)], axis=-1).astype(float)


def degeneration(p, code):
    """G_d, the degeneration conductance at each code (ring scale)."""
    return p["g_0"] + code_bits(code) @ np.array([p[name] for name in BIT_WEIGHTS])


def floor_share(p, code):
    """q_f plus the coded floor's share of I_C at each code."""
    coded = code_bits(code)[:, list(CODED_BITS)]
    return p["q_f"] + coded @ np.array([p[name] for name in FLOOR_WEIGHTS])


def fine_current(p, code, coarse, vd):
    """I_t at a code, its coarse current I_C and control v_d."""
    quiescent = p["i_f0"] + floor_share(p, code) * coarse
    slope = 1 / (1 / degeneration(p, code) + p["v_f"] / coarse)
    signal = slope * vd
    return quiescent + signal * (1 - p["k_f"] * (signal / quiescent) ** 2)


def fit_fine(code, coarse, vd, current):
    """The fine law's parameters (FINE), from I_t over the code, I_C and v_d.

    The codes must determine every bit weight, so the rows [1, b_0 .. b_4] of
    the distinct codes must have full rank, and one code more is needed for v_f.
    """
    code = _checked("fine codes", code, 7)
    coarse = _checked("fine coarse currents", coarse, 7)
    vd = _checked("fine controls", vd, 7)
    current = _checked("fine currents", current, 7)
    if not code.size == coarse.size == vd.size == current.size:
        raise FitError("fine: the columns differ in length")
    codes = np.unique(code)
    mix = np.column_stack([np.ones(codes.size), code_bits(codes)])
    if codes.size < len(DEGENERATION) + 1 or np.linalg.matrix_rank(mix) < len(DEGENERATION):
        raise FitError(f"fine: codes {codes.astype(int).tolist()} do not determine every bit weight and v_f")
    bits = code_bits(code)
    floor_mix = np.column_stack([np.ones(code.size), coarse, coarse[:, None] * bits[:, list(CODED_BITS)]])
    if np.linalg.matrix_rank(floor_mix) < floor_mix.shape[1]:
        raise FitError(f"fine: codes {codes.astype(int).tolist()} do not determine i_f0, q_f and the floor weights")
    if np.any(coarse <= 0):
        raise FitError("fine: a coarse current is not positive")
    for level in codes:
        if np.unique(vd[code == level]).size < 3:
            raise FitError(f"fine: fewer than three controls at code {int(level)}")

    # start from straight lines at each code, v_f = 0
    quiescent, slopes, levels = [], [], []
    for level in codes:
        at = code == level
        slope, intercept = np.polyfit(vd[at], current[at], 1)
        quiescent.append(intercept)
        slopes.append(slope)
        levels.append(np.mean(coarse[at]))
    levels = np.array(levels)
    coded = code_bits(codes)[:, list(CODED_BITS)]
    floor_start = np.linalg.lstsq(np.column_stack([np.ones(codes.size), levels, levels[:, None] * coded]),
                                  np.array(quiescent), rcond=None)[0]
    weights = np.linalg.lstsq(mix, np.array(slopes), rcond=None)[0]
    scale = np.array([1e-6, 1] + [0.01] * len(FLOOR_WEIGHTS) + [1e-6] * len(DEGENERATION) + [0.1, 0.01])
    start = np.concatenate([floor_start, weights, [0.0, 0.0]]) / scale

    def residual(x):
        p = dict(zip(FINE, x * scale))
        return (fine_current(p, code, coarse, vd) - current) / np.max(np.abs(current))

    found = dict(zip(FINE, levenberg_marquardt(residual, start) * scale))
    negative = [name for name in DEGENERATION + ("v_f",) if found[name] < 0]
    if negative:
        raise FitError(f"fine: {', '.join(negative)} fitted below zero")
    return found


# load diode

def diode_voltage(p, current):
    """Drop of the load's diode half at CURRENT (ring scale)."""
    root = np.sqrt(np.asarray(current, dtype=float) / p["i_spec"])
    return p["v_th"] + p["v_s"] * (root + np.log(-np.expm1(-root)))


def diode_current(p, voltage):
    """Current of the diode half at a drop VOLTAGE, the inverse of diode_voltage."""
    return p["i_spec"] * np.log1p(np.exp((np.asarray(voltage, dtype=float) - p["v_th"]) / p["v_s"])) ** 2


def fit_diode(current, voltage):
    """i_spec, v_th and v_s of the diode law, from its drop over current."""
    current = _checked("diode currents", current, 4)
    voltage = _checked("diode drops", voltage, 4)
    if current.size != voltage.size:
        raise FitError("diode: currents and drops differ in length")
    scale = np.array([1e-6, 0.1, 0.01])
    names = ("i_spec", "v_th", "v_s")
    start = np.array([1e-6, 0.35, 0.06]) / scale

    def residual(x):
        if np.any(x <= 0):
            return np.full(current.size, np.inf)
        return diode_voltage(dict(zip(names, x * scale)), current) - voltage

    return dict(zip(names, levenberg_marquardt(residual, start) * scale))


def fit_width(p, current, voltage):
    """Width of a diode half over the width of the law p, from its drop over current."""
    current = _checked("width currents", current, 2)
    voltage = _checked("width drops", voltage, 2)
    if current.size != voltage.size:
        raise FitError("width: currents and drops differ in length")

    def residual(x):
        if x[0] <= 0:
            return np.full(current.size, np.inf)
        return diode_voltage(p, current / x[0]) - voltage

    return float(levenberg_marquardt(residual, [1.0])[0])


def diode_width(p, code):
    """s, the diode half's width over its width at code 0."""
    coded = code_bits(code)[:, list(CODED_BITS)]
    return 1 + coded @ np.array([p[name] for name in WIDTH_WEIGHTS])


# node capacitance and frequency

def operating_point(p, code, vd):
    """I_C, I_t, V_sw and the diode width s at a code and a control."""
    coarse = coarse_current(p, code)
    fine = fine_current(p, code, coarse, vd)
    width = diode_width(p, code)
    return coarse, fine, diode_voltage(p, p["i_d0"] + fine / width), width


def capacitance_terms(p, coarse, fine, width=1.0):
    """The terms whose weights c_0, c_b, c_d and c_w make C_eff, one column each."""
    total = coarse + fine
    biased = coarse - width * p["i_d0"]
    diode = width * p["i_d0"] + fine
    # the coded fingers' channels load the ring node only while they conduct
    return np.column_stack(np.broadcast_arrays(
        np.ones_like(total), total / biased, total / diode, width - 1 + 0 * total)).astype(float)


def effective_capacitance(p, coarse, fine, width=1.0):
    weights = np.array([p[name] for name in CAPACITANCES])
    return capacitance_terms(p, np.atleast_1d(coarse), np.atleast_1d(fine), width) @ weights


def frequency(p, code, vd):
    """Frequency of the law at codes and controls."""
    vd = np.clip(np.atleast_1d(np.asarray(vd, dtype=float)), *SPAN)
    coarse, fine, swing, width = operating_point(p, np.atleast_1d(code), vd)
    return (coarse + fine) / (2 * STAGES * effective_capacitance(p, coarse, fine, width) * swing)


def period_terms(p, codes, vds):
    """The period's share of each capacitance weight at codes and controls, one column each."""
    coarse, fine, swing, width = operating_point(p, codes, vds)
    if np.any(coarse <= width * p["i_d0"]):
        raise FitError("capacitance: the biased half carries no current at a fitted point")
    return capacitance_terms(p, coarse, fine, width) * (2 * STAGES * swing / (coarse + fine))[:, None]


def fit_capacitance(p, codes, vds, frequencies, chords=()):
    """c_0, c_b, c_d and c_w from transistor frequencies.

    The weights are the least-squares fit of the relative period at each
    point and of the relative fine gain K at each chord, given as
    (code, f at -0.125 V, f at +0.125 V). A gain error of 1 % weighs as much
    as a period error of 1 %.
    """
    codes = _checked("capacitance codes", codes, len(CAPACITANCES))
    vds = _checked("capacitance controls", vds, len(CAPACITANCES))
    frequencies = _checked("capacitance frequencies", frequencies, len(CAPACITANCES))
    if not codes.size == vds.size == frequencies.size:
        raise FitError("capacitance: the columns differ in length")
    if np.any(frequencies <= 0):
        raise FitError("capacitance: a frequency is not positive")

    # model period over transistor period, linear in the weights
    rows = [period_terms(p, codes, vds) * frequencies[:, None]]
    targets = [np.ones_like(frequencies)]

    # gain rows: the difference of the two period ratios over the transistors' ln f chord
    for chord in chords:
        code, low, high = _checked("capacitance chord", chord, 3)
        if not 0 < low < high:
            raise FitError(f"capacitance: the transistors' frequency does not rise with v_d at code {code:g}")
        ratios = period_terms(p, [code, code], GAIN_CONTROLS) * np.array([[low], [high]])
        rows.append(((ratios[0] - ratios[1]) / math.log(high / low))[None, :])
        targets.append([0.0])

    weights = np.linalg.lstsq(np.vstack(rows), np.concatenate(targets), rcond=None)[0]
    return dict(zip(CAPACITANCES, weights))


# comparison

def compare(model_points, transistor_points):
    """Worst relative error in percent of the model against the transistors, its point and the count.

    Both are maps from (code, v_d) to frequency, over exactly the same points.
    """
    if not transistor_points:
        raise FitError("compare: no transistor points")
    missing = set(transistor_points) ^ set(model_points)
    if missing:
        raise FitError(f"compare: points not in both sets: {sorted(missing)}")
    worst, where = -1.0, None
    for point in sorted(transistor_points):
        reference = transistor_points[point]
        value = model_points[point]
        if not (math.isfinite(reference) and math.isfinite(value)) or reference <= 0:
            raise FitError(f"compare: no usable frequency at code {point[0]}, v_d {point[1]:g} V")
        error = 100 * abs(value - reference) / reference
        if error > worst:
            worst, where = error, point
    return worst, where, len(transistor_points)


def fine_gain(points, code):
    """The chord K at a code, in Hz/V, from a map of (code, v_d) to frequency."""
    low, high = ((code, vd) for vd in GAIN_CONTROLS)
    for point in (low, high):
        if point not in points:
            raise FitError(f"gain: no frequency at code {code}, v_d {point[1]:g} V")
        if not math.isfinite(points[point]) or points[point] <= 0:
            raise FitError(f"gain: no usable frequency at code {code}, v_d {point[1]:g} V")
    return (points[high] - points[low]) / (GAIN_CONTROLS[1] - GAIN_CONTROLS[0])


def compare_gain(model_points, transistor_points, codes):
    """Worst relative error in percent of the model's fine gain against the transistors', its code and the count."""
    codes = sorted(codes)
    if not codes:
        raise FitError("gain: no codes to compare")
    worst, where = -1.0, None
    for code in codes:
        reference = fine_gain(transistor_points, code)
        if reference <= 0:
            raise FitError(f"gain: the transistors' frequency does not rise with v_d at code {code}")
        error = 100 * abs(fine_gain(model_points, code) - reference) / reference
        if error > worst:
            worst, where = error, code
    return worst, where, len(codes)
