"""Top-down sizing of the ring VCO from the gm/ID tables.

The method follows "Automatic Design of Micropower CMOS Voltage Controlled
Oscillator (433 MHz) for PLL Application" (Ayed, Lahiani, Ghariani, Journal of
Applied Sciences), section "Methodology of VCO optimization": the load from the
swing, the node capacitance from the frequency of equation 1, the stage gain of
equation 13, and the fine pair from the tuning gain of equations 4 and 16 to 20.
Unlike the paper's cell, the load's biased half is saturated at the swing's low
end, so the fine current flows into the diode half and the swing is that diode's
drop at I_D0 + I_t. The pair is drawn wide for headroom at ss_cold and its gate
load sets the node capacitance without a MIM, and the fine tails and floor legs
take shares of the coded bias.
The fine pair's degeneration is switched by the code pins, so its conductance is
G_0 + G_u code and the fine slope X / (1/G + 2/gm) rises with the code.

Results of the transistor ring that the tables can't predict enter as named
constants below: the effective node capacitance, the slope of the frequency
against the fine current, the pair width and the degeneration.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import gmid
from .gmid import CORNERS, TableError

NMOS, PMOS = gmid.DEVICES

F_TARGET = 433e6
STAGES = 4
CODES = range(32)
# the benches' nominal code, where tt trims on the extracted core with the 8 um pair and the 4/32 floor
NOMINAL_CODE = 10
REPORT_CODES = (0, 16, 31)
X_M = 4
# the ring's coarse tail is 8 bias units against the DAC's 2-unit tail diode
COARSE_MIRROR = 4
BIAS_LENGTH_UM = 1.0
I_REF = 10e-6
V_REPLICA = 0.45
VBP_MIN = 0.42
VBP_TOP_MARGIN = 0.15
# diode half's 450 mV current at ff_hot code 0, as a share of I_C. The first cut's 8 um diode (share 0.88)
# left the load nearly a diode there, with a table gain of 0.95 and no oscillation at ff_hot codes 0 to 4.
# Under half of I_C the biased half carries most of the current at ff_hot code 0, and with the earlier 4 um pair
# the worst table gain was 2.2 there (1.7 was reached near a share of 0.65). The bound is not widened for the
# ss_cold fine gain, because a wider diode brings the ff_hot loss back.
DIODE_SHARE_MAX = 0.45
GAIN_MIN = 1.7
K_TARGET = 126e6
K_LIMITS = (80e6, 200e6)
V_D_MAX = 0.25
V_D_POINTS = np.linspace(-V_D_MAX, V_D_MAX, 5)
V_D_SAMPLES = (-V_D_MAX, 0.0, V_D_MAX)
# the first cut's ring at ss_cold barely oscillated below about 15 uA of fine current per stage
I_T_FLOOR = 15e-6
# rule 2 of the first cut, fine tail a side over the peak signal current at code 0
TAIL_RATIO_MIN = 2.0
# the switched degeneration falls with the code, so rule 2 is kept at code 0 only. Above it the pair must
# not steer fully within the fine range, and at code 31 the DC run's outer quarters still keep about 95 %
# of the inner slope.
TAIL_RATIO_LEAST = 1.0
# a third more, kept as the load bound's margin at ss_cold code 31
I_T_MIN = 20e-6
STAGE_CURRENT = (65e-6, 75e-6)
# wire on a ring node in the schematic trim runs, the top level's 3 fF on the last stage's outputs spread
# over the four stages. The buffer's input on the same nodes is not modelled and ends up in C_EFF_SCALE.
C_WIRE = 3e-15 / STAGES
# wire on a ring node of the drawn core, Magic's 12.2 to 12.7 fF of wiring capacitance a node in the
# extracted netlist (signoff extract signoff/vco_core.toml vco_core) on top of the schematic's share. It was
# taken on a core that still had ring-node MIMs and their straps.
C_WIRE_DRAWN = 12.5e-15 + C_WIRE
# load length of the transistor runs. The coded load, its switches, the P1 sensitivity and the pair width were
# all set on runs with the 0.4 um load, so the design is sized there and the tables' other lengths are only
# compared in the report.
LOAD_LENGTH_UM = 0.4
PAIR_LENGTH_UM = 0.15
# pair width, set from the probe runs below. The fine current, which the replica never sees, widens the ring's
# swing at ss_cold, and at the top of the fine span the low level reached the headroom of the 4 um pair and its
# tails. Twice the width lowers the pair's vgs, and its gate load takes the place of the ring-node MIM, so the band
# stays. At 1.5 times the width the band ran high without a MIM. The tables are taken at VSB = 0 and put the tail
# node some 70 mV above the probes, so they can't set the width.
PAIR_WIDTH_UM = 8.0
# table rule reported beside the drawn width: moderate inversion at the tt balance of the nominal code, which
# gave the 4 um pair
PAIR_GM_ID = 13.0
# probe runs on the extracted core (scratch runs, each control from its own operating point, 60 to 90 ns window):
# pair width and ring-node MIM side (um, 0 for none), corner and code, frequency at zero control (MHz), least and
# largest incremental gain over the span and the gain over its top 25 mV (MHz/V), tail node at +0.25 V (V).
# None where a probe did not record the figure.
PAIR_PROBES = (
    (4.0, 1.6, "ss_cold", 22, 435.2, None, 65.0, 0.207),
    (6.0, 0.0, "ss_cold", 22, 458.6, None, 88.7, None),
    (8.0, 0.0, "ss_cold", 22, 431.4, (95.0, 121.8), 98.2, 0.251),
    (8.0, 0.0, "tt", 11, 418.6, (92.0, 116.9), None, None),
    (8.0, 0.0, "ff_hot", 3, 427.4, (131.0, 186.6), None, None),
)
FINE_LENGTH_UM = 1.0
# near weak inversion at the least tail (code 0), so the vgs stays low for the tails at ss_cold
FINE_GM_ID = 25.0
FINE_VDS = 0.5
# common mode of the control pins
V_CTRL_CM = 0.7

# fine pair loads, unit w=4u l=2u against channel-length modulation. The mirror takes 7/8 of a side,
# so each ring stage's 4-unit fine tail carries X = 3.5 times the dp load current. X is set with the
# degeneration from the transistor runs, and the floor legs and tails are sized from it.
FINE_LOAD_UNITS = 8
FINE_MIRROR_UNITS = 7
FINE_LOAD_UNIT_UM = 4.0
FINE_LOAD_LENGTH_UM = 2.0
# a bias unit (w=2u l=1u) carries I_C / 8 from the DAC's 2-unit tail diode, and the tails and floor
# legs step in eighth units
UNIT_SHARE = 1 / (2 * COARSE_MIRROR)
BIAS_UNIT_UM = 2.0
FINE_UNIT_STEP = 0.125
# creep pair: tails of an eighth unit (w=0.5u l=2u) on a rhigh of about 2.2 MOhm, which keeps the fine
# current rising where the main pair is fully steered. Its tail comes out of the stage budget
CREEP_UNITS = 0.125
R_CREEP_DRAWN = 2.2e6
RHIGH_SHEET = {"res_typ": 1360.0, "res_wcs": 1700.0, "res_bcs": 1020.0}
RHIGH_DW_UM = -0.04
RHIGH_END = 80e-6
# fine current kept with the pair fully steered, as a share of I_C, so the ring's balance stays below vdd at
# ss_cold with the control at either rail. Below about half of I_C the ss_cold ring's swing falls faster than its
# current. With the 8 um pair a third of I_C let the code 0 frequency fold back beyond the fine span, and a whole
# bias unit, 0.44 of I_C, kept it rising (FLOOR_PROBES).
FLOOR_TARGET = 0.44
# floor probe runs on the extracted core with the 8 um pair (scratch runs, each control from its own operating
# point, 60 to 96 ns window): fixed floor legs as a share of I_C, and the ss_cold frequency at code 0 (MHz) at
# FLOOR_PROBE_V_D
FLOOR_PROBE_V_D = (-0.7, -0.6, -0.5, -0.25)
FLOOR_PROBES = {3 / 32: (275.40, 272.38, 272.09, 275.29), 4 / 32: (272.26, 273.52, 274.95, 280.26)}
GRID_UM = 0.01
FINGER_MAX_UM = 2.0
FINGER_MIN_UM = 0.3
# kit's least drawn width
WIDTH_MIN_UM = 0.15

# coded load: diode fingers and floor legs on b2 to b4 in binary weights, the unit on b2. The code stands in
# for the corner, as it does for the degeneration, since ss_cold trims at high codes and ff_hot at low ones.
CODED_BITS = (2, 3, 4)
# diode half W/L that straightened the ss_cold curve in the recorded attempts on the schematic core (attempt 1:
# ss_cold code 29 at 86.6 to 160.4 MHz/V), and which put ff_hot above its band when drawn at every code. It is
# the end of the table rule only, since the extracted core needed W/L 20 at ss_cold.
DIODE_WL_TOP = 15.0
# unit finger on b2 and the fingers' length, set from the trim runs on the extracted core below and not from the
# tables. The table rule (DIODE_WL_TOP over the units) is only reported beside them, because the tables can't
# predict the top segment of the ss_cold span, which is set by the ring's headroom at 1.08 V. The short finger
# doubles W/L a unit and carries less gate capacitance, and only it lifted that segment above 80 MHz/V.
DIODE_UNIT_UM = 0.4
FINGER_LENGTH_UM = 0.2
# attempts 1 to 3 on the extracted core with the coded load, trim bench (signoff sim signoff/vco.toml trim --corner
# ss_cold): unit finger and its length (um), trimmed code, diode W/L of the half there as the runs quote it (fixed
# half W/L 10) and the gain segments at that code (MHz/V). Attempts 1 and 3 had the 1.6 um MIM.
FINGER_ATTEMPTS = (
    (0.3, 0.4, 23, 13.75, (108.0, 123.0, 102.0, 63.1)),
    (0.4, 0.4, 24, 16.0, (118.6, 129.6, 105.4, 65.2)),
    (0.4, 0.2, 22, 20.0, (121.7, 134.0, 118.2, 81.05)),
)
# attempt 3 at every corner: trimmed code and the least and largest gain segment there (MHz/V)
FINGER_TRIM = {"tt": (11, 102.5, 112.5), "ss_cold": (22, 81.05, 134.0), "ff_hot": (3, 124.7, 155.5)}
# floor with every coded bit set. A floor of 5/32 everywhere, the third stronger-load attempt, kept ss_cold code
# 31 rising at every step from -0.7 to +0.7 V. On the 4/32 fixed floor the earlier coded unit of 0.3/32 raised the
# floor where ss_cold trims (codes 19 to 21) and flattened the top 25 mV of its span to 79 to 80 MHz/V in the
# floor probe runs, so the top stays here and the unit halves. With the 0.15/32 unit the probes ran ss_cold code
# 20 at 89.0 and 87.8 MHz/V over the bottom and top 25 mV, tt code 10 at 93.1 to 118.8 MHz/V and ff_hot code 0
# at 132.1 to 162.4 MHz/V.
FLOOR_TOP = 5 / 32
# most on resistance of a finger's switch against the finger's 1/gm at the replica's drop. The switch takes that share
# of its finger's weight, and the switches double with their fingers so every bit loses the same share.
FINGER_SWITCH_SHARE = 0.03
# b2 switch W/L over the unit's width at the load length, on a 0.1 um grid. The rule was set on the 0.4u/0.4u unit
# of attempt 2 (0.65 um, drawn 0.7 um), and the 0.2 um finger kept those switches, so the load length stays in
# the rule. The share above is checked at every corner with the finger at its own length.
FINGER_SWITCH_RATIO = 5.0
FINGER_SWITCH_GRID_UM = 0.1
# recorded sensitivity at ss_cold and -0.25 V: the W/L 15 diode (2 um more at L = 0.4 um, W/L +5) moved the
# frequency by -16.1 MHz, -4.3 % (design review, case P1). It is scaled by the W/L that a unit adds.
DIODE_SHIFT = -0.043
DIODE_SHIFT_WL = 5.0

# kit MIM: area term per um2 scaled by the capacitor corner, edge term per um of perimeter unscaled
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
# kit capacitor corners, the same factor on the MIM area term and on the wire loads
CAP_SCALE = {"cap_typ": 1.0, "cap_wcs": 1.1, "cap_bcs": 0.9}

# ring-node MIM side in the schematic trim runs of TRIM below, which the calibration refits
TRIM_MIM_SIDE_UM = 3.0

# fitted to the tt trim run below (schematic, 4 um pair and 3 um MIM). The table model gives 230.6, 235.0,
# 239.5 and 256.8 MHz at codes 7, 8, 9 and 13 against the search's 426.5, 433.8, 441.1 and 469.6 MHz, a
# least-squares ratio of 0.543, because the nodes never settle within a half period
C_EFF_SCALE = 0.543
# same run: the fine current's share of the table model, least squares over the staircase's four steps from
# v_d 0 at code 8 (model -57.3, -28.7, +28.2 and +55.7 MHz once scaled, run -32.5, -17.5, +18.6 and +38.0 MHz).
# It holds at tt only: the same fit gives 0.52 at ss_cold code 20 and 1.31 at ff_hot code 0.
DF_DI_DERATING = 0.626
CALIBRATION_TOLERANCE = 0.02

# trim bench on the schematic with the fine block before 2c1dbe2 (signoff sim signoff/vco.toml trim --corner
# C): the code search at v_d 0 (80 ns runs, MHz), then the staircase at the trimmed code (MHz at V_D_POINTS)
# and the supply power of the whole VCO at v_d 0 (uW)
TRIM = {
    "tt": {"search": {7: 426.50, 8: 433.83, 9: 441.13, 13: 469.63},
           "code": 8, "staircase": (401.0, 416.0, 433.5, 452.1, 471.5), "power": 437.5},
    "ss_cold": {"search": {13: 388.87, 18: 420.17, 19: 426.42, 20: 432.59, 21: 438.80},
                "code": 20, "staircase": (410.4, 419.3, 432.5, 447.5, 461.3), "power": 415.4},
    "ff_hot": {"search": {0: 464.97, 1: 471.46, 2: 478.12, 3: 484.97, 13: 556.17},
               "code": 0, "staircase": (389.7, 422.6, 463.9, 513.2, 571.4), "power": 472.9},
}

# trim bench on the extracted core with the switched degeneration (signoff sim signoff/vco.toml trim
# --corner C): trimmed code and the staircase there (MHz at V_D_POINTS)
CORE_TRIM = {
    "tt": {"code": 13, "staircase": (408.61, 419.89, 432.08, 444.78, 457.76)},
    "ss_cold": {"code": 25, "staircase": (411.64, 419.48, 433.40, 446.67, 454.62)},
    "ff_hot": {"code": 2, "staircase": (407.31, 421.92, 436.96, 453.07, 470.31)},
}

# typical degeneration, set from the transistor runs because the table model's fine-gain derating holds
# at tt only (DF_DI_DERATING). The fixed rppd sets the slope at ff_hot, which trims at low codes, and
# the bit 0 branch sets how fast the slope rises towards ss_cold, which trims at high codes. Bit k is
# R_BIT0_DRAWN / 2^k, drawn as two halves with the switch between them.
R_FIXED_DRAWN = 205e3
R_BIT0_DRAWN = 930e3
BITS = 5
SWITCH_LENGTH_UM = 0.13
SWITCH_MIN_UM = 1.0
# most on resistance of a switch against its own branch at ss_cold code 31. Switch widths double with
# the branch conductance down to SWITCH_MIN_UM, so every switch at the minimum takes a smaller share.
SWITCH_SHARE = 0.015
# a weight error of 3 % on bit 4 takes half of G_u from the step at 15 to 16
WEIGHT_TOLERANCE = 0.03

# DC run of the fine block with copies of one ring stage's coarse and fine tails, cells of commit 2c1dbe2:
# stage coarse current I_C and ring-stage fine current I_t at FINE_DC_V_D, in uA, and the fixed floor legs of those
# cells as a share of I_C
FINE_DC_FLOOR = 3 / 32
FINE_DC_V_D = (-0.7, -0.25, -0.125, 0.0, 0.125, 0.25, 0.7)
FINE_DC = {
    ("tt", 0): (30.8529, (18.7522, 26.747, 29.0017, 31.2377, 33.4514, 35.6399, 42.9529)),
    ("tt", 5): (35.2724, (15.4062, 27.5126, 31.4443, 35.375, 39.2772, 43.1257, 54.7791)),
    ("tt", 14): (43.1415, (17.0927, 29.504, 36.0438, 42.6856, 49.2877, 55.719, 69.0345)),
    ("tt", 15): (44.0123, (17.3937, 29.7566, 36.5642, 43.4909, 50.3766, 57.0736, 70.4538)),
    ("tt", 16): (44.8523, (17.685, 30.0143, 37.0728, 44.267, 51.4192, 58.3651, 71.8108)),
    ("tt", 26): (53.4902, (20.6792, 32.8539, 42.3581, 52.2154, 62.0205, 71.3969, 85.4247)),
    ("tt", 31): (57.784, (22.1562, 34.3967, 45.0307, 56.1469, 67.2062, 77.7076, 92.0426)),
    ("ss_cold", 0): (28.6535, (14.1838, 21.4744, 23.5969, 25.703, 27.7888, 29.852, 35.1908)),
    ("ss_cold", 5): (32.8828, (12.3428, 22.0258, 25.6912, 29.3605, 33.0056, 36.602, 45.1338)),
    ("ss_cold", 14): (40.4361, (14.039, 23.5438, 29.6487, 35.8711, 42.0629, 48.0901, 57.6442)),
    ("ss_cold", 15): (41.2743, (14.3065, 23.7393, 30.0976, 36.592, 43.0553, 49.3356, 58.9063)),
    ("ss_cold", 16): (42.0693, (14.5607, 23.9245, 30.5227, 37.2757, 43.9971, 50.5171, 60.0993)),
    ("ss_cold", 26): (50.3921, (17.2211, 26.1917, 35.1051, 44.4197, 53.6974, 62.5359, 72.2529)),
    ("ss_cold", 31): (54.5369, (18.5388, 27.4486, 37.4334, 47.9696, 58.4665, 68.3798, 78.1862)),
    ("ff_hot", 0): (32.6908, (22.4613, 31.1594, 33.5635, 35.9491, 38.3123, 40.6495, 48.767)),
    ("ff_hot", 5): (37.2628, (18.3366, 32.0109, 36.2395, 40.4671, 44.6637, 48.801, 62.0382)),
    ("ff_hot", 14): (45.3861, (19.6956, 34.2893, 41.2982, 48.4117, 55.4782, 62.3555, 77.8264)),
    ("ff_hot", 15): (46.2826, (20.018, 34.5791, 41.8701, 49.283, 56.6472, 63.8028, 79.3624)),
    ("ff_hot", 16): (47.1584, (20.336, 34.8873, 42.4409, 50.1332, 57.7753, 65.19, 80.8452)),
    ("ff_hot", 26): (56.0485, (23.5819, 38.1408, 48.2497, 58.7157, 69.1165, 79.0557, 95.5657)),
    ("ff_hot", 31): (60.4609, (25.1826, 39.9023, 51.1824, 62.9466, 74.6393, 85.7377, 102.714)),
}

# switching bench at ff_hot on the netlists of the trim runs (signoff sim signoff/vco.toml switching --corner
# ff_hot): frequency (MHz) and peak-to-peak swing of one ring node (mV) by code and v_d
SWITCHING = {
    "ff_hot": {(0, -0.25): (389.04, 442.8), (0, 0.25): (569.16, 458.4),
               (31, -0.25): (635.25, 558.8), (31, 0.25): (718.89, 643.8)},
}

# rppd sheet resistance per resistor corner, from the kit's resistor corners
RPPD_SHEET = {"res_typ": 260.0, "res_wcs": 286.0, "res_bcs": 234.0}
# rppd geometry terms of the kit's subcircuit (kappa, ps, width bias of leff and of r3_cmc, end resistance)
RPPD_KAPPA = 1.85
RPPD_PS_UM = 0.18
RPPD_DW_UM = 0.012
RPPD_END = 35e-6
RPPD_WIDTH_UM = 0.5
# legs of about 20 um fit the fine pair's height
RPPD_LEG_UM = 20.0
RPPD_GRID_UM = 0.01

CHECK_TOLERANCE = 0.10
# resistors to 1 %, because the branch weights must stay binary
RESISTOR_TOLERANCE = 0.01
EXACT_QUANTITIES = ("units", "mirror")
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


def coded_units(code, bits=CODED_BITS):
    """Units of the coded fingers and floor legs that code switches in, binary from the first of bits."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0..31")
    return sum(2 ** index for index, bit in enumerate(bits) if code >> bit & 1)


def coded_ratio(code, base_wl, unit_wl, bits=CODED_BITS):
    """Diode half's W/L at code, the fixed half and the fingers switched in."""
    return base_wl + unit_wl * coded_units(code, bits)


def diode_unit_need(base_wl, length_um, top_wl=DIODE_WL_TOP, bits=CODED_BITS):
    """Unit finger width in um that takes the diode from base_wl with no bit set to top_wl with every bit set."""
    return (top_wl - base_wl) * length_um / (2 ** len(bits) - 1)


def ceil_grid(width_um, grid=GRID_UM):
    return round(math.ceil(width_um / grid - 1e-6) * grid, 6)


def replica_twin(width_um, length_um, minimum=WIDTH_MIN_UM):
    """(w, l) of a quarter-scale twin. A quarter under minimum is raised to it and l grows by the same factor."""
    width = width_um / 4
    if width >= minimum - 1e-9:
        return round(width, 6), round(length_um, 6)
    return minimum, round(round(length_um * minimum / width / GRID_UM) * GRID_UM, 6)


def twin_switch(switch_um, minimum=WIDTH_MIN_UM):
    """Quarter of a finger switch on the grid, rounded up, and at least the least width."""
    return max(minimum, ceil_grid(switch_um / 4))


def floor_unit_share(base, top=FLOOR_TOP, bits=CODED_BITS):
    """Coded floor leg unit as a share of I_C, from base to about top with every bit set, on a drawable leg.

    A unit under the least width at BIAS_LENGTH_UM takes the least width and the longest power of two of
    BIAS_LENGTH_UM that still carries the need.
    """
    need = (top - base) / (2 ** len(bits) - 1)
    width = floor_leg_width(need)
    if width >= WIDTH_MIN_UM:
        return ceil_grid(width) / BIAS_UNIT_UM * UNIT_SHARE
    # a power of two keeps the unit an exact binary fraction of the next leg at the least width
    stretch = 2 ** math.floor(math.log2(WIDTH_MIN_UM / width) + 1e-9)
    return WIDTH_MIN_UM / stretch / BIAS_UNIT_UM * UNIT_SHARE


def floor_leg_width(share):
    """Width in um at BIAS_LENGTH_UM of a leg that carries share of I_C."""
    return round(share / UNIT_SHARE * BIAS_UNIT_UM, 6)


def floor_leg(share):
    """(w, l) in um of a leg that carries share of I_C. Under the least width, l grows by the factor that w does."""
    width = floor_leg_width(share)
    if width >= WIDTH_MIN_UM - 1e-9:
        return width, BIAS_LENGTH_UM
    return WIDTH_MIN_UM, round(round(BIAS_LENGTH_UM * WIDTH_MIN_UM / width / GRID_UM) * GRID_UM, 6)


def floor_switch_widths(need_um, count=len(CODED_BITS)):
    """Floor leg switches in um, doubling with their legs, the widest FINGER_MIN_UM doubled to need_um or more."""
    return doubled_widths(need_um, count, FINGER_MIN_UM)


def doubled_widths(need_um, count, minimum):
    """count widths, each twice the one before, the last the least power of two times minimum not under need_um."""
    widest = minimum * 2 ** max(0, math.ceil(math.log2(need_um / minimum) - 1e-9))
    return tuple(max(minimum, widest / 2 ** (count - 1 - index)) for index in range(count))


def finger_switch_widths(unit_um, length_um, ratio=FINGER_SWITCH_RATIO, count=len(CODED_BITS)):
    """Finger switch widths in um, the b2 switch at ratio times the unit's W/L at length_um, doubling after it."""
    first = ceil_grid(ratio * unit_um / length_um * SWITCH_LENGTH_UM, FINGER_SWITCH_GRID_UM)
    return tuple(round(first * 2 ** index, 6) for index in range(count))


def p1_steps(f_ref, code_ref, unit_wl, floor_hz, bits=CODED_BITS):
    """{code: (code step, diode step, floor step)} in Hz from code to code + 1 wherever the coded units change.

    The frequency follows the coarse law from f_ref at code_ref, a unit of W/L unit_wl moves it by the recorded
    DIODE_SHIFT scaled by W/L, and floor_hz(code) is the frequency that one unit of floor legs adds at code.
    """
    steps = {}
    for code in range(31):
        net = coded_units(code + 1, bits) - coded_units(code, bits)
        if not net:
            continue
        f = f_ref * (32 + code) / (32 + code_ref)
        diode = net * f * DIODE_SHIFT * unit_wl / DIODE_SHIFT_WL
        steps[code] = (f / (32 + code), diode, net * floor_hz(code + 1))
    return steps


def p1_row(steps):
    """Every diode step, with the floor's, under one code step of the coarse law."""
    code, (coarse, diode, floor) = min(steps.items(), key=lambda item: sum(item[1]))
    text = (f"least {sum((coarse, diode, floor)) / 1e6:+.2f} MHz at {code} to {code + 1} (code {coarse / 1e6:+.2f}, "
            f"diode {diode / 1e6:+.2f}, floor {floor / 1e6:+.2f})")
    return ("diode step under one code step at ss_cold, -0.25 V (P1)", text, coarse + diode + floor > 0)


@dataclass(frozen=True)
class FineBlock:
    """Fine block as shares of the stage coarse current I_C, with typical resistances in Ohm.

    mirror is X, the ring-stage fine current per unit of dp load current. branches holds the
    switched branch of each bit (both halves), bit 0 first, and switches their widths in um.
    floor is the fixed floor leg and floor_unit the coded leg on the first of CODED_BITS. The
    properties are taken at code 0, where no coded leg is on.
    """
    mirror: float
    tail: float
    floor: float = 0.0
    creep: float = 0.0
    r_creep: float = R_CREEP_DRAWN
    r_fixed: float = R_FIXED_DRAWN
    branches: tuple = ()
    switches: tuple = ()
    floor_unit: float = 0.0

    def floor_at(self, code):
        return self.floor + self.floor_unit * coded_units(code)

    def floor_legs(self):
        """Share of I_C of each coded floor leg, on the first of CODED_BITS first."""
        return tuple(self.floor_unit * 2 ** index for index in range(len(CODED_BITS)))

    def quiescent_at(self, code):
        return self.mirror * (self.tail + self.floor_at(code) + self.creep)

    @property
    def quiescent(self):
        return self.mirror * (self.tail + self.floor + self.creep)

    @property
    def least(self):
        return self.mirror * self.floor

    @property
    def largest(self):
        return self.mirror * (2 * (self.tail + self.creep) + self.floor)


def binary_branches(r_bit0=R_BIT0_DRAWN, bits=BITS):
    return tuple(r_bit0 / 2 ** bit for bit in range(bits))


def branch_conductances(block, scale=1.0, r_on=None):
    """Conductance of each switched branch with its switch on, bit 0 first."""
    r_on = r_on or [0.0] * len(block.branches)
    return [1 / (r * scale + on) for r, on in zip(block.branches, r_on)]


def code_conductance(block, code, scale=1.0, r_on=None):
    """G(code): the fixed rppd and the branches whose bits are set, resistors scaled by scale."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0..31")
    branches = branch_conductances(block, scale, r_on)
    return 1 / (block.r_fixed * scale) + sum(g for bit, g in enumerate(branches) if code >> bit & 1)


def weight_errors(conductances, unit=1 / R_BIT0_DRAWN):
    """Error of each branch against 2^k G_u."""
    return [g / (2 ** bit * unit) - 1 for bit, g in enumerate(conductances)]


def fine_slope(mirror, conductance, gm):
    """Fine current per volt of control, per stage."""
    return mirror / (1 / conductance + 2 / gm)


def fine_current(block, coarse, v_d, r_eff, code=0):
    """Fine current per stage. Each pair steers at most its tail, and the floor legs of code stay."""
    tail = block.tail * coarse
    steered = min(max(v_d / r_eff, -tail), tail)
    creep = block.creep * coarse
    crept = min(max(v_d / block.r_creep, -creep), creep) if creep else 0.0
    return block.mirror * ((block.tail + block.floor_at(code) + block.creep) * coarse + steered + crept)


def floor_units(mirror, target=FLOOR_TARGET, step=FINE_UNIT_STEP):
    """Floor leg in bias units, nearest step, that keeps target of I_C with the pair steered away."""
    return round(target / mirror / UNIT_SHARE / step) * step


def tail_units(mirror, floor, code=NOMINAL_CODE, stage_max=STAGE_CURRENT[1], step=FINE_UNIT_STEP,
               creep=CREEP_UNITS, coded=0.0):
    """Largest tail a side in bias units, in steps of step, that keeps the stage within stage_max at code.

    coded is the coded floor leg unit in bias units, whose legs that code switches in share the budget.
    """
    legs = floor + coded * coded_units(code) + creep
    share = (stage_max / coarse_current(code) - 1) / mirror - legs * UNIT_SHARE
    units = math.floor(share / UNIT_SHARE / step + 1e-9) * step
    if units < step:
        raise SizingError(f"the stage budget leaves no fine tail at code {code}")
    return units


def stage_current(code, block):
    """Coarse and fine current of one stage at zero control."""
    return coarse_current(code) * (1 + block.quiescent_at(code))


def quiescent_ratio(i_tail, r_eff, v_peak=V_D_MAX):
    return i_tail * r_eff / v_peak


def slope_steps(slopes):
    """Steps of the fine slope from each code to the next."""
    return np.diff(np.asarray(slopes, float))


def switch_widths(r_on_unit, branches, share=SWITCH_SHARE, minimum=SWITCH_MIN_UM):
    """Switch widths in um, doubling with the branch conductance, the widest set by share of its branch.

    r_on_unit is the on resistance of a switch of the minimum width.
    """
    need = r_on_unit * minimum / (share * branches[-1])
    return doubled_widths(need, len(branches), minimum)


def rule_conductances(points, mirror):
    """G_0 and G_u (typical) through two (code, slope, 2/gm, resistor scale) points of the slope law."""
    (code_a, slope_a, gm_a, scale_a), (code_b, slope_b, gm_b, scale_b) = points
    g_a = scale_a / (mirror / slope_a - gm_a)
    g_b = scale_b / (mirror / slope_b - gm_b)
    if code_a == code_b or min(g_a, g_b) <= 0:
        raise SizingError("the slope law has no degeneration through these points")
    g_unit = (g_b - g_a) / (code_b - code_a)
    return g_a - code_a * g_unit, g_unit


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


def wire_capacitance(cap="cap_typ", wire=C_WIRE):
    return wire * CAP_SCALE[cap]


def scale_fit(table_frequencies, run_frequencies):
    """C_EFF_SCALE that brings the table frequencies onto a run's in least squares."""
    table = np.asarray(table_frequencies, float)
    run = np.asarray(run_frequencies, float)
    return float(np.sum(table ** 2) / np.sum(table * run))


def derating_fit(model_steps, run_steps):
    """DF_DI_DERATING that brings the model's frequency steps from v_d 0 onto a run's in least squares."""
    model = np.asarray(model_steps, float)
    run = np.asarray(run_steps, float)
    return float(np.sum(model * run) / np.sum(model ** 2))


def rhigh_resistance(width_um, length_um, bends, sheet=RHIGH_SHEET["res_typ"]):
    """Resistance of the kit's rhigh, from its subcircuit's effective length and width."""
    width = width_um + RHIGH_DW_UM
    leff = (bends + 1) * length_um + (2 / RPPD_KAPPA * width + RPPD_PS_UM) * bends
    return sheet * leff / width + 2 * RHIGH_END / (width_um * 1e-6)


def rppd_resistance(width_um, length_um, bends, sheet=RPPD_SHEET["res_typ"]):
    """Resistance of the kit's rppd, from its subcircuit's effective length and width."""
    leff = (bends + 1) * length_um + (2 / RPPD_KAPPA * (width_um + RPPD_DW_UM / 2) + RPPD_PS_UM) * bends
    return sheet * leff / (width_um + RPPD_DW_UM) + 2 * RPPD_END / (width_um * 1e-6)


def rppd_length(resistance, bends, width_um=RPPD_WIDTH_UM, sheet=RPPD_SHEET["res_typ"]):
    """Leg length on the grid for a resistance."""
    body = (resistance - 2 * RPPD_END / (width_um * 1e-6)) * (width_um + RPPD_DW_UM) / sheet
    corners = (2 / RPPD_KAPPA * (width_um + RPPD_DW_UM / 2) + RPPD_PS_UM) * bends
    length = (body - corners) / (bends + 1)
    if length <= 0:
        raise SizingError(f"{resistance / 1e3:.1f} kOhm is too small for {bends} bends")
    return round(round(length / RPPD_GRID_UM) * RPPD_GRID_UM, 6)


def rppd_geometry(resistance, leg_um=RPPD_LEG_UM, width_um=RPPD_WIDTH_UM, sheet=RPPD_SHEET["res_typ"]):
    """(length, bends) with as many legs as straight legs of leg_um would need."""
    legs = max(1, round(resistance / (sheet * leg_um / (width_um + RPPD_DW_UM))))
    return rppd_length(resistance, legs - 1, width_um, sheet), legs - 1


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


def diode_current(ptable, length, width, v, fingers=()):
    """Current of a diode-connected half at a drop of v, with fingers as (length, width) pairs beside it."""
    current = ptable.value("id_A", length, v, v, width)
    for finger_length, finger_width in fingers:
        current += ptable.value("id_A", finger_length, v, v, finger_width)
    return current


def swing(ptable, length, width, current, vdd, fingers=()):
    """Drop of a diode-connected load half that carries current."""
    return _bisect(lambda v: diode_current(ptable, length, width, v, fingers), 0.0, vdd, current)


def tail_node(ntable, length, width, current, vdd, v_sw):
    """Tail node with the pair switched fully.

    The on side carries current with its gate at vdd and its drain at the low level, vdd - v_sw.
    """
    return _bisect(lambda v: ntable.value("id_A", length, vdd - v, vdd - v_sw - v, width), 0.0, vdd - v_sw, current)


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


def stage_balance(ptable, ntable, load, pair_length, pair_width, vsg_b, i_half, vdd, fingers=()):
    """Balanced point of a stage, each side carrying i_half, with the diode fingers that are switched in."""
    length, w_diode, w_biased = load

    def load_current(v):
        return diode_current(ptable, length, w_diode, v, fingers) + ptable.value("id_A", length, vsg_b, v, w_biased)

    drop = _bisect(load_current, 0.0, vdd, i_half)
    g_load = ptable.value("gds_S", length, vsg_b, drop, w_biased)
    for part_length, part_width in ((length, w_diode), *fingers):
        g_load += (ptable.value("gm_S", part_length, drop, drop, part_width)
                   + ptable.value("gds_S", part_length, drop, drop, part_width))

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


def check_load(pmos_ff, pmos_ss, load, vdd_ss=CORNERS["ss_cold"].vdd, i_floor=I_T_MIN, fingers=()):
    """Diode share at ff_hot code 0 and vbp at ss_cold code 31 for I_C + i_floor.

    fingers are the (length, width) pairs that code 31 switches in beside the diode.
    """
    length, w_diode, w_biased = load
    share = diode_current(pmos_ff, length, w_diode, V_REPLICA) / coarse_current(0)
    rest = coarse_current(31) + i_floor - diode_current(pmos_ss, length, w_diode, V_REPLICA, fingers)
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
    pair_width_need: float = 0.0
    c_target: float = 0.0
    c_other: float = 0.0
    mim_side: float = 0.0
    mim_model_side: float = 0.0
    wire: float = C_WIRE_DRAWN
    fine: FineBlock = None
    floor_need: float = 0.0
    tail_budget: float = 0.0
    fine_width: float = 0.0
    r_on_unit: float = 0.0
    rule: tuple = ()
    diode_unit: float = 0.0
    diode_unit_need: float = 0.0
    finger_length: float = FINGER_LENGTH_UM
    finger_switches: tuple = ()
    floor_switches: tuple = ()
    floor_switch_need: float = 0.0

    @property
    def load(self):
        return (self.load_length, self.w_diode, self.w_biased)

    def finger_width(self, code):
        """Width of the fingers that code switches in, in um."""
        return self.diode_unit * coded_units(code)

    def switched_in(self, code):
        """The fingers on at code as (length, width) pairs, none below code 4."""
        width = self.finger_width(code)
        return ((self.finger_length, width),) if width else ()

    def diode_ratio(self, code):
        return coded_ratio(code, self.w_diode / self.load_length, self.diode_unit / self.finger_length)

    def fingers(self):
        """Width of each coded finger in um, on the first of CODED_BITS first."""
        return tuple(self.diode_unit * 2 ** index for index in range(len(CODED_BITS)))

    def tail(self, code):
        return self.fine.tail * coarse_current(code)

    def quiescent(self, code):
        return self.fine.quiescent_at(code) * coarse_current(code)


def trim_design():
    """Sizes of the cells that the TRIM runs simulated."""
    design = Design(0.4, 4.0, 12.0, "trim", {})
    design.pair_width = 4.0
    design.mim_side = TRIM_MIM_SIDE_UM
    design.wire = C_WIRE
    # one 97.4 kOhm rppd, tails at 0.55 of the dac tail diode, no floor legs, 7/4 mirror on 4-unit loads
    design.fine = FineBlock(mirror=X_M * 7 / 4, tail=0.55 / 4, r_fixed=rppd_resistance(0.5, 18.5, 9))
    design.fine_width = 20.0
    return design


class Model:
    """Frequency, swing and stage gain of one design at one corner."""

    def __init__(self, design, tables, corner, scale=C_EFF_SCALE, derating=DF_DI_DERATING):
        self.design = design
        self.corner = CORNERS[corner]
        if corner not in tables:
            raise TableError(f"gm/ID table missing for {corner}")
        self.nmos = tables[corner][NMOS]
        self.pmos = tables[corner][PMOS]
        self.vdd = self.corner.vdd
        self.scale = scale
        self.derating = derating
        self._r_eff = {}

    def i_d0(self, code):
        """Diode half's current at the replica's drop, with the fingers that code switches in."""
        d = self.design
        return diode_current(self.pmos, d.load_length, d.w_diode, V_REPLICA, d.switched_in(code))

    def fine_vgs(self, code):
        d = self.design
        return self.nmos.vgs_for_current(d.tail(code), FINE_LENGTH_UM, FINE_VDS, d.fine_width)

    def fine_gm(self, code):
        return self.nmos.value("gm_S", FINE_LENGTH_UM, self.fine_vgs(code), FINE_VDS, self.design.fine_width)

    @property
    def resistor_scale(self):
        return RPPD_SHEET[self.corner.res] / RPPD_SHEET["res_typ"]

    def switch_resistance(self, code, width=None):
        """On resistance of each switch, or of one of width um, at the pair's common source level."""
        gate = self.vdd - (V_CTRL_CM - self.fine_vgs(code))
        widths = self.design.fine.switches if width is None else (width,)
        return [1 / self.nmos.value("gds_S", SWITCH_LENGTH_UM, gate, 0.0, w) for w in widths]

    def conductance(self, code):
        block = self.design.fine
        r_on = self.switch_resistance(code) if block.switches else None
        return code_conductance(block, code, self.resistor_scale, r_on)

    def r_eff(self, code):
        if code not in self._r_eff:
            self._r_eff[code] = 1 / self.conductance(code) + 2 / self.fine_gm(code)
        return self._r_eff[code]

    def slope(self, code):
        return fine_slope(self.design.fine.mirror, self.conductance(code), self.fine_gm(code))

    def fine(self, code, v_d):
        return fine_current(self.design.fine, coarse_current(code), v_d, self.r_eff(code), code)

    def swing(self, i_t, code):
        d = self.design
        return swing(self.pmos, d.load_length, d.w_diode, self.i_d0(code) + i_t, self.vdd, d.switched_in(code))

    def vsg_biased(self, code):
        length, _, w_biased = self.design.load
        return biased_vsg(self.pmos, length, w_biased, coarse_current(code) - self.i_d0(code), self.vdd)

    def vbp(self, code):
        return self.vdd - self.vsg_biased(code)

    def mim(self):
        return mim_capacitance(self.design.mim_side, self.corner.cap) if self.design.mim_side else 0.0

    def node_capacitance(self, i_t, code, pair_width=None, mim=True, points=9):
        """Node capacitance from the tables averaged over the swing window, with the wire and the MIM."""
        d = self.design
        length, w_diode, w_biased = d.load
        w_on = d.finger_width(code)
        # a cut finger keeps its gate and drain on the node, taken with its channel off
        w_cut = d.finger_width(31) - w_on
        length_finger = d.finger_length
        width = d.pair_width if pair_width is None else pair_width
        v_sw = self.swing(i_t, code)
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
            if w_on:
                diode += (p.value("cgg_F", length_finger, x, x, w_on) + p.value("cdd_F", length_finger, x, x, w_on)
                          - 2 * p.value("cgd_F", length_finger, x, x, w_on))
            if w_cut:
                diode += (p.value("cgg_F", length_finger, 0.0, x, w_cut)
                          + p.value("cdd_F", length_finger, 0.0, x, w_cut)
                          - 2 * p.value("cgd_F", length_finger, 0.0, x, w_cut))
            biased = p.value("cdd_F", length, vsg_b, x, w_biased)
            n = self.nmos
            # gate-drain capacitances counted twice for the opposite swing on the other side
            drain = (n.value("cdd_F", PAIR_LENGTH_UM, vgs_half, node - source, width)
                     + n.value("cgd_F", PAIR_LENGTH_UM, vgs_half, node - source, width))
            gate = (n.value("cgg_F", PAIR_LENGTH_UM, node - source, vgs_half, width)
                    + n.value("cgd_F", PAIR_LENGTH_UM, node - source, vgs_half, width))
            total += diode + biased + drain + gate
        return total / points + wire_capacitance(self.corner.cap, self.design.wire) + (self.mim() if mim else 0.0)

    def table_frequency(self, code, i_t):
        c = effective_capacitance(self.node_capacitance(i_t, code), self.scale)
        return frequency(coarse_current(code) + i_t, c, self.swing(i_t, code))

    def frequency(self, code, v_d):
        quiescent = self.table_frequency(code, self.fine(code, 0.0))
        if v_d == 0.0:
            return quiescent
        return derated(quiescent, self.table_frequency(code, self.fine(code, v_d)), self.derating)

    def tail_node(self, code, v_d, width=None):
        i_t = self.fine(code, v_d)
        width = self.design.pair_width if width is None else width
        return tail_node(self.nmos, PAIR_LENGTH_UM, width, coarse_current(code) + i_t, self.vdd,
                         self.swing(i_t, code))

    def balance(self, code, v_d):
        d = self.design
        i_half = 0.5 * (coarse_current(code) + self.fine(code, v_d))
        return stage_balance(self.pmos, self.nmos, d.load, PAIR_LENGTH_UM, d.pair_width,
                             self.vsg_biased(code), i_half, self.vdd, d.switched_in(code))

    def trimmed_code(self):
        errors = [abs(self.frequency(code, 0.0) - F_TARGET) for code in CODES]
        return int(np.argmin(errors))


def pair_gm_id(ntable, width, i_half):
    vgs = ntable.vgs_for_current(i_half, PAIR_LENGTH_UM, 0.0, width, diode=True)
    return ntable.value("gm_S", PAIR_LENGTH_UM, vgs, vgs, width) / i_half


def pair_balance_current(design, code=NOMINAL_CODE):
    return 0.5 * (coarse_current(code) + design.quiescent(code))


def _size_pair(design, tables):
    """The drawn pair, and beside it the width that runs the tt balance of the nominal code at PAIR_GM_ID."""
    nmos = tables["tt"][NMOS]
    i_half = pair_balance_current(design)
    design.pair_width_need = _bisect(lambda width: pair_gm_id(nmos, width, i_half), 0.5, 40.0, PAIR_GM_ID)
    design.pair_width = PAIR_WIDTH_UM


def _size_node(design, tables):
    """Node capacitance that the model takes for F_TARGET at the nominal code at tt, and the MIM it would add.

    The drawn design has no ring-node MIM. Where the devices and wire alone exceed the target, the model
    would take none, and the model MIM side is left at 0.
    """
    model = Model(design, tables, "tt")
    code = NOMINAL_CODE
    i_t = design.quiescent(code)
    v_sw = model.swing(i_t, code)
    c_effective = (coarse_current(code) + i_t) / (2 * STAGES * F_TARGET * v_sw)
    design.c_target = c_effective / C_EFF_SCALE
    design.c_other = model.node_capacitance(i_t, code, mim=False)
    if design.c_other < design.c_target:
        design.mim_model_side = round(mim_side(design.c_target - design.c_other) / GRID_UM) * GRID_UM
    else:
        design.mim_model_side = 0.0


def _size_fine_pair(design, tables):
    """Width at FINE_LENGTH_UM that runs the code 0 tail at FINE_GM_ID."""
    nmos = tables["tt"][NMOS]
    for vgs in np.arange(0.05, CORNERS["tt"].vdd, 0.001):
        per_um = nmos.value("id_A", FINE_LENGTH_UM, vgs, FINE_VDS, 1.0)
        gm = nmos.value("gm_S", FINE_LENGTH_UM, vgs, FINE_VDS, 1.0)
        if gm / per_um <= FINE_GM_ID:
            break
    design.fine_width = design.tail(0) / per_um


def _size_fine_currents(design):
    """Mirror as drawn, the floor legs for FLOOR_TARGET and FLOOR_TOP, then the tails from the stage budget."""
    mirror = X_M * FINE_MIRROR_UNITS / FINE_LOAD_UNITS
    design.floor_need = FLOOR_TARGET / mirror / UNIT_SHARE
    floor = floor_units(mirror)
    floor_unit = floor_unit_share(floor * UNIT_SHARE)
    coded = floor_unit / UNIT_SHARE
    design.tail_budget = ((STAGE_CURRENT[1] / coarse_current(NOMINAL_CODE) - 1) / mirror / UNIT_SHARE
                          - floor - coded * coded_units(NOMINAL_CODE) - CREEP_UNITS)
    tail = tail_units(mirror, floor, coded=coded)
    design.fine = FineBlock(mirror=mirror, tail=tail * UNIT_SHARE, floor=floor * UNIT_SHARE,
                            creep=CREEP_UNITS * UNIT_SHARE, r_creep=R_CREEP_DRAWN,
                            r_fixed=R_FIXED_DRAWN, branches=binary_branches(), floor_unit=floor_unit)


def finger_loss(ptable, length, finger_um, switch_um, vdd):
    """gm R_on of a finger and its switch at the replica's drop, the share of the finger's weight that it takes."""
    gm = ptable.value("gm_S", length, V_REPLICA, V_REPLICA, finger_um)
    return gm / ptable.value("gds_S", SWITCH_LENGTH_UM, vdd, 0.0, switch_um)


def finger_losses(design, tables):
    """{corner: gm R_on of each coded finger with its switch}, b2 first."""
    missing = [name for name in CORNERS if name not in tables]
    if missing:
        raise TableError(f"gm/ID table missing for {', '.join(missing)}")
    return {name: [finger_loss(tables[name][PMOS], design.finger_length, finger, switch, CORNERS[name].vdd)
                   for finger, switch in zip(design.fingers(), design.finger_switches)] for name in CORNERS}


def floor_loss(ntable, code, share, switch_um, vdd):
    """gm R_on of a coded floor leg of share of I_C and its switch at code, the share of the leg's current that
    the switch takes.

    The tables stop at 1 um, so a lengthened leg is taken at its W/L and BIAS_LENGTH_UM.
    """
    vgs = ntable.vgs_for_current(coarse_current(code) * UNIT_SHARE, BIAS_LENGTH_UM, 0.0, BIAS_UNIT_UM, diode=True)
    gm = ntable.value("gm_S", BIAS_LENGTH_UM, vgs, FINE_VDS, floor_leg_width(share))
    return gm / ntable.value("gds_S", SWITCH_LENGTH_UM, vdd, 0.0, switch_um)


def floor_switch_need(ntable, share, vdd, bound=FINGER_SWITCH_SHARE):
    """Switch width in um that keeps gm R_on of the leg of share at ss_cold code 31 at bound."""
    return FINGER_MIN_UM * floor_loss(ntable, 31, share, FINGER_MIN_UM, vdd) / bound


def _size_coded_load(design):
    """Drawn unit and finger length, the table rule's unit beside them, and the finger switches."""
    design.finger_length = FINGER_LENGTH_UM
    design.diode_unit_need = diode_unit_need(design.bounds["ratio_max"], FINGER_LENGTH_UM)
    design.diode_unit = DIODE_UNIT_UM
    design.finger_switches = finger_switch_widths(DIODE_UNIT_UM, design.load_length)


def _size_floor_switches(design, tables):
    """Floor leg switches from the widest leg at ss_cold code 31, where the gate drive is least.

    The coded legs and the diode fingers share the bits, so the legs' switches take the fingers' bound.
    """
    if "ss_cold" not in tables:
        raise TableError("gm/ID table missing for ss_cold")
    need = floor_switch_need(tables["ss_cold"][NMOS], design.fine.floor_legs()[-1], CORNERS["ss_cold"].vdd)
    design.floor_switch_need = need
    design.floor_switches = floor_switch_widths(need)


def _size_switches(design, tables):
    """Switch widths from the on resistance at ss_cold code 31, where the gate drive is least."""
    model = Model(design, tables, "ss_cold")
    design.r_on_unit = model.switch_resistance(31, SWITCH_MIN_UM)[0]
    branches = [r * model.resistor_scale for r in design.fine.branches]
    widths = switch_widths(design.r_on_unit, branches)
    design.fine = replace(design.fine, switches=widths)


def trim_slopes(design, tables):
    """{corner: (code, model slope, 2/gm, resistor scale, run gain)} at the extracted core's trimmed codes.

    The run gain is the staircase's end-to-end gain in Hz/V.
    """
    rows = {}
    for corner, run in CORE_TRIM.items():
        model = Model(design, tables, corner)
        code = run["code"]
        gain = (run["staircase"][-1] - run["staircase"][0]) * 1e6 / (V_D_POINTS[-1] - V_D_POINTS[0])
        rows[corner] = (code, model.slope(code), 2 / model.fine_gm(code), model.resistor_scale, gain)
    return rows


def _size_degeneration(design, tables):
    """G_0 and G_u that would give K_TARGET at the lowest and highest trimmed codes.

    Each corner's df/dI_t is taken from its trim run at the drawn slope, so the rule is one step of
    a fixed-point search and is only reported beside the drawn values.
    """
    trims = sorted(trim_slopes(design, tables).values())
    points = [(code, K_TARGET * slope / gain, gm_term, scale)
              for code, slope, gm_term, scale, gain in (trims[0], trims[-1])]
    design.rule = rule_conductances(points, design.fine.mirror)


def size(tables, load_length):
    bounds = load_bounds(tables["ff_hot"][PMOS], tables["ss_cold"][PMOS], load_length)
    w_diode = bounds["diode"] * load_length
    w_biased = bounds["biased"] * load_length
    design = Design(load_length, w_diode, w_biased, bounds["reason"], bounds)

    _size_coded_load(design)
    _size_fine_currents(design)
    _size_fine_pair(design, tables)
    _size_pair(design, tables)
    _size_node(design, tables)
    _size_switches(design, tables)
    _size_floor_switches(design, tables)
    _size_degeneration(design, tables)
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
    slopes: list
    tail_ratios: list


def evaluate(design, tables, corner):
    model = Model(design, tables, corner)
    nominal = NOMINAL_CODE
    swings = [model.swing(model.fine(nominal, v), nominal) for v in V_D_POINTS]
    codes = {code: model.frequency(code, 0.0) for code in sorted({0, nominal, *REPORT_CODES})}
    vbp = {code: model.vbp(code) for code in REPORT_CODES}
    trimmed = model.trimmed_code()
    k = gain_segments([model.frequency(trimmed, v) for v in V_D_POINTS])
    balances = {(code, v): model.balance(code, v) for code in REPORT_CODES for v in V_D_SAMPLES}
    fine = {(code, v): model.fine(code, v) for code in (0, nominal, 31) for v in V_D_SAMPLES}
    fine_low, fine_low_code = min((model.fine(code, -V_D_MAX), code) for code in CODES)
    c_node = model.node_capacitance(model.fine(nominal, 0.0), nominal)
    slopes = [model.slope(code) for code in CODES]
    tail_ratios = [quiescent_ratio(design.tail(code), model.r_eff(code)) for code in CODES]
    return CornerResult(
        corner=corner, i_d0=model.i_d0(nominal), swing_min=min(swings), swing_max=max(swings),
        c_node=c_node, c_effective=effective_capacitance(c_node),
        codes=codes, vbp=vbp, trimmed=trimmed, k_segments=k,
        gains={key: point.gain for key, point in balances.items()},
        drops={key: point.drop for key, point in balances.items()},
        r_eff=model.r_eff(nominal), fine=fine, fine_low=fine_low, fine_low_code=fine_low_code,
        ring_power=STAGES * (coarse_current(trimmed) + model.fine(trimmed, 0.0)) * model.vdd,
        slopes=slopes, tail_ratios=tail_ratios,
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


def diode_shares(design, tables, corner):
    """{code: diode half's current at 450 mV as a share of I_C} at a corner."""
    model = Model(design, tables, corner)
    return {code: model.i_d0(code) / coarse_current(code) for code in CODES}


def p1_reference(segments=FINGER_ATTEMPTS[-1][4], step=V_D_POINTS[1] - V_D_POINTS[0]):
    """Frequency at -0.25 V of the ss_cold trimmed code, F_TARGET less the two lower gain segments."""
    return F_TARGET - step * 1e6 * (segments[0] + segments[1])


def ss_cold_steps(design, tables):
    """P1 steps at ss_cold and -0.25 V around the trimmed code of attempt 3, and the df/dI_t they take.

    df/dI_t is the run's first gain segment over the model's slope, the floor's gain at -0.25 V.
    """
    code, segments = FINGER_ATTEMPTS[-1][2], FINGER_ATTEMPTS[-1][4]
    df_di = segments[0] * 1e6 / Model(design, tables, "ss_cold").slope(code)
    fine = design.fine

    def floor_hz(step):
        return fine.mirror * fine.floor_unit * coarse_current(step) * df_di

    unit_wl = design.diode_unit / design.finger_length
    return p1_steps(p1_reference(segments), code, unit_wl, floor_hz), df_di


def coded_rows(design, tables):
    shares = diode_shares(design, tables, "ff_hot")
    code = max(shares, key=shares.get)
    rows = [("diode share at ff_hot, most over the codes", f"{shares[code]:.3f} at code {code}",
             shares[code] <= DIODE_SHARE_MAX + 1e-6)]
    rows += switch_share_rows(finger_losses(design, tables))
    rows.append(p1_row(ss_cold_steps(design, tables)[0]))
    return rows


def switch_share_rows(losses, share=FINGER_SWITCH_SHARE):
    """Most gm R_on over the fingers against share, a row per corner."""
    rows = []
    for name, values in losses.items():
        index = max(range(len(values)), key=values.__getitem__)
        rows.append((f"finger switch R_on against the finger's 1/gm, {name}",
                     f"{values[index]:.1%} at b{CODED_BITS[index]}", values[index] <= share))
    return rows


def checks(design, tables, results):
    """Named pass/fail rows of a design."""
    rows = load_rows(*check_load(tables["ff_hot"][PMOS], tables["ss_cold"][PMOS], design.load,
                                 fingers=design.switched_in(31)))
    rows += coded_rows(design, tables)
    for name, result in results.items():
        top = CORNERS[name].vdd - VBP_TOP_MARGIN
        worst = max(result.vbp.values())
        rows.append((f"vbp at most vdd - 0.15 V, {name} (V)", f"{worst:.3f}", worst <= top))
    rows += gain_rows(results)
    rows += tail_rows(results)
    rows += floor_rows(results)
    stage = stage_current(NOMINAL_CODE, design.fine)
    rows.append((f"stage current at v_d 0, code {NOMINAL_CODE} (uA)", f"{stage * 1e6:.1f}",
                 STAGE_CURRENT[0] - 1e-9 <= stage <= STAGE_CURRENT[1] + 1e-9))
    rows.append(weight_row(ss_cold_weights(design, tables)))
    rows += slope_rows(results)
    for name, result in results.items():
        low, high = result.k_segments.min(), result.k_segments.max()
        rows.append((f"fine gain segments, {name} (MHz/V)", f"{low / 1e6:.0f} to {high / 1e6:.0f}",
                     K_LIMITS[0] <= low and high <= K_LIMITS[1]))
        spare = 2 <= result.trimmed <= 29
        rows.append((f"trimmed code with two spare, {name}", f"{result.trimmed}", spare))
    scale, derating = refit(tables)
    for name, constant, value in (("C_EFF_SCALE", C_EFF_SCALE, scale), ("DF_DI_DERATING", DF_DI_DERATING, derating)):
        rows.append((f"{name} against its refit from the tt trim", f"{constant} against {value:.3f}",
                     abs(constant - value) <= CALIBRATION_TOLERANCE * value))
    return rows


def tail_rows(results):
    """Rule 2 at code 0, and the pair short of full steering at every code."""
    ratio, corner = min((r.tail_ratios[0], name) for name, r in results.items())
    rows = [("fine tail a side over peak signal, code 0 (rule 2)", f"{ratio:.2f} at {corner}",
             ratio >= TAIL_RATIO_MIN)]
    ratio, code, corner = min((value, code, name) for name, r in results.items()
                              for code, value in enumerate(r.tail_ratios))
    rows.append(("fine tail a side over peak signal, least over codes", f"{ratio:.2f} at {corner} code {code}",
                 ratio >= TAIL_RATIO_LEAST))
    return rows


def floor_rows(results, run=None):
    """Least fine current at v_d -0.25 V in the model and in the DC run.

    The floor legs alone hold 0.44 I_C at any control, 11.67 uA at code 0, which is under the first cut's
    15 uA. The floor is therefore judged at the end of the fine range, where the pair still adds the part
    of its tail that it has not steered away.
    """
    run = FINE_DC if run is None else run
    lowest = min(results.values(), key=lambda r: r.fine_low)
    rows = [("fine current at v_d -0.25 V, least over corners and codes (uA)",
             f"{lowest.fine_low * 1e6:.1f} at {lowest.corner} code {lowest.fine_low_code}",
             lowest.fine_low >= I_T_FLOOR)]
    current, corner, code = min((dc_point(corner, code, -V_D_MAX, run)[1], corner, code) for corner, code in run)
    rows.append(("fine current at v_d -0.25 V in the DC run, least (uA)",
                 f"{current * 1e6:.1f} at {corner} code {code}", current >= I_T_FLOOR))
    return rows


def ss_cold_weights(design, tables):
    """Branch weight errors at ss_cold code 31, where the switches are weakest against their branches."""
    model = Model(design, tables, "ss_cold")
    scale = model.resistor_scale
    conductances = branch_conductances(design.fine, scale, model.switch_resistance(31))
    return weight_errors(conductances, 1 / (R_BIT0_DRAWN * scale))


def weight_row(errors):
    worst, bit = max((abs(error), bit) for bit, error in enumerate(errors))
    return ("branch weights against 2^k G_u, worst at ss_cold", f"{errors[bit]:+.1%} at bit {bit}",
            worst <= WEIGHT_TOLERANCE)


def slope_rows(results):
    """Fine slope rising with every code, a row per corner."""
    rows = []
    for name, result in results.items():
        steps = slope_steps(result.slopes)
        code = int(np.argmin(steps))
        rows.append((f"fine slope rises with every code, {name} (uA/V)",
                     f"least step {steps[code] * 1e6:+.2f} at {code} to {code + 1}", bool(steps[code] > 0)))
    return rows


def dc_point(corner, code, v_d, run=None):
    """(I_C, I_t) of the DC run of the fine block, in A."""
    run = FINE_DC if run is None else run
    if (corner, code) not in run:
        raise SizingError(f"no DC run of the fine block at {corner} code {code}")
    points = dict(zip(FINE_DC_V_D, run[(corner, code)][1]))
    if v_d not in points:
        raise SizingError(f"the DC run of the fine block has no v_d {v_d:+.3f} V")
    return run[(corner, code)][0] * 1e-6, points[v_d] * 1e-6


def dc_slope(corner, code, run=None, v_d=V_D_MAX):
    """Secant of the DC run's fine current from -v_d to +v_d, in A/V."""
    low, high = (dc_point(corner, code, v, run)[1] for v in (-v_d, v_d))
    return (high - low) / (2 * v_d)


def worst_gain(results):
    return min(min(result.gains.values()) for result in results.values())


def candidate_order(failures, results):
    """Sort key of a load candidate: fewest failed checks, then the largest worst stage gain."""
    return (failures, -worst_gain(results))


def table_choice(candidates):
    """Candidate with the fewest failed checks, then the largest worst stage gain over the corners."""
    usable = [c for c in candidates if c[1] is not None]
    if not usable:
        return None
    # the worst stage gain breaks ties rather than the halves' ratio, which differs by under 2 % between
    # the 0.4 and 0.5 um loads
    return min(usable, key=lambda c: candidate_order(c[3], c[2]))


def choose(tables, load_length=LOAD_LENGTH_UM):
    """Every load length of the tables as a candidate, and the design at the drawn length."""
    lengths = tables["tt"][PMOS].lengths
    if not any(math.isclose(length, load_length) for length in lengths):
        raise SizingError(f"the tables have no load length of {load_length} um")
    candidates = []
    for length in lengths:
        try:
            design = size(tables, length)
            results = {name: evaluate(design, tables, name) for name in CORNERS}
        except (SizingError, TableError) as error:
            candidates.append((length, None, None, None, str(error)))
            continue
        failed = [name for name, _, ok in checks(design, tables, results) if not ok]
        candidates.append((length, design, results, len(failed), "; ".join(failed)))
    _, design, results, _, error = next(c for c in candidates if math.isclose(c[0], load_length))
    if design is None:
        raise SizingError(f"no design at the {load_length} um load: {error}")
    return design, results, candidates


# trim runs

def refit(tables):
    """C_EFF_SCALE and DF_DI_DERATING fitted to the tt trim run at its own sizes."""
    design = trim_design()
    run = TRIM["tt"]
    model = Model(design, tables, "tt", scale=1.0)
    codes = sorted(run["search"])
    table = [model.table_frequency(code, model.fine(code, 0.0)) for code in codes]
    scale = scale_fit(table, [run["search"][code] * 1e6 for code in codes])

    model = Model(design, tables, "tt", scale=scale)
    code, staircase = run["code"], run["staircase"]
    base = model.table_frequency(code, model.fine(code, 0.0))
    centre = staircase[list(V_D_POINTS).index(0.0)]
    model_steps, trim_steps = [], []
    for v_d, f_trim in zip(V_D_POINTS, staircase):
        if v_d:
            model_steps.append(model.table_frequency(code, model.fine(code, v_d)) - base)
            trim_steps.append((f_trim - centre) * 1e6)
    return scale, derating_fit(model_steps, trim_steps)


def trim_rows(tables):
    """(corner, run, code, v_d, f trim, f model) at the trim's sizes, the search at v_d 0 and the staircase."""
    design = trim_design()
    rows = []
    for corner, run in TRIM.items():
        model = Model(design, tables, corner)
        for code, f_trim in sorted(run["search"].items()):
            rows.append((corner, "search", code, 0.0, f_trim * 1e6, model.frequency(code, 0.0)))
        for v_d, f_trim in zip(V_D_POINTS, run["staircase"]):
            rows.append((corner, "staircase", run["code"], v_d, f_trim * 1e6, model.frequency(run["code"], v_d)))
    return rows


# drawn devices

def devices(design):
    """Sized devices as (cell, instance, quantity, value, reason); sizes in um, the gate as a net name."""
    length = design.load_length
    w_diode = snap_width(design.w_diode)[0]
    w_biased = snap_width(design.w_biased)[0]
    w_pair = snap_width(design.pair_width)[0]
    nominal = f"code {NOMINAL_CODE}"
    rows = []
    for instance in ("xdp", "xdn"):
        rows += [("delay_cell", instance, "w", w_diode, f"diode half, share {DIODE_SHARE_MAX} at ff_hot code 0"),
                 ("delay_cell", instance, "l", length, "LOAD_LENGTH_UM")]
    for instance in ("xbp", "xbn"):
        rows += [("delay_cell", instance, "w", w_biased,
                  f"biased half, I_C + {I_T_MIN * 1e6:.0f} uA at ss_cold code 31"),
                 ("delay_cell", instance, "l", length, "LOAD_LENGTH_UM")]
    for instance in ("xmp", "xmn"):
        rows += [("delay_cell", instance, "w", w_pair, "PAIR_WIDTH_UM, headroom at the ss_cold top of span"),
                 ("delay_cell", instance, "l", PAIR_LENGTH_UM, "short pair for gm/ID")]
    rows += [("delay_cell", "xtc", "units", 2 * X_M, "coarse tail, 4 I_dac"),
             ("delay_cell", "xtf", "units", X_M, "fine tail, X_m")]
    coded = list(zip(CODED_BITS, design.fingers(), design.finger_switches))
    for index, (bit, finger, switch) in enumerate(coded):
        for side in "pn":
            rows += [("delay_cell", f"xd{side}{bit}", "w", finger, f"{2 ** index} diode unit(s) on b{bit}"),
                     ("delay_cell", f"xd{side}{bit}", "l", design.finger_length, "FINGER_LENGTH_UM"),
                     ("delay_cell", f"xs{side}{bit}", "gate", f"cut{bit}", f"cut line of b{bit}"),
                     ("delay_cell", f"xs{side}{bit}", "w", switch,
                      f"{FINGER_SWITCH_RATIO:g} times the unit's W/L at the load length, doubled {index} time(s)"),
                     ("delay_cell", f"xs{side}{bit}", "l", SWITCH_LENGTH_UM, "switch length")]
    for instance, width in (("xdr", w_diode / 4), ("xbr", w_biased / 4), ("xmr", w_pair / 4)):
        rows.append(("replica_cell", instance, "w", snap_width(width)[0], "quarter of the ring's"))
    for instance in ("xdr", "xbr"):
        rows.append(("replica_cell", instance, "l", length, "LOAD_LENGTH_UM"))
    rows += [("replica_cell", "xmr", "l", PAIR_LENGTH_UM, "pair length"),
             ("replica_cell", "xtc", "units", 2 * X_M // 4, "quarter of the coarse tail"),
             ("replica_cell", "xtf", "units", X_M // 4, "quarter of the fine tail")]
    for bit, finger, switch in coded:
        twin_width, twin_length = replica_twin(finger, design.finger_length)
        stretched = ("quarter W/L, w raised to the least width and l with it"
                     if twin_length > design.finger_length else "quarter of the ring's")
        rows += [("replica_cell", f"xdr{bit}", "w", twin_width, stretched),
                 ("replica_cell", f"xdr{bit}", "l", twin_length, stretched),
                 ("replica_cell", f"xsr{bit}", "gate", f"cut{bit}", f"cut line of b{bit}"),
                 ("replica_cell", f"xsr{bit}", "w", twin_switch(switch),
                  "quarter of the ring's switch, rounded up on the grid"),
                 ("replica_cell", f"xsr{bit}", "l", SWITCH_LENGTH_UM, "switch length")]
    fine = design.fine
    for instance in ("xinp", "xinn"):
        rows += [("fine_tune", instance, "w", snap_width(design.fine_width)[0],
                  f"gm/ID {FINE_GM_ID:.0f} at the code 0 tail"),
                 ("fine_tune", instance, "l", FINE_LENGTH_UM, "fine pair length")]
    rows.append(("fine_tune", "xdeg", "r_kohm", fine.r_fixed / 1e3, "R_FIXED_DRAWN, G_0"))
    for bit, (resistance, width) in enumerate(zip(fine.branches, fine.switches)):
        for half in "pn":
            rows.append(("fine_tune", f"xr{bit}{half}", "r_kohm", resistance / 2e3,
                         f"half of R_BIT0_DRAWN / {2 ** bit}"))
        rows += [("fine_tune", f"xs{bit}", "gate", f"b{bit}", f"bit {bit}"),
                 ("fine_tune", f"xs{bit}", "w", width, f"R_on under {SWITCH_SHARE:.1%} of its branch at ss_cold"),
                 ("fine_tune", f"xs{bit}", "l", SWITCH_LENGTH_UM, "switch length")]
    for instance in ("xtailp", "xtailn"):
        rows += [("fine_tune", instance, "gate", "vbn", "coded bias"),
                 ("fine_tune", instance, "units", fine.tail / UNIT_SHARE, f"stage budget at {nominal}"),
                 ("fine_tune", instance, "l", BIAS_LENGTH_UM, "bias length, matches the dac diode")]
    for instance in ("xflp", "xfln"):
        rows += [("fine_tune", instance, "gate", "vbn", "coded bias"),
                 ("fine_tune", instance, "units", fine.floor / UNIT_SHARE,
                  f"{FLOOR_TARGET:.2f} of I_C with the pair steered"),
                 ("fine_tune", instance, "l", BIAS_LENGTH_UM, "bias length, matches the dac diode")]
    for bit, share, switch in zip(CODED_BITS, fine.floor_legs(), design.floor_switches, strict=True):
        length = floor_leg(share)[1]
        reason = "bias length, matches the dac diode" if length == BIAS_LENGTH_UM else "least width, lengthened"
        for side in "pn":
            rows += [("fine_tune", f"xfl{side}{bit}", "gate", "vbn", "coded bias"),
                     ("fine_tune", f"xfl{side}{bit}", "units", share / UNIT_SHARE,
                      f"{share * 32:g}/32 of I_C on b{bit}, towards FLOOR_TOP"),
                     ("fine_tune", f"xfl{side}{bit}", "l", length, reason),
                     ("fine_tune", f"xsf{side}{bit}", "gate", f"b{bit}", f"bit {bit}"),
                     ("fine_tune", f"xsf{side}{bit}", "w", switch,
                      f"doubling with its leg, gm R_on under {FINGER_SWITCH_SHARE:.0%} at ss_cold"),
                     ("fine_tune", f"xsf{side}{bit}", "l", SWITCH_LENGTH_UM, "switch length")]
    for instance in ("xctp", "xctn"):
        rows += [("fine_tune", instance, "gate", "vbn", "coded bias"),
                 ("fine_tune", instance, "units", fine.creep / UNIT_SHARE, "CREEP_UNITS")]
    rows.append(("fine_tune", "xrcr", "r_kohm", fine.r_creep / 1e3, "R_CREEP_DRAWN"))
    for instance in ("xldp", "xldn"):
        rows += [("fine_tune", instance, "w", FINE_LOAD_UNITS * FINE_LOAD_UNIT_UM, f"{FINE_LOAD_UNITS} load units"),
                 ("fine_tune", instance, "l", FINE_LOAD_LENGTH_UM, "load length")]
    rows += [("fine_tune", "xmir", "mirror", FINE_MIRROR_UNITS / FINE_LOAD_UNITS, f"X = {fine.mirror:g} a stage"),
             ("fine_tune", "xdf", "units", 1.0, "fine tail diode, a quarter of the ring's fine tail")]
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
    nodes, model, params = device
    if quantity in ("w", "l"):
        return spice_number(params[quantity]) * 1e6
    if quantity == "gate":
        return nodes[1]
    if quantity == "units":
        # a bias unit is w/l = 2u/1u
        return spice_number(params["w"]) / spice_number(params["l"]) / 2.0
    if quantity == "r_kohm" and model == "rhigh":
        return rhigh_resistance(spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6,
                                int(spice_number(params.get("b", "0")))) / 1e3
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
        if quantity == "gate":
            ok = drawn == value
        elif quantity in EXACT_QUANTITIES:
            ok = math.isclose(drawn, value, rel_tol=1e-6)
        elif quantity == "r_kohm":
            ok = abs(drawn - value) <= RESISTOR_TOLERANCE * abs(value)
        else:
            ok = abs(drawn - value) <= tolerance * abs(value) + GRID_UM / 2
        result.append((cell, instance, quantity, value, drawn, ok))
    return result


def check_text(compared, tolerance=CHECK_TOLERANCE):
    lines = [f"Drawn against computed (widths and lengths in um, tolerance {tolerance:.0%}; resistors in kOhm, "
             f"tolerance {RESISTOR_TOLERANCE:.0%}; unit counts, the mirror and the gate net exact)",
             f"{'cell':<13} {'device':<7} {'quantity':<8} {'computed':>9} {'drawn':>9} {'diff':>7}  status"]
    failed = 0
    for cell, instance, quantity, value, drawn, ok in compared:
        failed += not ok
        computed = f"{value:>9}" if isinstance(value, str) else f"{value:9.3f}"
        if drawn is None:
            lines.append(f"{cell:<13} {instance:<7} {quantity:<8} {computed} {'-':>9} {'-':>7}  FAIL missing")
            continue
        if isinstance(value, str):
            shown, diff = f"{drawn:>9}", f"{'':>7}"
        else:
            shown, diff = f"{drawn:9.3f}", f"{(drawn - value) / value if value else 0.0:+7.1%}"
        lines.append(f"{cell:<13} {instance:<7} {quantity:<8} {computed} {shown} {diff}  {'pass' if ok else 'FAIL'}")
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


def switching_rows(tables):
    """(corner, code, v_d, f run, f model, swing run, swing model) at the trim's sizes."""
    design = trim_design()
    rows = []
    for corner, points in SWITCHING.items():
        model = Model(design, tables, corner)
        for (code, v_d), (f_run, swing_run) in sorted(points.items()):
            rows.append((corner, code, v_d, f_run * 1e6, model.frequency(code, v_d), swing_run * 1e-3,
                         model.swing(model.fine(code, v_d), code)))
    return rows


def swing_notes(rows):
    notes = []
    for corner in SWITCHING:
        points = [r for r in rows if r[0] == corner]
        errors = [model / run - 1 for *_, run, model in points]
        notes.append(f"{corner}: the model swing is {min(errors):+.0%} to {max(errors):+.0%} off the switching run")
        low = [r for r in points if r[2] < 0]
        high = [r for r in points if r[2] > 0]
        for below, above in zip(low, high):
            notes.append(f"{corner} code {below[1]}: over the control the switching run's swing grows from "
                         f"{below[5] * 1e3:.0f} to {above[5] * 1e3:.0f} mV and the model's diode drop from "
                         f"{below[6] * 1e3:.0f} to {above[6] * 1e3:.0f} mV, and the frequency from "
                         f"{below[3] / 1e6:.0f} to {above[3] / 1e6:.0f} MHz against the model's "
                         f"{below[4] / 1e6:.0f} to {above[4] / 1e6:.0f} MHz")
    return notes


def model_crossings(tables):
    """Code where the model at the trim's sizes crosses F_TARGET at v_d 0, per corner."""
    design = trim_design()
    crossings = {}
    for corner in TRIM:
        model = Model(design, tables, corner)
        crossings[corner] = crossing_code({code: model.frequency(code, 0.0) for code in CODES})
    return crossings


def trim_segments(rows, corner, column):
    """Fine gain segments of the staircase rows of a corner, trim (column 4) or model (column 5)."""
    return gain_segments([r[column] for r in rows if r[0] == corner and r[1] == "staircase"])


def trim_notes(rows, results, crossings):
    """Where the model at the trim's sizes disagrees with the trim runs."""
    notes = []
    for corner in TRIM:
        errors = [model / trim - 1 for c, _, _, _, trim, model in rows if c == corner]
        notes.append(f"{corner}: the model frequency is {min(errors):+.0%} to {max(errors):+.0%} off the "
                     f"trim run (signoff sim signoff/vco.toml trim --corner {corner})")

    for corner, run in TRIM.items():
        trim_k = trim_segments(rows, corner, 4)
        model_k = trim_segments(rows, corner, 5)
        if K_LIMITS[0] <= trim_k.min() and trim_k.max() <= K_LIMITS[1]:
            continue
        k = results[corner].k_segments
        model_row = "passes" if K_LIMITS[0] <= k.min() and k.max() <= K_LIMITS[1] else "fails"
        notes.append(f"{corner}: the trim run's fine gain at code {run['code']} is {trim_k.min() / 1e6:.0f} to "
                     f"{trim_k.max() / 1e6:.0f} MHz/V, outside {K_LIMITS[0] / 1e6:.0f} to "
                     f"{K_LIMITS[1] / 1e6:.0f}, where the model gives {model_k.min() / 1e6:.0f} to "
                     f"{model_k.max() / 1e6:.0f} MHz/V; the model's fine gain row {model_row} at this corner")

    def reach(code, frequencies):
        if code is not None:
            return f"near code {code:.1f}"
        return "above it at code 0" if min(frequencies) > F_TARGET else "nowhere up to code 31"

    for corner, run in TRIM.items():
        search = {code: f * 1e6 for code, f in run["search"].items()}
        trim_code = crossing_code(search)
        model_code = crossings[corner]
        if trim_code is None or model_code is None or abs(trim_code - model_code) >= 2:
            model_text = f"near code {model_code:.1f}" if model_code is not None else "outside the codes"
            spare = 2 <= results[corner].trimmed <= 29
            notes.append(f"{corner}: the trim search reaches {F_TARGET / 1e6:.0f} MHz at v_d 0 "
                         f"{reach(trim_code, search.values())} and the model {model_text}; the model's "
                         f"trimmed-code row {'passes' if spare else 'fails'} at this corner")
    return notes


def fraction(share):
    """Share of I_C as a fraction in 32nds where it is one."""
    thirty_seconds = share * 32
    if not math.isclose(thirty_seconds, round(thirty_seconds), abs_tol=1e-9):
        return f"{share:.3f}"
    numerator, denominator = round(thirty_seconds), 32
    while numerator % 2 == 0 and denominator > 1:
        numerator, denominator = numerator // 2, denominator // 2
    return f"{numerator}/{denominator}"


def fine_section(design, tables, results):
    lines = []
    add = lines.append
    fine = design.fine
    nominal = NOMINAL_CODE
    add("Fine tuning")
    add(f"  mirror {FINE_MIRROR_UNITS}/{FINE_LOAD_UNITS} of a side on {FINE_LOAD_UNITS}-unit loads, so X = "
        f"{fine.mirror:g} on the ring's {X_M}-unit fine tails")
    add(f"  floor legs: {FLOOR_TARGET:.2f} of I_C with the pair steered away needs {design.floor_need:.2f} bias units "
        f"a side, drawn {fine.floor / UNIT_SHARE:.2f} ({fraction(fine.floor)} of I_C)")
    add(f"  {'floor':>7} {'with X':>6} " + " ".join(f"{f'{v_d:+.2f} V':>8}" for v_d in FLOOR_PROBE_V_D)
        + "  ss_cold code 0 (MHz)")
    for floor, frequencies in FLOOR_PROBES.items():
        steps = np.diff(frequencies)
        trend = "rises" if steps.min() > 0 else f"folds back, {steps.min():+.2f} MHz at worst"
        add(f"  {fraction(floor):>7} {fine.mirror * floor:6.2f} " + " ".join(f"{f:8.2f}" for f in frequencies)
            + f"  {trend}")
    add("  Floor probe runs on the extracted core with the 8 um pair (scratch runs, each control from its own "
        "operating point, 60 to 96 ns window), not sign-off runs. with X: the fine current kept, in I_C.")
    add(f"  split tails: the {STAGE_CURRENT[1] * 1e6:.0f} uA stage budget at code {nominal}, with its coded floor "
        f"legs, leaves {design.tail_budget:.2f} bias units a side, drawn {fine.tail / UNIT_SHARE:.2f} "
        f"({fraction(fine.tail)} of I_C)")
    add(f"  coded floor legs on b2 to b4, {fine.floor_unit * 32:g}/32 of I_C a unit: {fine.floor_at(31) * 32:g}/32 "
        f"of I_C from code 28, {fine.floor_at(nominal) * 32:g}/32 at code {nominal}")
    extra = fine.mirror * (fine.floor_at(31) - fine.floor)
    add(f"  fine current a stage below code 4: {fine.least:.2f} I_C least (pair steered), {fine.quiescent:.2f} I_C at "
        f"v_d 0, {fine.largest:.2f} I_C largest, and {extra:.2f} I_C more from code 28")
    add(f"  the stage carries {stage_current(nominal, fine) * 1e6:.1f} uA at code {nominal}, "
        f"{coarse_current(nominal) * (1 + fine.quiescent) * 1e6:.1f} uA of it without the coded legs")
    add(f"  fine pair at L = {FINE_LENGTH_UM:.0f} um, gm/ID {FINE_GM_ID:.0f} at the code 0 tail of "
        f"{design.tail(0) * 1e6:.2f} uA: W = {design.fine_width:.2f} um")
    add(f"  degeneration G(code) = G_0 + G_u code, typical: R_FIXED_DRAWN {fine.r_fixed / 1e3:.1f} kOhm "
        f"(G_0 = {1e6 / fine.r_fixed:.3f} uS) and R_BIT0_DRAWN {R_BIT0_DRAWN / 1e3:.1f} kOhm "
        f"(G_u = {1e6 / R_BIT0_DRAWN:.3f} uS), from the transistor runs")
    trims = trim_slopes(design, tables)
    by_code = sorted(trims, key=lambda corner: trims[corner][0])
    low, high = by_code[0], by_code[-1]
    g_0, g_u = design.rule
    add(f"  by the slope law, {K_TARGET / 1e6:.0f} MHz/V at {low} code {trims[low][0]} and {high} code "
        f"{trims[high][0]} with the df/dI_t of their trim runs takes G_0 = {g_0 * 1e6:.3f} uS "
        f"({1e-3 / g_0:.1f} kOhm) and G_u = {g_u * 1e6:.3f} uS ({1e-3 / g_u:.1f} kOhm)")
    weights = ss_cold_weights(design, tables)
    add(f"  {'branch':<8} {'R (kOhm)':>9} {'rppd':>15} {'switch W (um)':>14} "
        f"{'R_on (kOhm)':>12} {'weight':>7}")
    length, bends = rppd_geometry(fine.r_fixed)
    add(f"  {'fixed':<8} {fine.r_fixed / 1e3:9.1f} {f'l={length:.2f}u b={bends}':>15}")
    for bit, (resistance, width) in enumerate(zip(fine.branches, fine.switches)):
        length, bends = rppd_geometry(resistance / 2)
        r_on = design.r_on_unit * SWITCH_MIN_UM / width
        add(f"  {f'bit {bit}':<8} {resistance / 1e3:9.1f} {f'l={length:.2f}u b={bends}':>15} {width:14.2f} "
            f"{r_on / 1e3:12.2f} {weights[bit]:+7.1%}")
    add(f"  rppd w={RPPD_WIDTH_UM}u, each branch drawn as two such halves. R_on and the weight against 2^k G_u are "
        "taken at ss_cold code 31, where the switches are weakest.")
    add("")

    add("Fine slope dI_t/dv_d = X / (1/G + 2/gm) a stage, at the trimmed codes of the extracted core")
    add(f"{'corner':<8} {'code':>4} {'G (uS)':>8} {'1/G (kOhm)':>11} {'2/gm (kOhm)':>12} {'slope (uA/V)':>13} "
        f"{'K run (MHz/V)':>14} {'df/dI_t (MHz/uA)':>17}")
    for corner, (code, slope, gm_term, _, gain) in trims.items():
        model = Model(design, tables, corner)
        g = model.conductance(code)
        segments = gain_segments(CORE_TRIM[corner]["staircase"])
        add(f"{corner:<8} {code:4d} {g * 1e6:8.2f} {1e-3 / g:11.1f} {gm_term / 1e3:12.1f} {slope * 1e6:13.1f} "
            f"{f'{segments.min():.1f} to {segments.max():.1f}':>14} {gain / slope / 1e12:17.2f}")
    add("  K run: trim bench on the extracted core (signoff sim signoff/vco.toml trim --corner C). df/dI_t is its "
        "end-to-end gain over the slope.")
    add("")

    add("Slope steps between adjacent codes (uA/V)")
    add(f"{'corner':<8} {'least':>16} {'largest':>16} {'15 to 16':>9} {'15 to 16, DC run':>17}")
    for corner, result in results.items():
        steps = slope_steps(result.slopes) * 1e6
        least, most = int(np.argmin(steps)), int(np.argmax(steps))
        run = (dc_slope(corner, 16) - dc_slope(corner, 15)) * 1e6
        add(f"{corner:<8} {f'{steps[least]:+.2f} ({least} to {least + 1})':>16} "
            f"{f'{steps[most]:+.2f} ({most} to {most + 1})':>16} {steps[15]:+9.2f} {run:+17.2f}")
    add("")

    add("Model against the DC run of the fine block (copies of one ring stage's coarse and fine tails, cells of "
        f"2c1dbe2, so the model takes their {fraction(FINE_DC_FLOOR)} floor and leaves out the coded floor legs)")
    add(f"{'corner':<8} {'code':>4} {'I_C run (uA)':>13} {'I_t/I_C at 0':>13} {'slope (uA/V)':>14} {'run/model':>10} "
        f"{'outer/inner':>12} {'I_t/I_C at -0.7 V':>18}")
    ratios = []
    uncoded = replace(design, fine=replace(fine, floor=FINE_DC_FLOOR, floor_unit=0.0))
    for corner in CORNERS:
        model = Model(uncoded, tables, corner)
        for code in sorted(code for name, code in FINE_DC if name == corner):
            i_c, i_0 = dc_point(corner, code, 0.0)
            slope = dc_slope(corner, code)
            inner = dc_slope(corner, code, v_d=V_D_MAX / 2)
            outer = 2 * slope - inner
            ratio = slope / model.slope(code)
            ratios.append((ratio, corner, code))
            steered_run = dc_point(corner, code, -0.7)[1] / i_c
            steered_model = model.fine(code, -0.7) / coarse_current(code)
            add(f"{corner:<8} {code:4d} {i_c * 1e6:13.2f} {f'{i_0 / i_c:.3f}/{uncoded.fine.quiescent:.3f}':>13} "
                f"{f'{slope * 1e6:.1f}/{model.slope(code) * 1e6:.1f}':>14} {ratio:10.3f} {outer / inner:12.3f} "
                f"{f'{steered_run:.3f}/{steered_model:.3f}':>18}")
    add("  Pairs are run/model. outer/inner is the run's slope over the outer quarters of +-0.25 V against the "
        "inner half.")
    least, most = min(ratios), max(ratios)
    add(f"  note: the run's slope is {least[0]:.2f} of the law's at {least[1]} code {least[2]} and {most[0]:.2f} at "
        f"{most[1]} code {most[2]}. The law leaves out the pair's body effect and takes the switches at VSB = 0.")
    return lines


def coded_section(design, tables, results):
    lines = []
    add = lines.append
    length = design.load_length
    finger_length = design.finger_length
    fine = design.fine
    unit_wl = design.diode_unit / finger_length
    base_wl = design.diode_ratio(0)
    top_wl = design.diode_ratio(31)
    floor_need = (FLOOR_TOP - fine.floor) / (2 ** len(CODED_BITS) - 1)
    add("Coded load (diode fingers and floor legs on b2, b3 and b4, binary from b2)")
    add(f"  diode: DIODE_UNIT_UM {design.diode_unit:g} um at FINGER_LENGTH_UM {finger_length:g} um, W/L {unit_wl:g} a "
        f"unit, so the half goes from W/L {base_wl:.2f} below code 4 to {top_wl:.2f} from code 28. Both are set from "
        f"the trim runs on the extracted core below, because the tables can't predict the top segment of the "
        f"ss_cold span.")
    add(f"  table rule: from the ff_hot code 0 bound W/L {design.bounds['ratio_max']:.2f} to DIODE_WL_TOP "
        f"{DIODE_WL_TOP:g} over the seven units takes {design.diode_unit_need:.3f} um a unit at L = "
        f"{finger_length:g} um (W/L {design.diode_unit_need / finger_length:.2f} a unit), against the drawn "
        f"{design.diode_unit:g} um.")
    add(f"  {'attempt':<8} {'unit (um)':>9} {'L (um)':>7} {'W/L a unit':>10} {'ss_cold code':>12} {'diode W/L':>9} "
        f"{'gain segments (MHz/V)':>26}")
    for number, (unit, unit_length, code, ratio, segments) in enumerate(FINGER_ATTEMPTS, 1):
        gains = ", ".join(f"{value:g}" for value in segments)
        add(f"  {number:<8} {unit:9.2f} {unit_length:7.2f} {unit / unit_length:10.2f} {code:12d} {ratio:9.2f} "
            f"{gains:>26}")
    add(f"  trim bench on the extracted core (signoff sim signoff/vco.toml trim --corner ss_cold), diode W/L with the "
        f"4 um half as drawn. Only the short finger lifted the top segment over {K_LIMITS[0] / 1e6:.0f} MHz/V.")
    unit_width, unit_length = floor_leg(fine.floor_unit)
    add(f"  floor: from {fraction(fine.floor)} of I_C to FLOOR_TOP {fraction(FLOOR_TOP)} takes "
        f"{floor_need * 32:.3f}/32 a unit, a {floor_leg_width(floor_need):.3f} um leg at L = {BIAS_LENGTH_UM:g} um. "
        f"Drawn {unit_width:g}u/{unit_length:g}u, the least width at a power of two of the bias length, "
        f"{fine.floor_unit * 32:g}/32 a unit and {fine.floor_at(31) * 32:g}/32 from code 28.")
    legs = fine.floor_legs()
    ss_cold = tables["ss_cold"][NMOS]
    vdd = CORNERS["ss_cold"].vdd
    widest = floor_loss(ss_cold, 31, legs[-1], FINGER_MIN_UM, vdd)
    add(f"  floor switches: on a {FINGER_MIN_UM} um switch the b{CODED_BITS[-1]} leg loses {widest:.1%} at ss_cold "
        f"code 31, so under {FINGER_SWITCH_SHARE:.0%} it takes {design.floor_switch_need:.3f} um, drawn "
        f"{design.floor_switches[-1]:g} um, and the switches halve with their legs to {FINGER_MIN_UM} um.")
    losses = finger_losses(design, tables)
    worst = max(CORNERS, key=lambda name: max(losses[name]))
    rule = FINGER_SWITCH_RATIO * design.diode_unit / length * SWITCH_LENGTH_UM
    add(f"  finger switches: the b2 switch takes a W/L of {FINGER_SWITCH_RATIO:g} times the unit's width over the "
        f"{length:g} um load length ({rule:.3f} um, drawn {design.finger_switches[0]:g} um on the "
        f"{FINGER_SWITCH_GRID_UM} um grid), and b3 and b4 double it. gm R_on at {V_REPLICA * 1e3:.0f} mV, with the "
        f"finger at its own length, must stay under {FINGER_SWITCH_SHARE:.0%} at every corner and is at most "
        f"{max(losses[worst]):.1%} at {worst}.")
    add("  twins: a quarter of each finger. A quarter under the least width is raised to it and l grows by the same "
        "factor. Twin switches are a quarter of the ring's, rounded up on the grid.")
    add(f"  {'bit':<4} {'units':>5} {'finger (um)':>11} {'W/L':>5} {'switch (um)':>11} "
        f"{'gm R_on, ' + '/'.join(CORNERS):>28} {'twin w/l (um)':>14} {'twin switch':>11}")
    for index, (bit, finger, switch) in enumerate(zip(CODED_BITS, design.fingers(), design.finger_switches)):
        loss = "/".join(f"{losses[name][index]:.1%}" for name in CORNERS)
        twin = "/".join(f"{value:.2f}" for value in replica_twin(finger, finger_length))
        add(f"  {f'b{bit}':<4} {2 ** index:5d} {finger:11.2f} {finger / finger_length:5.2f} {switch:11.2f} "
            f"{loss:>28} {twin:>14} {twin_switch(switch):11.2f}")
    add(f"  {'bit':<4} {'floor leg w/l (um)':>18} {'of I_C':>8} {'switch (um)':>11} {'gm R_on, ss_cold code 31':>25}")
    for bit, share, switch in zip(CODED_BITS, legs, design.floor_switches):
        leg = "/".join(f"{value:.2f}" for value in floor_leg(share))
        add(f"  {f'b{bit}':<4} {leg:>18} {f'{share * 32:g}/32':>8} {switch:11.2f} "
            f"{floor_loss(ss_cold, 31, share, switch, vdd):25.1%}")
    add("  A lengthened leg is taken at its W/L and the bias length, where the tables stop.")
    add(f"{'corner':<8} {'run code':>8} {'diode W/L':>9} {'floor':>8} {'K run (MHz/V)':>15} {'model code':>10} "
        f"{'diode W/L':>9} {'floor':>8}")
    for name, result in results.items():
        code, least, largest = FINGER_TRIM[name]
        model = result.trimmed
        add(f"{name:<8} {code:8d} {design.diode_ratio(code):9.2f} {f'{fine.floor_at(code) * 32:g}/32':>8} "
            f"{f'{least:g} to {largest:g}':>15} {model:10d} {design.diode_ratio(model):9.2f} "
            f"{f'{fine.floor_at(model) * 32:g}/32':>8}")
    add(f"  run code: trimmed code of attempt 3 on the extracted core, and the nominal code is {NOMINAL_CODE}. "
        f"model code: the rows below. diode W/L with the sized half of W/L {base_wl:.2f}, and the sized floor in I_C "
        "at both codes.")
    ff_hot = diode_shares(design, tables, "ff_hot")
    slow = diode_shares(design, tables, "ss_cold")
    add(f"  diode at {V_REPLICA * 1e3:.0f} mV as a share of I_C: ff_hot {ff_hot[0]:.3f} at code 0 and {ff_hot[3]:.3f} "
        f"at code 3 (W/L {base_wl:.2f}), ss_cold {slow[28]:.3f} at code 28 and {slow[31]:.3f} at code 31 "
        f"(W/L {top_wl:.2f})")
    add("")

    steps, df_di = ss_cold_steps(design, tables)
    code, segments = FINGER_ATTEMPTS[-1][2], FINGER_ATTEMPTS[-1][4]
    f_run = p1_reference(segments)
    per_unit = DIODE_SHIFT * unit_wl / DIODE_SHIFT_WL
    floor_unit = fine.mirror * fine.floor_unit * coarse_current(code)
    add("Bit weights against one code step at ss_cold, -0.25 V (review case P1)")
    add(f"  A diode 2 um wider at L = 0.4 um (W/L +{DIODE_SHIFT_WL:g}, 10 to 15) moved ss_cold at -0.25 V by "
        f"{DIODE_SHIFT:.1%} in the recorded runs. The shift is scaled by W/L, so a unit of {design.diode_unit:g} um "
        f"at L = {finger_length:g} um (W/L +{unit_wl:g}) moves it by {per_unit:.2%}.")
    add(f"  Attempt 3 trims ss_cold at code {code}, taken at {F_TARGET / 1e6:.0f} MHz at v_d 0, and its two lower "
        f"segments ({segments[0]:g} and {segments[1]:g} MHz/V) put -0.25 V at {f_run / 1e6:.2f} MHz.")
    add(f"  The coarse law carries that to every code as f (32 + code) / {32 + code}, so one code step, "
        f"f / (32 + code), is {f_run / (32 + code) / 1e6:.2f} MHz.")
    add(f"  A floor unit adds X {fine.floor_unit * 32:g}/32 of I_C of fine current ({floor_unit * 1e6:.2f} uA at code "
        f"{code}) at {df_di * 1e-12:.2f} MHz/uA, the run's first segment over the model's slope there.")
    add(f"  {'bit':<4} {'units':>5} {'diode (MHz)':>11} {'floor (MHz)':>11}   at code {code}")
    for index, bit in enumerate(CODED_BITS):
        add(f"  {f'b{bit}':<4} {2 ** index:5d} {2 ** index * per_unit * f_run / 1e6:+11.2f} "
            f"{2 ** index * floor_unit * df_di / 1e6:+11.2f}")
    add(f"  {'step':<9} {'units':>5} {'code step':>9} {'diode':>7} {'floor':>7} {'net (MHz)':>9}")
    for low, (coarse, diode, floor) in steps.items():
        net = coded_units(low + 1) - coded_units(low)
        add(f"  {f'{low} to {low + 1}':<9} {net:+5d} {coarse / 1e6:9.2f} {diode / 1e6:+7.2f} {floor / 1e6:+7.2f} "
            f"{(coarse + diode + floor) / 1e6:+9.2f}")
    add("  A carry nets one unit, so every step carries b2's weight alone. The check passes while the net rises at "
        "every step.")
    return lines


def pair_section(design, tables, results, rows):
    lines = []
    add = lines.append
    nominal = NOMINAL_CODE
    i_half = pair_balance_current(design)
    gm_id = pair_gm_id(tables["tt"][NMOS], design.pair_width, i_half)
    spare = design.c_target - design.c_other
    off = max(abs(f_model / f_trim - 1) for corner, *_, f_trim, f_model in rows if corner != "tt")
    add(f"Pair and node capacitance at tt, code {nominal}")
    add(f"  pair at L = {PAIR_LENGTH_UM} um: PAIR_WIDTH_UM = {design.pair_width:.2f} um from the probe runs below, "
        f"gm/ID {gm_id:.1f} at {i_half * 1e6:.1f} uA a side. The table rule, gm/ID {PAIR_GM_ID:.0f} there, takes "
        f"W = {design.pair_width_need:.2f} um.")
    width, side = next(probe[:2] for probe in PAIR_PROBES if probe[1])
    add(f"  no ring-node MIM: the pair's gate load takes its place. The {width:g} um pair ran with {side:g} um MIMs "
        f"in the probe runs below and with {TRIM_MIM_SIDE_UM:g} um MIMs in the schematic trim runs.")
    model_mim = (f"so a MIM of {spare * 1e15:.1f} fF (w = l = {design.mim_model_side:.2f} um)" if spare > 0 else
                 f"so no MIM, and the node is {-spare * 1e15:.1f} fF over the target")
    add(f"  model alone: node C for {F_TARGET / 1e6:.0f} MHz {design.c_target * 1e15:.1f} fF from the tables "
        f"({design.c_target * C_EFF_SCALE * 1e15:.1f} fF effective), devices and wire "
        f"{design.c_other * 1e15:.1f} fF, {model_mim}")
    probe = [row[4] for row in PAIR_PROBES if row[0] == design.pair_width and row[2:4] == ("tt", nominal)]
    ran = f", where the tt probe below ran {probe[0]:.1f} MHz" if probe else ""
    add(f"  note: with the drawn cells the model puts code {nominal} at {results['tt'].codes[nominal] / 1e6:.1f} MHz"
        f"{ran}. Away from tt the model is up to {off:.0%} off the trim runs (rows below), so the node follows the "
        "runs.")
    add(f"  {'pair W (um)':>11} {'MIM (um)':>8} {'corner':<8} {'code':>4} {'f at 0 (MHz)':>12} "
        f"{'K span (MHz/V)':>15} {'K top 25 mV':>11} {'tail (V)':>8} {'tables (V)':>10}")
    above = []
    for width, side, corner, code, f_zero, span, top, tail in PAIR_PROBES:
        table = Model(design, tables, corner).tail_node(code, V_D_MAX, width)
        if tail is not None:
            above.append(table - tail)
        span_text = f"{span[0]:.1f} to {span[1]:.1f}" if span else "-"
        add(f"  {width:11.2f} {f'{side:.2f}' if side else '-':>8} {corner:<8} {code:4d} {f_zero:12.1f} "
            f"{span_text:>15} {f'{top:.1f}' if top else '-':>11} {f'{tail:.3f}' if tail else '-':>8} {table:10.3f}")
    add("  Probe runs on the extracted core (scratch runs, each control from its own operating point, 60 to 90 ns "
        f"window), not sign-off runs. tail: the tail node at {V_D_MAX:+.2f} V. tables: the same node from the tables "
        "with the pair switched fully, its gate at vdd and its drain at the model's low level.")
    add(f"  note: the tables put the tail node {min(above) * 1e3:.0f} to {max(above) * 1e3:.0f} mV above the probes, "
        "because they are taken at VSB = 0, so the pair width follows the probes.")
    return lines


def report(design, tables, results, candidates):
    lines = []
    add = lines.append
    add("averingtune sizing from the gm/ID tables")
    add("")
    add("Load length candidates (every candidate carries the drawn pair and no ring-node MIM)")
    add(f"{'L (um)':>7} {'diode W/L':>10} {'biased W/L':>11} {'pair W (um)':>12} {'model MIM':>10} "
        f"{'gain':>5} {'failed':>7}  note")
    for length, cand, cand_results, failures, error in candidates:
        if cand is None:
            add(f"{length:7.2f} {'-':>10} {'-':>11} {'-':>12} {'-':>10} {'-':>5} {'-':>7}  {error}")
        else:
            model_mim = f"{cand.mim_model_side:.2f}" if cand.mim_model_side else "none"
            add(f"{length:7.2f} {cand.w_diode / length:10.2f} {cand.w_biased / length:11.2f} "
                f"{cand.pair_width:12.2f} {model_mim:>10} {worst_gain(cand_results):5.2f} "
                f"{failures:7d}  {error}")
    add("  model MIM: the side in um that the model alone takes for 433 MHz at tt, code "
        f"{NOMINAL_CODE}, none where the devices and wire alone exceed the node; gain: the worst stage gain over "
        "the corners")
    drawn = math.isclose(design.load_length, LOAD_LENGTH_UM)
    add(f"  The design is sized at the {design.load_length:g} um load"
        + (", LOAD_LENGTH_UM, where the transistor runs were taken." if drawn else "."))
    pick = table_choice(candidates)
    if pick is not None and not math.isclose(pick[0], design.load_length):
        add(f"  By the tables alone (fewest failed checks, then the largest worst stage gain) the {pick[0]:g} um "
            "load would be taken.")
    add("")

    b = design.bounds
    add("Load window (W/L of one half)")
    add(f"  ff_hot code 0 bound, diode at 450 mV <= {DIODE_SHARE_MAX:.0%} of I_C: W/L <= {b['ratio_max']:.2f}")
    add(f"  ss_cold code 31 bound, equal halves carry I_C + {I_T_MIN * 1e6:.0f} uA with vbp >= {VBP_MIN} V: "
        f"W/L >= {b['ratio_min_equal']:.2f}")
    add(f"  choice: {design.load_reason}, biased/diode = {design.w_biased / design.w_diode:.2f}")
    add("")

    nominal = NOMINAL_CODE
    rows = trim_rows(tables)
    lines += pair_section(design, tables, results, rows)
    add("")

    lines += fine_section(design, tables, results)
    add("")

    lines += coded_section(design, tables, results)
    add("")

    add("Devices (one stage side, replica at quarter scale)")
    add(f"{'cell':<13} {'device':<7} {'quantity':<8} {'value':>9}  reason")
    for cell, instance, quantity, value, reason in devices(design):
        shown = f"{value:>9}" if isinstance(value, str) else f"{value:9.3f}"
        add(f"{cell:<13} {instance:<7} {quantity:<8} {shown}  {reason}")
    add("  The tables are taken at VSB = 0, so body effect is not in the pairs' gm or capacitances, nor in the "
        "switches' on resistance.")
    add("  Mirrors are taken as exact, and every rppd follows the sheet resistance only, without its temperature "
        "drift.")
    add("  The calibration constants are one number for every corner and code, fitted at tt.")
    add(f"  The ring nodes carry {C_WIRE_DRAWN * 1e15:.2f} fF of wire each from the extracted core, and "
        f"{C_WIRE * 1e15:.2f} fF in the schematic trim runs that the calibration refits.")
    add("")

    add(f"Corners (code {nominal} unless named, v_d = 0 unless named)")
    add(f"{'':<46}" + "".join(f"{name:>12}" for name in results))

    def row(label, values):
        add(f"{label:<46}" + "".join(f"{value:>12}" for value in values))

    rs = list(results.values())
    row("I_D0, diode at 450 mV (uA)", [f"{r.i_d0 * 1e6:.2f}" for r in rs])
    row("swing over v_d (V)", [f"{r.swing_min:.3f}-{r.swing_max:.3f}" for r in rs])
    row("node C from the tables (fF)", [f"{r.c_node * 1e15:.1f}" for r in rs])
    row("node C, effective (fF)", [f"{r.c_effective * 1e15:.1f}" for r in rs])
    for code in (0, nominal, 31):
        for v in V_D_SAMPLES:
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
        for v in V_D_SAMPLES:
            row(f"stage gain, code {code}, v_d {v:+.2f}", [f"{r.gains[(code, v)]:.2f}" for r in rs])
    for code, v in ((0, V_D_MAX), (31, -V_D_MAX)):
        row(f"balance below vdd, code {code}, v_d {v:+.2f} (mV)", [f"{r.drops[(code, v)] * 1e3:.0f}" for r in rs])
    row("ring power at trimmed code (uW)", [f"{r.ring_power * 1e6:.0f}" for r in rs])
    add("")

    scale, derating = refit(tables)
    add("Model against the trim runs (schematic, fine block before 2c1dbe2, signoff sim signoff/vco.toml trim "
        "--corner C)")
    add(f"  refit at tt: C_EFF_SCALE {scale:.3f}, DF_DI_DERATING {derating:.3f}")
    add(f"{'corner':<8} {'run':<9} {'code':>4} {'v_d':>6} {'f trim':>8} {'f model':>8} {'error':>7}")
    for corner, run, code, v_d, f_trim, f_model in rows:
        add(f"{corner:<8} {run:<9} {code:4d} {v_d:+6.3f} {f_trim / 1e6:8.1f} {f_model / 1e6:8.1f} "
            f"{f_model / f_trim - 1:+7.1%}")
    add("")
    add(f"{'corner':<8} {'code':>4} {'K trim (MHz/V)':>22} {'K model (MHz/V)':>22} {'power trim':>11} "
        f"{'ring model':>11}")
    design_trim = trim_design()
    for corner, run in TRIM.items():
        trim_k = "/".join(f"{k / 1e6:.0f}" for k in trim_segments(rows, corner, 4))
        model_k = "/".join(f"{k / 1e6:.0f}" for k in trim_segments(rows, corner, 5))
        model = Model(design_trim, tables, corner)
        ring = STAGES * (coarse_current(run["code"]) + model.fine(run["code"], 0.0)) * model.vdd
        add(f"{corner:<8} {run['code']:4d} {trim_k:>22} {model_k:>22} {run['power']:11.1f} {ring * 1e6:11.1f}")
    add("  power trim: supply power of the whole VCO at v_d 0 (ring, replica loop, DAC, fine tune and buffer); "
        "ring model: the four stages alone, in uW")
    for note in trim_notes(rows, results, model_crossings(tables)):
        add(f"  note: {note}")
    add("  note: the trim bench records the buffered output only, so the ring swing is not compared in these runs.")
    add("")

    swings = switching_rows(tables)
    add("Model against the switching run (netlists of the trim runs, signoff sim signoff/vco.toml switching "
        "--corner ff_hot)")
    add(f"{'corner':<8} {'code':>4} {'v_d':>6} {'f run':>8} {'f model':>8} {'swing run':>10} {'swing model':>11}")
    for corner, code, v_d, f_run, f_model, swing_run, swing_model in swings:
        add(f"{corner:<8} {code:4d} {v_d:+6.2f} {f_run / 1e6:8.1f} {f_model / 1e6:8.1f} {swing_run * 1e3:10.1f} "
            f"{swing_model * 1e3:11.1f}")
    for note in swing_notes(swings):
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
