"""The VCO's frequency law, the fits of its parameters to block runs, and the
comparison of the model with the transistors.

    I_C   = i_u (n_0 + code)
    I_t   = I_t0 + g v_d (1 - k (g v_d / I_t0)^2)
            I_t0 = i_f0 + q_f I_C,  1 / g = r_f + v_f / I_C
    V_sw  = v_th + v_s ln(exp(sqrt((I_D0 + I_t) / i_spec)) - 1)
    C_eff = c_0 + (I_C + I_t) (c_b / I_B + c_d / I_D + c_e I_n / I_D^2)
            I_B = I_C - I_D0,  I_D = I_D0 + I_t,  I_n = 10 uA
    v_d is held to the fitted span, -0.25 to 0.25 V
    f     = (I_C + I_t) / (2 N C_eff V_sw)
"""

import math

import numpy as np

STAGES = 4
NORMALISING_CURRENT = 10e-6
CAPACITANCES = ("c_0", "c_b", "c_d", "c_e")
SPAN = (-0.25, 0.25)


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

def fine_current(p, coarse, vd):
    """I_t at coarse current I_C and control v_d."""
    quiescent = p["i_f0"] + p["q_f"] * coarse
    slope = 1 / (p["r_f"] + p["v_f"] / coarse)
    signal = slope * vd
    return quiescent + signal * (1 - p["k_f"] * (signal / quiescent) ** 2)


def fit_fine(coarse, vd, current):
    """i_f0, q_f, r_f, v_f and k_f of the fine law, from I_t over I_C and v_d."""
    coarse = _checked("fine coarse currents", coarse, 6)
    vd = _checked("fine controls", vd, 6)
    current = _checked("fine currents", current, 6)
    if not coarse.size == vd.size == current.size:
        raise FitError("fine: the columns differ in length")
    if np.unique(coarse).size < 2 or np.unique(vd).size < 3:
        raise FitError("fine: two coarse currents and three controls are needed at least")

    # start from straight lines at each coarse current
    quiescent, inverse_slope = [], []
    levels = np.unique(coarse)
    for level in levels:
        at = coarse == level
        slope, intercept = np.polyfit(vd[at], current[at], 1)
        quiescent.append(intercept)
        inverse_slope.append(1 / slope)
    q_f, i_f0 = np.polyfit(levels, quiescent, 1)
    v_f, r_f = np.polyfit(1 / levels, inverse_slope, 1)
    scale = np.array([1e-6, 1, 1e4, 0.1, 0.01])
    start = np.array([i_f0, q_f, r_f, v_f, 0.0]) / scale
    names = ("i_f0", "q_f", "r_f", "v_f", "k_f")

    def residual(x):
        p = dict(zip(names, x * scale))
        return (fine_current(p, coarse, vd) - current) / np.max(np.abs(current))

    return dict(zip(names, levenberg_marquardt(residual, start) * scale))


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


# node capacitance and frequency

def operating_point(p, code, vd):
    """I_C, I_t and V_sw at a code and a control."""
    coarse = coarse_current(p, code)
    fine = fine_current(p, coarse, vd)
    return coarse, fine, diode_voltage(p, p["i_d0"] + fine)


def capacitance_terms(p, coarse, fine):
    """The terms whose weights c_0 to c_e make C_eff, one column each."""
    total = coarse + fine
    biased = coarse - p["i_d0"]
    diode = p["i_d0"] + fine
    return np.column_stack(np.broadcast_arrays(
        np.ones_like(total), total / biased, total / diode,
        total * NORMALISING_CURRENT / diode ** 2)).astype(float)


def effective_capacitance(p, coarse, fine):
    weights = np.array([p[name] for name in CAPACITANCES])
    return capacitance_terms(p, np.atleast_1d(coarse), np.atleast_1d(fine)) @ weights


def frequency(p, code, vd):
    """Frequency of the law at codes and controls."""
    vd = np.clip(np.atleast_1d(np.asarray(vd, dtype=float)), *SPAN)
    coarse, fine, swing = operating_point(p, np.atleast_1d(code), vd)
    return (coarse + fine) / (2 * STAGES * effective_capacitance(p, coarse, fine) * swing)


def fit_capacitance(p, codes, vds, frequencies):
    """c_0, c_b, c_d and c_e from transistor frequencies, by least squares on the relative period."""
    codes = _checked("capacitance codes", codes, len(CAPACITANCES))
    vds = _checked("capacitance controls", vds, len(CAPACITANCES))
    frequencies = _checked("capacitance frequencies", frequencies, len(CAPACITANCES))
    if not codes.size == vds.size == frequencies.size:
        raise FitError("capacitance: the columns differ in length")
    if np.any(frequencies <= 0):
        raise FitError("capacitance: a frequency is not positive")
    coarse, fine, swing = operating_point(p, codes, vds)
    if np.any(coarse <= p["i_d0"]):
        raise FitError("capacitance: the biased half carries no current at a fitted point")

    # the period is linear in the weights
    period = 1 / frequencies
    columns = capacitance_terms(p, coarse, fine) * (2 * STAGES * swing / (coarse + fine))[:, None]
    weights = np.linalg.lstsq(columns / period[:, None], np.ones_like(period), rcond=None)[0]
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
