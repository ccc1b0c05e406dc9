"""Top-down sizing of the ring VCO from the gm/ID tables.

The method follows "Automatic Design of Micropower CMOS Voltage Controlled
Oscillator (433 MHz) for PLL Application" (Ayed, Lahiani, Ghariani, Journal of
Applied Sciences), section "Methodology of VCO optimization": the load from the
swing, the node capacitance from the frequency of equation 1, the stage gain of
equation 13, and the fine pair from the tuning gain of equations 4 and 16 to 20.
Unlike the paper's cell, the load's biased half is saturated at the swing's low
end, so the fine current flows into the diode half and the swing is that diode's
drop at I_D0 + I_t. The pair is sized for gm and a MIM on each ring node sets
the node capacitance.

Two results of the transistor ring are outside what the tables can predict, the
effective node capacitance and the slope of the frequency against the fine
current. Each enters as a named calibration constant below.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import gmid
from .gmid import CORNERS, TableError

NMOS, PMOS = gmid.DEVICES

F_TARGET = 433e6
STAGES = 4
CODES = range(32)
# the benches' nominal code, the one that gives 433 MHz at tt with zero fine control
NOMINAL_CODE = 13
REPORT_CODES = (0, 16, 31)
X_M = 4
# the ring's coarse tail is 8 bias units against the DAC's 2-unit tail diode
COARSE_MIRROR = 4
DAC_DIODE_UM = 4.0
BIAS_LENGTH_UM = 1.0
I_REF = 10e-6
I_UNIT = 5e-6
V_REPLICA = 0.45
VBP_MIN = 0.42
VBP_TOP_MARGIN = 0.15
# diode half's 450 mV current at ff_hot code 0, as a share of I_C. The first cut's 8 um diode (share 0.88)
# left the load nearly a diode there, with a table gain of 0.95 and no oscillation at ff_hot codes 0 to 4.
# Under half of I_C the biased half carries most of the current at ff_hot code 0, and with the 0.15 um pair
# the worst table gain is 2.2 there (1.7 is reached near a share of 0.65). The bound is not widened for the
# ss_cold fine gain, because a wider diode brings the ff_hot loss back.
DIODE_SHARE_MAX = 0.45
GAIN_MIN = 1.7
K_TARGET = 126e6
K_LIMITS = (80e6, 200e6)
V_D_MAX = 0.25
V_D_POINTS = np.linspace(-V_D_MAX, V_D_MAX, 5)
# the first cut's ring at ss_cold barely oscillated below about 15 uA of fine current per stage
I_T_FLOOR = 15e-6
# a third more, kept as the load bound's margin at ss_cold code 31
I_T_MIN = 20e-6
STAGE_CURRENT = (65e-6, 75e-6)
# 3 fF in the cell and 2 fF in the core on every ring node
C_WIRE = 5e-15
PAIR_LENGTH_UM = 0.15
# moderate inversion at the tt balance of the nominal code: the worst table gain (ff_hot code 0) is 2.2
# there and twice the width adds only 15 %, while every um of pair adds about 4 fF to the node
PAIR_GM_ID = 13.0
# the MIM keeps at least this share of the node, so the band can be re-centred after layout by
# shrinking the MIM alone when the extracted wiring adds to the node
MIM_SHARE_MIN = 0.15
FINE_LENGTH_UM = 1.0
# near weak inversion, so 2/gm stays near an eighth of R + 2/gm and the vgs stays low for the tails
FINE_GM_ID = 25.0
FINE_VDS = 0.5
# fine pair loads, unit w=4u l=2u, so the mirror ratio steps in quarters
MIRROR_LOAD_UNITS = 4
GRID_UM = 0.01
FINGER_MAX_UM = 2.0
FINGER_MIN_UM = 0.3

# kit MIM: area term per um2 scaled by the capacitor corner, edge term per um of perimeter unscaled
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
# kit capacitor corners, the same factor on the MIM area term and on the wire loads
CAP_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}

# calibration from the transistor probe below at tt (codes 0, 16 and 31, MIM 13 fF). The table model
# gives 198.7, 253.7 and 301.6 MHz at v_d 0 against 348.1, 442.3 and 523.7 MHz, a least-squares ratio of
# 0.574, because the nodes never settle and the model swing (the diode drop at I_D0 + I_t) is 14 to 16 % wide
C_EFF_SCALE = 0.574
# same probe and codes at tt: the fine current's share of the table model, least squares over v_d -0.25
# and +0.25 V. Code by code the fit is 0.70 at code 0, 0.60 at code 16 and 0.56 at code 31, because the
# low level is not reached within a half period and the swing grows with I_t.
DF_DI_DERATING = 0.635
CALIBRATION_TOLERANCE = 0.02

# transistor probe: 100 ns transients of a kicked ring in the benches' harness, the cells as drawn but
# with a 13 fF MIM on each ring node. Per corner and code: vbp (V), then frequency at out (MHz) and
# peak-to-peak of one ring node (mV) at v_d -0.25, 0 and +0.25 V.
PROBE = {
    "tt": {0: (0.697, ((314.4, 509), (348.1, 580), (387.4, 612))),
           16: (0.659, ((417.3, 529), (442.3, 604), (471.2, 651))),
           31: (0.630, ((504.3, 543), (523.7, 617), (548.0, 667)))},
    "ss_cold": {0: (0.511, ((258.1, 485), (275.0, 607), (301.3, 661))),
                16: (0.479, ((352.3, 500), (361.3, 615), (384.7, 674))),
                31: (0.455, ((434.4, 507), (437.0, 620), (459.0, 679)))},
    "ff_hot": {0: (0.912, ((379.7, 459), (457.3, 465), (567.5, 448))),
               16: (0.864, ((485.6, 514), (528.2, 561), (577.6, 586))),
               31: (0.830, ((577.3, 537), (610.2, 591), (646.8, 629)))},
}
PROBE_V_D = (-V_D_MAX, 0.0, V_D_MAX)
PROBE_MIM = 13e-15

# rppd sheet resistance per resistor corner, from the kit's resistor corners
RPPD_SHEET = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}
# rppd geometry terms of the kit's subcircuit (kappa, ps, width bias of leff and of r3_cmc, end resistance)
RPPD_KAPPA = 1.85
RPPD_PS_UM = 0.18
RPPD_DW_UM = 0.012
RPPD_END = 35e-6
RPPD_WIDTH_UM = 0.5
# ten legs of about 20 um fit the fine pair's height
RPPD_BENDS = 9
RPPD_GRID_UM = 0.1

CHECK_TOLERANCE = 0.10
CELLS_DIR = gmid.PROJECT_ROOT / "cells"


class SizingError(Exception):
    pass


# closed forms

def coarse_current(code):
    """Stage coarse current, four times the DAC diode's I_REF (32 + code) / 48."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0..31")
    return 4 * I_REF * (32 + code) / 48


def frequency(current, capacitance, swing, stages=STAGES):
    return current / (2 * stages * capacitance * swing)


def fine_tail(code, fixed, coded):
    """Tail of one fine pair side, a fixed part plus a share of the DAC tail diode's current."""
    return fixed + coded * coarse_current(code) / COARSE_MIRROR


def fine_current(i_tail, v_d, r_eff, mirror=1.0, x_m=X_M):
    """Fine current per stage, r_eff being R + 2/gm of the degenerated pair."""
    return x_m * mirror * (i_tail + v_d / r_eff)


def degeneration(df_di, k_target=K_TARGET, mirror=1.0, x_m=X_M):
    """R + 2/gm that turns df/dI_t into the tuning gain k_target."""
    return x_m * mirror * df_di / k_target


def fine_slope(df_di, k_target=K_TARGET):
    """Fine current per volt of control, per stage."""
    return k_target / df_di


def mirror_budget(code=NOMINAL_CODE, stage_max=STAGE_CURRENT[1], i_tail=I_UNIT, units=MIRROR_LOAD_UNITS,
                  x_m=X_M):
    """Most mirror units over the load's units that keep the stage current at code within stage_max."""
    return math.floor((stage_max - coarse_current(code)) / (x_m * i_tail) * units + 1e-9)


def nominal_tail(mirror, code=NOMINAL_CODE, stage_max=STAGE_CURRENT[1], x_m=X_M):
    """Tail of one fine pair side that fills the stage budget at code."""
    return (stage_max - coarse_current(code)) / (x_m * mirror)


def fixed_part(slope, mirror, tail, floor=I_T_FLOOR, v_peak=V_D_MAX, code=NOMINAL_CODE, step=I_UNIT / 2,
               x_m=X_M):
    """Fixed tail part in steps of step that keeps the fine current at code 0 and -v_peak at floor or above.

    The coded part fills the rest of tail at code, so the side's tail at code 0 is
    tail r + fixed (1 - r), with r the ratio of the coarse currents at code 0 and at code.
    """
    ratio = coarse_current(0) / coarse_current(code)
    needed = ((floor + slope * v_peak) / (x_m * mirror) - tail * ratio) / (1 - ratio)
    return max(0, math.ceil(needed / step - 1e-9)) * step


def coded_share(tail, fixed, code=NOMINAL_CODE):
    """Share of the DAC tail diode's current that tops the fixed part up to tail at code."""
    return (tail - fixed) / (coarse_current(code) / COARSE_MIRROR)


def quiescent_ratio(i_tail, r_eff, v_peak=V_D_MAX):
    return i_tail * r_eff / v_peak


def gain_segments(frequencies, v_d=V_D_POINTS):
    frequencies = np.asarray(frequencies, float)
    return np.diff(frequencies) / np.diff(v_d)


def effective_capacitance(table_capacitance, scale=C_EFF_SCALE):
    return scale * table_capacitance


def derated(f_quiescent, f_table, derating=DF_DI_DERATING):
    """Frequency with the fine current's share of the table model scaled by derating."""
    return f_quiescent + derating * (f_table - f_quiescent)


def mim_capacitance(side_um, cap="cap_typ"):
    """Kit MIM of side by side um at a capacitor corner."""
    return CMIM_AREA * CAP_SCALE[cap] * side_um ** 2 + CMIM_EDGE * 4 * side_um


def mim_side(capacitance, cap="cap_typ"):
    """Side in um of the square kit MIM with capacitance at a capacitor corner."""
    if capacitance <= 0:
        raise SizingError(f"no MIM gives {capacitance * 1e15:.2f} fF")
    area = CMIM_AREA * CAP_SCALE[cap]
    edge = 4 * CMIM_EDGE
    return (-edge + math.sqrt(edge ** 2 + 4 * area * capacitance)) / (2 * area)


def wire_capacitance(cap="cap_typ"):
    return C_WIRE * CAP_SCALE[cap]


def scale_fit(table_frequencies, probe_frequencies):
    """C_EFF_SCALE that brings the table frequencies onto the probe's in least squares."""
    table = np.asarray(table_frequencies, float)
    probe = np.asarray(probe_frequencies, float)
    return float(np.sum(table ** 2) / np.sum(table * probe))


def derating_fit(model_steps, probe_steps):
    """DF_DI_DERATING that brings the model's frequency steps from v_d 0 onto the probe's in least squares."""
    model = np.asarray(model_steps, float)
    probe = np.asarray(probe_steps, float)
    return float(np.sum(model * probe) / np.sum(model ** 2))


def rppd_resistance(width_um, length_um, bends, sheet=RPPD_SHEET["res_typ"]):
    """Resistance of the kit's rppd, from its subcircuit's effective length and width."""
    leff = (bends + 1) * length_um + (2 / RPPD_KAPPA * (width_um + RPPD_DW_UM / 2) + RPPD_PS_UM) * bends
    return sheet * leff / (width_um + RPPD_DW_UM) + 2 * RPPD_END / (width_um * 1e-6)


def rppd_length(resistance, width_um=RPPD_WIDTH_UM, bends=RPPD_BENDS, sheet=RPPD_SHEET["res_typ"]):
    """Leg length on the grid for a resistance."""
    body = (resistance - 2 * RPPD_END / (width_um * 1e-6)) * (width_um + RPPD_DW_UM) / sheet
    corners = (2 / RPPD_KAPPA * (width_um + RPPD_DW_UM / 2) + RPPD_PS_UM) * bends
    length = (body - corners) / (bends + 1)
    if length <= 0:
        raise SizingError(f"{resistance / 1e3:.1f} kOhm is too small for {bends} bends")
    return round(length / RPPD_GRID_UM) * RPPD_GRID_UM


# device laws from the tables

def _bisect(function, low, high, target, count=80):
    f_low, f_high = function(low) - target, function(high) - target
    if f_low * f_high > 0:
        raise SizingError(f"no solution between {low:.4g} and {high:.4g} (target {target:.4g})")
    for _ in range(count):
        middle = 0.5 * (low + high)
        f_middle = function(middle) - target
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def diode_current(ptable, length, width, v):
    return ptable.value("id_A", length, v, v, width)


def swing(ptable, length, width, current, vdd):
    """Drop of a diode-connected load half that carries current."""
    return _bisect(lambda v: diode_current(ptable, length, width, v), 0.0, vdd, current)


def biased_vsg(ptable, length, width, current, vdd, vsd=V_REPLICA):
    """VSG of the biased half for current at the replica's drop."""
    if current <= 0:
        return 0.0
    return _bisect(lambda v: ptable.value("id_A", length, v, vsd, width), 0.0, vdd, current)


@dataclass
class Balance:
    drop: float
    load_conductance: float
    pair_vgs: float
    pair_gm: float
    pair_gds: float

    @property
    def gain(self):
        return self.pair_gm / (self.load_conductance + self.pair_gds)


def stage_balance(ptable, ntable, load, pair_length, pair_width, vsg_b, i_half, vdd):
    """Balanced point of a stage, each side carrying i_half."""
    length, w_diode, w_biased = load

    def load_current(v):
        return diode_current(ptable, length, w_diode, v) + ptable.value("id_A", length, vsg_b, v, w_biased)

    drop = _bisect(load_current, 0.0, vdd, i_half)
    g_load = (ptable.value("gm_S", length, drop, drop, w_diode)
              + ptable.value("gds_S", length, drop, drop, w_diode)
              + ptable.value("gds_S", length, vsg_b, drop, w_biased))

    # the pair's gate and drain sit at the same common mode at the balance, so VDS = VGS
    vgs = ntable.vgs_for_current(i_half, pair_length, 0.0, pair_width, diode=True)
    gm = ntable.value("gm_S", pair_length, vgs, vgs, pair_width)
    gds = ntable.value("gds_S", pair_length, vgs, vgs, pair_width)
    return Balance(drop, g_load, vgs, gm, gds)


def load_bounds(pmos_ff, pmos_ss, length, vdd_ss=CORNERS["ss_cold"].vdd, i_floor=I_T_MIN):
    """W/L limits of the load halves, per unit W/L at the two bound points.

    The ss_cold bound takes I_C + i_floor at code 31 rather than the replica's I_C alone, which
    leaves vbp a margin above VBP_MIN at the replica's own current.
    """
    unit = length
    diode_ff = diode_current(pmos_ff, length, unit, V_REPLICA)
    diode_ss = diode_current(pmos_ss, length, unit, V_REPLICA)
    biased_ss = pmos_ss.value("id_A", length, vdd_ss - VBP_MIN, V_REPLICA, unit)
    least = coarse_current(31) + i_floor
    ratio_max = DIODE_SHARE_MAX * coarse_current(0) / diode_ff
    ratio_min_equal = least / (diode_ss + biased_ss)
    if ratio_min_equal <= ratio_max:
        diode = biased = math.sqrt(ratio_min_equal * ratio_max)
        reason = "equal halves, geometric centre of the window"
    else:
        diode = ratio_max
        biased = (least - diode_ss * diode) / biased_ss
        reason = (f"equal halves need W/L >= {ratio_min_equal:.2f} at ss_cold code 31 but at most "
                  f"{ratio_max:.2f} at ff_hot code 0, so the biased half is widened")
    return {"ratio_max": ratio_max, "ratio_min_equal": ratio_min_equal,
            "diode": diode, "biased": biased, "reason": reason}


def check_load(pmos_ff, pmos_ss, load, vdd_ss=CORNERS["ss_cold"].vdd, i_floor=I_T_MIN):
    """Diode share at ff_hot code 0 and vbp at ss_cold code 31 for I_C + i_floor."""
    length, w_diode, w_biased = load
    share = diode_current(pmos_ff, length, w_diode, V_REPLICA) / coarse_current(0)
    rest = coarse_current(31) + i_floor - diode_current(pmos_ss, length, w_diode, V_REPLICA)
    vbp = vdd_ss - biased_vsg(pmos_ss, length, w_biased, rest, vdd_ss)
    return share, vbp


# geometry

def snap_width(width_um):
    """Width on the 10 nm grid, split into fingers of 0.3 to 2 um."""
    fingers = max(1, math.ceil(width_um / FINGER_MAX_UM - 1e-9))
    finger = max(FINGER_MIN_UM, round(width_um / fingers / GRID_UM) * GRID_UM)
    return round(finger * fingers, 2), fingers


# full design

@dataclass
class Design:
    load_length: float
    w_diode: float
    w_biased: float
    load_reason: str
    bounds: dict
    pair_width: float = 0.0
    c_target: float = 0.0
    c_other: float = 0.0
    mim_side: float = 0.0
    mirror: float = 1.0
    tail_nominal: float = 0.0
    fine_fixed: float = 0.0
    fine_coded: float = 0.0
    slope: float = 0.0
    r_eff: float = 0.0
    r_deg: float = 0.0
    rppd_length: float = 0.0
    fine_width: float = 0.0
    df_di_table: float = 0.0
    df_di: float = 0.0
    notes: list = field(default_factory=list)

    @property
    def load(self):
        return (self.load_length, self.w_diode, self.w_biased)

    def tail(self, code):
        return fine_tail(code, self.fine_fixed, self.fine_coded)

    def quiescent(self, code):
        return X_M * self.mirror * self.tail(code)


def probe_design():
    """Sizes of the transistor probe run, with its 13 fF MIM."""
    design = Design(0.4, 4.0, 12.0, "probe", {})
    design.pair_width = 4.0
    design.mim_side = mim_side(PROBE_MIM)
    design.mirror = 7 / 4
    design.fine_fixed = 2.5e-6
    design.fine_coded = 0.3
    design.r_deg = rppd_resistance(0.5, 19.8, 9)
    design.fine_width = 20.0
    return design


class Model:
    """Frequency, swing and stage gain of one design at one corner."""

    def __init__(self, design, tables, corner, scale=C_EFF_SCALE, derating=DF_DI_DERATING):
        self.design = design
        self.corner = CORNERS[corner]
        self.nmos = tables[corner][NMOS]
        self.pmos = tables[corner][PMOS]
        self.vdd = self.corner.vdd
        self.scale = scale
        self.derating = derating
        length, w_diode, _ = design.load
        self.i_d0 = diode_current(self.pmos, length, w_diode, V_REPLICA)

    def fine_gm(self, code):
        d = self.design
        vgs = self.nmos.vgs_for_current(d.tail(code), FINE_LENGTH_UM, FINE_VDS, d.fine_width)
        return self.nmos.value("gm_S", FINE_LENGTH_UM, vgs, FINE_VDS, d.fine_width)

    def r_eff(self, code):
        d = self.design
        resistor = d.r_deg * RPPD_SHEET[self.corner.res] / RPPD_SHEET["res_typ"]
        return resistor + 2 / self.fine_gm(code)

    def fine(self, code, v_d):
        return fine_current(self.design.tail(code), v_d, self.r_eff(code), self.design.mirror)

    def swing(self, i_t):
        length, w_diode, _ = self.design.load
        return swing(self.pmos, length, w_diode, self.i_d0 + i_t, self.vdd)

    def vsg_biased(self, code):
        length, _, w_biased = self.design.load
        return biased_vsg(self.pmos, length, w_biased, coarse_current(code) - self.i_d0, self.vdd)

    def vbp(self, code):
        return self.vdd - self.vsg_biased(code)

    def mim(self):
        return mim_capacitance(self.design.mim_side, self.corner.cap) if self.design.mim_side else 0.0

    def node_capacitance(self, i_t, code, pair_width=None, mim=True, points=9):
        """Node capacitance from the tables averaged over the swing window, with the wire and the MIM."""
        d = self.design
        length, w_diode, w_biased = d.load
        width = d.pair_width if pair_width is None else pair_width
        v_sw = self.swing(i_t)
        vsg_b = self.vsg_biased(code)
        i_half = 0.5 * (coarse_current(code) + i_t)
        vgs_half = self.nmos.vgs_for_current(i_half, PAIR_LENGTH_UM, 0.0, width, diode=True)
        source = self.vdd - 0.5 * v_sw - vgs_half

        total = 0.0
        for x in np.linspace(0.0, v_sw, points):
            node = self.vdd - x
            p = self.pmos
            diode = (p.value("cgg_F", length, x, x, w_diode) + p.value("cdd_F", length, x, x, w_diode)
                     - 2 * p.value("cgd_F", length, x, x, w_diode))
            biased = p.value("cdd_F", length, vsg_b, x, w_biased)
            n = self.nmos
            # gate-drain capacitances counted twice for the opposite swing on the other side
            drain = (n.value("cdd_F", PAIR_LENGTH_UM, vgs_half, node - source, width)
                     + n.value("cgd_F", PAIR_LENGTH_UM, vgs_half, node - source, width))
            gate = (n.value("cgg_F", PAIR_LENGTH_UM, node - source, vgs_half, width)
                    + n.value("cgd_F", PAIR_LENGTH_UM, node - source, vgs_half, width))
            total += diode + biased + drain + gate
        return total / points + wire_capacitance(self.corner.cap) + (self.mim() if mim else 0.0)

    def table_frequency(self, code, i_t):
        c = effective_capacitance(self.node_capacitance(i_t, code), self.scale)
        return frequency(coarse_current(code) + i_t, c, self.swing(i_t))

    def frequency(self, code, v_d):
        quiescent = self.table_frequency(code, self.fine(code, 0.0))
        if v_d == 0.0:
            return quiescent
        return derated(quiescent, self.table_frequency(code, self.fine(code, v_d)), self.derating)

    def balance(self, code, v_d):
        d = self.design
        i_half = 0.5 * (coarse_current(code) + self.fine(code, v_d))
        return stage_balance(self.pmos, self.nmos, d.load, PAIR_LENGTH_UM, d.pair_width,
                             self.vsg_biased(code), i_half, self.vdd)

    def trimmed_code(self):
        errors = [abs(self.frequency(code, 0.0) - F_TARGET) for code in CODES]
        return int(np.argmin(errors))


def pair_gm_id(ntable, width, i_half):
    vgs = ntable.vgs_for_current(i_half, PAIR_LENGTH_UM, 0.0, width, diode=True)
    return ntable.value("gm_S", PAIR_LENGTH_UM, vgs, vgs, width) / i_half


def _size_pair(design, tables):
    """Pair width that runs the tt balance of the nominal code at PAIR_GM_ID."""
    nmos = tables["tt"][NMOS]
    i_half = 0.5 * (coarse_current(NOMINAL_CODE) + design.quiescent(NOMINAL_CODE))
    design.pair_width = _bisect(lambda width: pair_gm_id(nmos, width, i_half), 0.5, 40.0, PAIR_GM_ID)


def _size_mim(design, tables):
    """MIM side that puts the nominal code at F_TARGET at tt with zero control."""
    model = Model(design, tables, "tt")
    code = NOMINAL_CODE
    i_t = design.quiescent(code)
    v_sw = model.swing(i_t)
    c_effective = (coarse_current(code) + i_t) / (2 * STAGES * F_TARGET * v_sw)
    design.c_target = c_effective / C_EFF_SCALE
    design.c_other = model.node_capacitance(i_t, code, mim=False)
    if design.c_other >= design.c_target:
        raise SizingError(f"devices and wire alone exceed the node target of {design.c_target * 1e15:.1f} fF")
    design.mim_side = round(mim_side(design.c_target - design.c_other) / GRID_UM) * GRID_UM


def _size_fine_pair(design, tables):
    """Width at FINE_LENGTH_UM that runs the nominal code's tail at FINE_GM_ID."""
    nmos = tables["tt"][NMOS]
    for vgs in np.arange(0.05, CORNERS["tt"].vdd, 0.001):
        per_um = nmos.value("id_A", FINE_LENGTH_UM, vgs, FINE_VDS, 1.0)
        gm = nmos.value("gm_S", FINE_LENGTH_UM, vgs, FINE_VDS, 1.0)
        if gm / per_um <= FINE_GM_ID:
            break
    design.fine_width = design.tail_nominal / per_um


def _tune(design, tables):
    """Fine slope for K_TARGET at code 0, tails from the floor there and the budget at the nominal code, then R."""
    model = Model(design, tables, "tt")
    i_q = design.quiescent(0)
    span = design.slope * V_D_MAX if design.slope else 15e-6

    # K_TARGET sits at code 0, where the fine gain is steepest and where the probe runs over 200 MHz/V at
    # ff_hot, so the gain falls from there over the codes; the secant spans the fine range as the probe did
    low = max(i_q - span, 1e-7)
    design.df_di_table = (model.table_frequency(0, i_q + span) - model.table_frequency(0, low)) / (i_q + span - low)
    design.df_di = DF_DI_DERATING * design.df_di_table
    design.slope = fine_slope(design.df_di)

    design.fine_fixed = fixed_part(design.slope, design.mirror, design.tail_nominal)
    if design.fine_fixed > design.tail_nominal:
        raise SizingError(f"{design.slope * 1e6:.1f} uA/V leaves less than {I_T_FLOOR * 1e6:.0f} uA at code 0 "
                          f"and v_d -{V_D_MAX} V even with a fixed tail")
    design.fine_coded = coded_share(design.tail_nominal, design.fine_fixed)

    design.r_eff = X_M * design.mirror / design.slope
    design.r_deg = design.r_eff - 2 / Model(design, tables, "tt").fine_gm(0)
    if design.r_deg <= 0:
        raise SizingError(f"2/gm of the fine pair exceeds R + 2/gm = {design.r_eff / 1e3:.1f} kOhm")
    design.rppd_length = rppd_length(design.r_deg)


def size(tables, load_length):
    bounds = load_bounds(tables["ff_hot"][PMOS], tables["ss_cold"][PMOS], load_length)
    w_diode = bounds["diode"] * load_length
    w_biased = bounds["biased"] * load_length
    design = Design(load_length, w_diode, w_biased, bounds["reason"], bounds)

    # the mirror is counted against one bias unit a side, and the coded tail part then fills the budget
    units = mirror_budget()
    if units < 1:
        raise SizingError(f"no fine current fits the {STAGE_CURRENT[1] * 1e6:.0f} uA stage budget")
    design.mirror = units / MIRROR_LOAD_UNITS
    design.tail_nominal = nominal_tail(design.mirror)
    design.fine_fixed = I_UNIT / 2
    design.fine_coded = coded_share(design.tail_nominal, design.fine_fixed)
    _size_fine_pair(design, tables)
    _size_pair(design, tables)
    _size_mim(design, tables)

    # the slope and the fixed part move together through the code-0 fine current
    for _ in range(12):
        fixed, slope = design.fine_fixed, design.slope
        _tune(design, tables)
        if design.fine_fixed == fixed and math.isclose(design.slope, slope, rel_tol=1e-4):
            break
    else:
        design.notes.append("fine slope and tails did not settle in 12 passes")
    return design


# evaluation

@dataclass
class CornerResult:
    corner: str
    i_d0: float
    swing_min: float
    swing_max: float
    c_node: float
    c_effective: float
    mim: float
    codes: dict
    vbp: dict
    trimmed: int
    k_segments: np.ndarray
    gains: dict
    drops: dict
    r_eff: float
    fine: dict
    fine_low: float
    fine_low_code: int
    ring_power: float


def evaluate(design, tables, corner):
    model = Model(design, tables, corner)
    nominal = NOMINAL_CODE
    swings = [model.swing(model.fine(nominal, v)) for v in V_D_POINTS]
    codes = {code: model.frequency(code, 0.0) for code in sorted({0, nominal, *REPORT_CODES})}
    vbp = {code: model.vbp(code) for code in REPORT_CODES}
    trimmed = model.trimmed_code()
    k = gain_segments([model.frequency(trimmed, v) for v in V_D_POINTS])
    balances = {(code, v): model.balance(code, v) for code in REPORT_CODES for v in PROBE_V_D}
    fine = {(code, v): model.fine(code, v) for code in (0, nominal, 31) for v in PROBE_V_D}
    fine_low, fine_low_code = min((model.fine(code, -V_D_MAX), code) for code in CODES)
    c_node = model.node_capacitance(model.fine(nominal, 0.0), nominal)
    return CornerResult(
        corner=corner, i_d0=model.i_d0, swing_min=min(swings), swing_max=max(swings),
        c_node=c_node, c_effective=effective_capacitance(c_node), mim=model.mim(),
        codes=codes, vbp=vbp, trimmed=trimmed, k_segments=k,
        gains={key: point.gain for key, point in balances.items()},
        drops={key: point.drop for key, point in balances.items()},
        r_eff=model.r_eff(nominal), fine=fine, fine_low=fine_low, fine_low_code=fine_low_code,
        ring_power=STAGES * (coarse_current(trimmed) + model.fine(trimmed, 0.0)) * model.vdd,
    )


def load_rows(share, vbp_ss):
    return [("diode share at ff_hot code 0", f"{share:.3f}", share <= DIODE_SHARE_MAX + 1e-6),
            (f"vbp at ss_cold code 31 for I_C + {I_T_MIN * 1e6:.0f} uA (V)", f"{vbp_ss:.3f}",
             vbp_ss >= VBP_MIN - 1e-4)]


def gain_rows(results):
    """Worst stage gain at the balance of each corner, over its codes and controls."""
    rows = []
    for name, result in results.items():
        gain, (code, v_d) = min((gain, key) for key, gain in result.gains.items())
        rows.append((f"stage gain, worst at {name}", f"{gain:.2f} at code {code} v_d {v_d:+.2f} V",
                     gain >= GAIN_MIN))
    return rows


def checks(design, tables, results):
    """Named pass/fail rows of a design."""
    rows = load_rows(*check_load(tables["ff_hot"][PMOS], tables["ss_cold"][PMOS], design.load))
    for name, result in results.items():
        top = CORNERS[name].vdd - VBP_TOP_MARGIN
        worst = max(result.vbp.values())
        rows.append((f"vbp at most vdd - 0.15 V, {name} (V)", f"{worst:.3f}", worst <= top))
    rows += gain_rows(results)
    share = results["tt"].mim / results["tt"].c_node
    rows.append(("MIM share of the node at tt", f"{share:.2f}", share >= MIM_SHARE_MIN))
    ratio = quiescent_ratio(design.tail(0), design.r_eff)
    rows.append(("fine tail a side over peak signal, code 0", f"{ratio:.2f}", ratio >= 2.0))
    lowest = min(results.values(), key=lambda r: r.fine_low)
    rows.append(("fine current at v_d -0.25 V, least over corners and codes (uA)",
                 f"{lowest.fine_low * 1e6:.1f} at {lowest.corner} code {lowest.fine_low_code}",
                 lowest.fine_low >= I_T_FLOOR))
    stage = coarse_current(NOMINAL_CODE) + design.quiescent(NOMINAL_CODE)
    rows.append((f"stage current at v_d 0, code {NOMINAL_CODE} (uA)", f"{stage * 1e6:.1f}",
                 STAGE_CURRENT[0] - 1e-9 <= stage <= STAGE_CURRENT[1] + 1e-9))
    for name, result in results.items():
        low, high = result.k_segments.min(), result.k_segments.max()
        rows.append((f"fine gain segments, {name} (MHz/V)", f"{low / 1e6:.0f} to {high / 1e6:.0f}",
                     K_LIMITS[0] <= low and high <= K_LIMITS[1]))
        spare = 2 <= result.trimmed <= 29
        rows.append((f"trimmed code with two spare, {name}", f"{result.trimmed}", spare))
    scale, derating = refit(tables)
    for name, constant, value in (("C_EFF_SCALE", C_EFF_SCALE, scale), ("DF_DI_DERATING", DF_DI_DERATING, derating)):
        rows.append((f"{name} against its refit from the probe", f"{constant} against {value:.3f}",
                     abs(constant - value) <= CALIBRATION_TOLERANCE * value))
    return rows


def choose(tables):
    """Load length with the fewest failed checks, then the halves closest to equal."""
    candidates = []
    for length in tables["tt"][PMOS].lengths:
        try:
            design = size(tables, length)
            results = {name: evaluate(design, tables, name) for name in CORNERS}
        except (SizingError, TableError) as error:
            candidates.append((length, None, None, None, str(error)))
            continue
        failed = [name for name, _, ok in checks(design, tables, results) if not ok]
        candidates.append((length, design, results, len(failed), "; ".join(failed)))
    usable = [c for c in candidates if c[1] is not None]
    if not usable:
        raise SizingError("no load length gives a design: " + "; ".join(c[4] for c in candidates))
    best = min(usable, key=lambda c: (c[3], c[1].w_biased / c[1].w_diode))
    return best[1], best[2], candidates


# transistor probe

def refit(tables):
    """C_EFF_SCALE and DF_DI_DERATING fitted to the probe at tt, at the probe's own sizes."""
    design = probe_design()
    codes = PROBE["tt"]
    model = Model(design, tables, "tt", scale=1.0)
    table = [model.table_frequency(code, model.fine(code, 0.0)) for code in codes]
    scale = scale_fit(table, [points[1][0] * 1e6 for _, points in codes.values()])

    model = Model(design, tables, "tt", scale=scale)
    model_steps, probe_steps = [], []
    for code, (_, points) in codes.items():
        base = model.table_frequency(code, model.fine(code, 0.0))
        for v_d, (f_probe, _) in zip(PROBE_V_D, points):
            if v_d:
                model_steps.append(model.table_frequency(code, model.fine(code, v_d)) - base)
                probe_steps.append((f_probe - points[1][0]) * 1e6)
    return scale, derating_fit(model_steps, probe_steps)


def probe_rows(tables):
    """(corner, code, v_d, f probe, f model, swing probe, swing model, vbp probe, vbp model) at the probe's sizes."""
    design = probe_design()
    rows = []
    for corner, codes in PROBE.items():
        model = Model(design, tables, corner)
        for code, (vbp, points) in codes.items():
            for v_d, (f_probe, swing_probe) in zip(PROBE_V_D, points):
                rows.append((corner, code, v_d, f_probe * 1e6, model.frequency(code, v_d),
                             swing_probe * 1e-3, model.swing(model.fine(code, v_d)), vbp, model.vbp(code)))
    return rows


# drawn devices

def devices(design):
    """Sized devices as (cell, instance, quantity, value, reason); widths and lengths in um."""
    length = design.load_length
    w_diode = snap_width(design.w_diode)[0]
    w_biased = snap_width(design.w_biased)[0]
    w_pair = snap_width(design.pair_width)[0]
    nominal = f"code {NOMINAL_CODE}"
    rows = []
    for instance in ("xdp", "xdn"):
        rows += [("delay_cell", instance, "w", w_diode, f"diode half, share {DIODE_SHARE_MAX} at ff_hot code 0"),
                 ("delay_cell", instance, "l", length, "load length chosen")]
    for instance in ("xbp", "xbn"):
        rows += [("delay_cell", instance, "w", w_biased,
                  f"biased half, I_C + {I_T_MIN * 1e6:.0f} uA at ss_cold code 31"),
                 ("delay_cell", instance, "l", length, "load length chosen")]
    for instance in ("xmp", "xmn"):
        rows += [("delay_cell", instance, "w", w_pair, f"gm/ID {PAIR_GM_ID:.0f} at the tt balance, {nominal}"),
                 ("delay_cell", instance, "l", PAIR_LENGTH_UM, "short pair for gm/ID")]
    rows += [("delay_cell", "xtc", "units", 2 * X_M, "coarse tail, 4 I_dac"),
             ("delay_cell", "xtf", "units", X_M, "fine tail, X_m")]
    for instance in ("xcp", "xcn"):
        for quantity in ("w", "l"):
            rows.append(("delay_cell", instance, quantity, design.mim_side,
                         f"node C for {F_TARGET / 1e6:.0f} MHz at tt, {nominal}"))
    for instance, width in (("xdr", w_diode / 4), ("xbr", w_biased / 4), ("xmr", w_pair / 4)):
        rows.append(("replica_cell", instance, "w", snap_width(width)[0], "quarter of the ring's"))
    for instance in ("xdr", "xbr"):
        rows.append(("replica_cell", instance, "l", length, "load length chosen"))
    rows += [("replica_cell", "xmr", "l", PAIR_LENGTH_UM, "pair length"),
             ("replica_cell", "xtc", "units", 2 * X_M // 4, "quarter of the coarse tail"),
             ("replica_cell", "xtf", "units", X_M // 4, "quarter of the fine tail")]
    for instance in ("xinp", "xinn"):
        rows += [("fine_tune", instance, "w", snap_width(design.fine_width)[0],
                  f"gm/ID {FINE_GM_ID:.0f} at the {nominal} tail"),
                 ("fine_tune", instance, "l", FINE_LENGTH_UM, "fine pair length")]
    rows.append(("fine_tune", "xdeg", "r_kohm", design.r_deg / 1e3, "R + 2/gm for K_TARGET at code 0"))
    for instance in ("xtailp", "xtailn"):
        rows.append(("fine_tune", instance, "units", design.fine_fixed / I_UNIT,
                     f"fixed part, {I_T_FLOOR * 1e6:.0f} uA at code 0 and v_d -0.25 V"))
    for instance in ("xcodep", "xcoden"):
        rows += [("fine_tune", instance, "w", round(design.fine_coded * DAC_DIODE_UM, 2),
                  f"coded part, fills the stage budget at {nominal}"),
                 ("fine_tune", instance, "l", BIAS_LENGTH_UM, "bias length, matches the dac diode")]
    rows.append(("fine_tune", "xmir", "mirror", design.mirror, f"stage budget at {nominal}, one unit a side"))
    return rows


# cell netlists

_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """SPICE number with its scale suffix (1.5u, 10k, 2meg); units after the suffix are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text}")
    return float(match.group(1)) * _SCALE.get(match.group(2), 1.0)


def parse_cells(text):
    """Instances of every subcircuit in a SPICE text: {subckt: {instance: (nodes, model, params)}}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())

    cells, current = {}, None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = {}
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            params = {}
            positional = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    positional.append(word.lower())
            cells[current][keyword] = (positional[:-1], positional[-1], params)
    return cells


def read_cells(folder=CELLS_DIR, names=("delay_cell", "replica_cell", "fine_tune")):
    cells = {}
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SizingError(f"cell netlist missing: {path}")
        cells.update(parse_cells(path.read_text()))
    return cells


def drawn_value(cells, cell, instance, quantity):
    """Drawn value of one quantity, or None when the device is missing."""
    device = cells.get(cell, {}).get(instance)
    if device is None:
        return None
    _, model, params = device
    if quantity in ("w", "l"):
        return spice_number(params[quantity]) * 1e6
    if quantity == "units":
        # bias units are w=2u l=1u per finger
        return spice_number(params["w"]) * 1e6 / 2.0
    if quantity == "r_kohm":
        return rppd_resistance(spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6,
                               int(spice_number(params.get("b", "0")))) / 1e3
    if quantity == "mirror":
        _, _, load = cells[cell]["xldp"]
        return spice_number(params["w"]) / spice_number(load["w"])
    raise ValueError(f"unknown quantity {quantity}")


def compare(rows, cells, tolerance=CHECK_TOLERANCE):
    """(cell, instance, quantity, computed, drawn, ok) for every sized device."""
    result = []
    for cell, instance, quantity, value, _ in rows:
        try:
            drawn = drawn_value(cells, cell, instance, quantity)
        except KeyError:
            drawn = None
        if drawn is None:
            result.append((cell, instance, quantity, value, None, False))
            continue
        if quantity in ("units", "mirror"):
            ok = math.isclose(drawn, value, rel_tol=1e-6)
        else:
            ok = abs(drawn - value) <= tolerance * abs(value) + GRID_UM / 2
        result.append((cell, instance, quantity, value, drawn, ok))
    return result


def check_text(compared, tolerance=CHECK_TOLERANCE):
    lines = [f"Drawn against computed (widths and lengths in um, tolerance {tolerance:.0%}, "
             "unit counts and the mirror exact)",
             f"{'cell':<13} {'device':<7} {'quantity':<8} {'computed':>9} {'drawn':>9} {'diff':>7}  status"]
    failed = 0
    for cell, instance, quantity, value, drawn, ok in compared:
        failed += not ok
        if drawn is None:
            lines.append(f"{cell:<13} {instance:<7} {quantity:<8} {value:9.3f} {'-':>9} {'-':>7}  FAIL missing")
            continue
        diff = (drawn - value) / value if value else 0.0
        lines.append(f"{cell:<13} {instance:<7} {quantity:<8} {value:9.3f} {drawn:9.3f} {diff:+7.1%}  "
                     f"{'pass' if ok else 'FAIL'}")
    lines.append(f"devices that differ from the cells: {failed}")
    return "\n".join(lines) + "\n", failed


# report

def crossing_code(frequencies, target=F_TARGET):
    """Code where a line through {code: frequency} at v_d 0 crosses target, None outside the codes."""
    codes = sorted(frequencies)
    for low, high in zip(codes, codes[1:]):
        f_low, f_high = frequencies[low], frequencies[high]
        if min(f_low, f_high) <= target <= max(f_low, f_high) and f_low != f_high:
            return low + (target - f_low) / (f_high - f_low) * (high - low)
    return None


def probe_notes(rows, results):
    """Where the model at the probe's sizes disagrees with the probe."""
    notes = []
    for corner in PROBE:
        errors = [model / probe - 1 for c, _, _, probe, model, *_ in rows if c == corner]
        swings = [model / probe - 1 for c, _, _, _, _, probe, model, *_ in rows if c == corner]
        notes.append(f"{corner}: the model frequency is {min(errors):+.0%} to {max(errors):+.0%} and the model "
                     f"swing {min(swings):+.0%} to {max(swings):+.0%} off the probe")

    for corner in PROBE:
        outside = []
        for code in PROBE[corner]:
            points = [r for r in rows if r[0] == corner and r[1] == code]
            probe_k = gain_segments([r[3] for r in points], PROBE_V_D)
            model_k = gain_segments([r[4] for r in points], PROBE_V_D)
            for index, (k_probe, k_model) in enumerate(zip(probe_k, model_k)):
                if not K_LIMITS[0] <= k_probe <= K_LIMITS[1]:
                    outside.append(f"code {code} {PROBE_V_D[index]:+.2f} to {PROBE_V_D[index + 1]:+.2f} V "
                                   f"({k_probe / 1e6:.0f} MHz/V, model {k_model / 1e6:.0f})")
        if outside:
            k = results[corner].k_segments
            model_row = K_LIMITS[0] <= k.min() and k.max() <= K_LIMITS[1]
            notes.append(f"{corner}: the probe's fine gain is outside {K_LIMITS[0] / 1e6:.0f} to "
                         f"{K_LIMITS[1] / 1e6:.0f} MHz/V at " + ", ".join(outside)
                         + ("; the model's fine gain row passes at this corner all the same" if model_row else ""))

    def at_zero(corner, column):
        return {r[1]: r[column] for r in rows if r[0] == corner and r[2] == 0.0}

    def reach(code, frequencies):
        if code is not None:
            return f"near code {code:.0f}"
        return "above it at code 0" if min(frequencies.values()) > F_TARGET else "nowhere up to code 31"

    for corner in PROBE:
        probe_code = crossing_code(at_zero(corner, 3))
        model_code = crossing_code(at_zero(corner, 4))
        if probe_code is None or model_code is None or abs(probe_code - model_code) >= 2:
            notes.append(f"{corner}: with the 13 fF MIM the probe reaches {F_TARGET / 1e6:.0f} MHz at v_d 0 "
                         f"{reach(probe_code, at_zero(corner, 3))} and the model "
                         f"{reach(model_code, at_zero(corner, 4))} (lines between the probe's codes)")

    ff_swing = [swing for _, swing in PROBE["ff_hot"][0][1]]
    ff_model = [r[6] * 1e3 for r in rows if r[0] == "ff_hot" and r[1] == 0]
    notes.append(f"at ff_hot code 0 the probe's swing stays at {min(ff_swing)} to {max(ff_swing)} mV over the "
                 f"control while the model's diode drop grows from {ff_model[0]:.0f} to {ff_model[-1]:.0f} mV, "
                 "so the transistor frequency rises with the current alone and its fine gain runs far above "
                 "the model's")
    ss_swing = [swing for _, swing in PROBE["ss_cold"][31][1]]
    notes.append(f"at ss_cold the diode half carries {results['ss_cold'].i_d0 / coarse_current(0):.0%} of I_C "
                 f"at 450 mV at code 0 and less at higher codes, and the probe's swing at code 31 widens from "
                 f"{ss_swing[0]} to {ss_swing[-1]} mV over the control, almost as fast as the fine current grows; "
                 "the model takes one derating from tt and cannot follow it")
    return notes


def report(design, tables, results, candidates):
    lines = []
    add = lines.append
    add("averingtune sizing from the gm/ID tables")
    add("")
    add("Load length candidates (fewest failed checks, then halves closest to equal)")
    add(f"{'L (um)':>7} {'diode W/L':>10} {'biased W/L':>11} {'pair W (um)':>12} {'MIM (um)':>9} {'failed':>7}  note")
    for length, cand, _, failures, error in candidates:
        if cand is None:
            add(f"{length:7.2f} {'-':>10} {'-':>11} {'-':>12} {'-':>9} {'-':>7}  {error}")
        else:
            add(f"{length:7.2f} {cand.w_diode / length:10.2f} {cand.w_biased / length:11.2f} "
                f"{cand.pair_width:12.2f} {cand.mim_side:9.2f} {failures:7d}  {error}")
    add("")

    b = design.bounds
    add("Load window (W/L of one half)")
    add(f"  ff_hot code 0 bound, diode at 450 mV <= {DIODE_SHARE_MAX:.0%} of I_C: W/L <= {b['ratio_max']:.2f}")
    add(f"  ss_cold code 31 bound, equal halves carry I_C + {I_T_MIN * 1e6:.0f} uA with vbp >= {VBP_MIN} V: "
        f"W/L >= {b['ratio_min_equal']:.2f}")
    add(f"  choice: {design.load_reason}, biased/diode = {design.w_biased / design.w_diode:.2f}")
    add("")

    nominal = NOMINAL_CODE
    i_half = 0.5 * (coarse_current(nominal) + design.quiescent(nominal))
    mim = mim_capacitance(design.mim_side)
    add(f"Pair and node capacitance at tt, code {nominal}")
    add(f"  pair at L = {PAIR_LENGTH_UM} um, gm/ID {PAIR_GM_ID:.0f} at {i_half * 1e6:.1f} uA a side: "
        f"W = {design.pair_width:.2f} um")
    add(f"  node C for {F_TARGET / 1e6:.0f} MHz: {design.c_target * 1e15:.1f} fF from the tables "
        f"({design.c_target * C_EFF_SCALE * 1e15:.1f} fF effective with C_EFF_SCALE {C_EFF_SCALE})")
    add(f"  devices and wire {design.c_other * 1e15:.1f} fF, so the MIM takes "
        f"{(design.c_target - design.c_other) * 1e15:.1f} fF: w = l = {design.mim_side:.2f} um, "
        f"{mim * 1e15:.2f} fF at cap_typ")
    add("")

    add("Fine tuning at tt")
    add(f"  df/dI_t at code 0 {design.df_di_table / 1e12:.2f} MHz/uA from the tables with C_EFF_SCALE "
        f"{C_EFF_SCALE}, times DF_DI_DERATING {DF_DI_DERATING} = {design.df_di / 1e12:.2f} MHz/uA")
    add(f"  slope for {K_TARGET / 1e6:.0f} MHz/V at code 0: {design.slope * 1e6:.1f} uA/V per stage")
    add(f"  stage budget {STAGE_CURRENT[1] * 1e6:.0f} uA at code {nominal} with one unit a side allows a "
        f"{design.mirror * MIRROR_LOAD_UNITS:.0f}/{MIRROR_LOAD_UNITS} mirror, and the tails fill it: "
        f"{design.tail_nominal * 1e6:.3f} uA a side")
    add(f"  fixed part {design.fine_fixed * 1e6:.2f} uA a side ({design.fine_fixed / I_UNIT:.1f} unit), the fewest "
        f"half units for {I_T_FLOOR * 1e6:.0f} uA at code 0 and v_d -0.25 V")
    add(f"  coded part {design.fine_coded:.3f} of the dac tail diode's current "
        f"(w = {design.fine_coded * DAC_DIODE_UM:.2f} um at l = {BIAS_LENGTH_UM:.0f} um)")
    add(f"  R + 2/gm = X_m x mirror / slope = {design.r_eff / 1e3:.1f} kOhm, "
        f"2/gm = {(design.r_eff - design.r_deg) / 1e3:.1f} kOhm at code 0, R = {design.r_deg / 1e3:.1f} kOhm "
        f"(rppd w={RPPD_WIDTH_UM}u l={design.rppd_length:.1f}u b={RPPD_BENDS})")
    add("")

    add("Devices (one stage side, replica at quarter scale)")
    add(f"{'cell':<13} {'device':<7} {'quantity':<8} {'value':>9}  reason")
    for cell, instance, quantity, value, reason in devices(design):
        add(f"{cell:<13} {instance:<7} {quantity:<8} {value:9.3f}  {reason}")
    for note in design.notes:
        add(f"  note: {note}")
    add("  The tables are taken at VSB = 0, so the pair's body effect is not in its gm or capacitances.")
    add("  Mirrors are taken as exact and R follows the rppd sheet resistance only, without its temperature drift.")
    add("  The calibration constants are one number for every corner and code, fitted at tt.")
    add("")

    add(f"Corners (code {nominal} unless named, v_d = 0 unless named)")
    add(f"{'':<46}" + "".join(f"{name:>12}" for name in results))

    def row(label, values):
        add(f"{label:<46}" + "".join(f"{value:>12}" for value in values))

    rs = list(results.values())
    row("I_D0, diode at 450 mV (uA)", [f"{r.i_d0 * 1e6:.2f}" for r in rs])
    row("swing over v_d (V)", [f"{r.swing_min:.3f}-{r.swing_max:.3f}" for r in rs])
    row("MIM (fF)", [f"{r.mim * 1e15:.2f}" for r in rs])
    row("node C from the tables (fF)", [f"{r.c_node * 1e15:.1f}" for r in rs])
    row("node C, effective (fF)", [f"{r.c_effective * 1e15:.1f}" for r in rs])
    for code in (0, nominal, 31):
        for v in PROBE_V_D:
            row(f"fine current, code {code}, v_d {v:+.2f} (uA)", [f"{r.fine[(code, v)] * 1e6:.1f}" for r in rs])
    row("R + 2/gm (kOhm)", [f"{r.r_eff / 1e3:.1f}" for r in rs])
    for code in sorted({0, nominal, *REPORT_CODES}):
        row(f"f at code {code} (MHz)", [f"{r.codes[code] / 1e6:.1f}" for r in rs])
    for code in REPORT_CODES:
        row(f"vbp at code {code} (V)", [f"{r.vbp[code]:.3f}" for r in rs])
    row("trimmed code", [f"{r.trimmed}" for r in rs])
    for index in range(len(V_D_POINTS) - 1):
        low, high = V_D_POINTS[index], V_D_POINTS[index + 1]
        row(f"K at trimmed code, {low:+.3f} to {high:+.3f} V (MHz/V)",
            [f"{r.k_segments[index] / 1e6:.0f}" for r in rs])
    for code in REPORT_CODES:
        for v in PROBE_V_D:
            row(f"stage gain, code {code}, v_d {v:+.2f}", [f"{r.gains[(code, v)]:.2f}" for r in rs])
    for code, v in ((0, V_D_MAX), (31, -V_D_MAX)):
        row(f"balance below vdd, code {code}, v_d {v:+.2f} (mV)", [f"{r.drops[(code, v)] * 1e3:.0f}" for r in rs])
    row("ring power at trimmed code (uW)", [f"{r.ring_power * 1e6:.0f}" for r in rs])
    add("")

    rows = probe_rows(tables)
    scale, derating = refit(tables)
    add("Model against the transistor probe (cells as drawn with a 13 fF MIM, 100 ns kicked-ring transients)")
    add(f"  refit at tt: C_EFF_SCALE {scale:.3f}, DF_DI_DERATING {derating:.3f}")
    add(f"{'corner':<8} {'code':>4} {'v_d':>6} {'f probe':>8} {'f model':>8} {'error':>7} "
        f"{'swing probe':>11} {'swing model':>11} {'vbp probe':>9} {'vbp model':>9}")
    for corner, code, v_d, f_probe, f_model, s_probe, s_model, vbp_probe, vbp_model in rows:
        add(f"{corner:<8} {code:4d} {v_d:+6.2f} {f_probe / 1e6:8.1f} {f_model / 1e6:8.1f} "
            f"{f_model / f_probe - 1:+7.1%} {s_probe * 1e3:11.0f} {s_model * 1e3:11.0f} "
            f"{vbp_probe:9.3f} {vbp_model:9.3f}")
    for note in probe_notes(rows, results):
        add(f"  note: {note}")
    add("")

    add("Checks")
    failed = 0
    for name, value, ok in checks(design, tables, results):
        failed += not ok
        add(f"  {'pass' if ok else 'FAIL'}  {name}: {value}")
    add(f"  design checks missed: {failed}")
    return "\n".join(lines) + "\n", failed


def load_tables(build_dir=gmid.BUILD_DIR):
    return {name: gmid.load_corner(name, build_dir) for name in CORNERS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m averingtune.sizing",
                                     description="Size the ring VCO from the gm/ID tables.")
    parser.add_argument("--build", default=str(gmid.BUILD_DIR), help="build folder (default: %(default)s)")
    parser.add_argument("--load-length", type=float, help="load length in um (default: chosen)")
    parser.add_argument("--check", action="store_true", help="compare the sizes with the drawn cells")
    parser.add_argument("--cells", default=str(CELLS_DIR), help="cell folder (default: %(default)s)")
    args = parser.parse_args(argv)

    try:
        tables = load_tables(args.build)
        if args.load_length:
            design = size(tables, args.load_length)
            results = {name: evaluate(design, tables, name) for name in CORNERS}
            failed = [name for name, _, ok in checks(design, tables, results) if not ok]
            candidates = [(args.load_length, design, results, len(failed), "; ".join(failed))]
        else:
            design, results, candidates = choose(tables)
        text, failed = report(design, tables, results, candidates)
        if args.check:
            compared = compare(devices(design), read_cells(args.cells))
    except (TableError, SizingError, ValueError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    if args.check:
        text, failed = check_text(compared)
        print(text, end="")
        return 1 if failed else 0

    out = Path(args.build) / "sizing.txt"
    out.write_text(text)
    print(text, end="")
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
