averingtune 433 MHz ring VCO
============================

Description
-----------

averingtune is a differential ring VCO for the 433 MHz frequency synthesizer of a low-IF ISM-band
transceiver, built on IHP SG13G2 with the kit's sg13_lv devices. Four NMOS source-coupled stages with
symmetric PMOS loads form the ring. A quarter-scale replica stage and a five-transistor OTA hold the load
drop at 450 mV by driving the biased half of every load. A 5-bit binary DAC, coded on pins, sets the
stage current for coarse tuning. A degenerated NMOS pair adds fine-tuning current to the ring tails
only, so the replica never sees it. The degeneration of that pair and the diode half of every load
both follow the code bits, because the code stands in for the corner: the slow corner trims at high
codes and needs a steeper fine slope and a stronger diode, the fast corner trims at low codes and needs
neither. A MIM capacitor on every ring node centres the band, and a differential-to-CMOS buffer drives
the output.

The topology is that of "Automatic Design of Micropower CMOS Voltage Controlled Oscillator (433 MHz)
for PLL Application" (A. Ayed, M. Lahiani, H. Ghariani, Journal of Applied Sciences), section "Topology
of the ring VCO", and the sizing follows the top-down gm/ID method of its section "Methodology of VCO
optimization". That paper is called the reference design below.

Block diagram
-------------

::

    iref ──► coarse_dac ──vbn (coded tail bias)──────┬──────────┐
    b4..b0 ─►    │      ──vbc (fixed bias)──┐        │          │
                 │      ──cut2..cut4 (coded diode fingers)──────┼──► vco_core
                 │      ──vbh (hold bias)───┼────────┼──────┐   │
                 │                          ▼        ▼      ▼   ▼
    vctrlp ─► fine_tune ──vbf (fine tail bias)──► vco_core: four delay_cell stages
    vctrln ─►                                      replica_cell + ota ──vbp──► every biased load half
    vsw ─────────────────────────────────────────► ota (compares the replica drop with vsw)
                                                   stage 4 ──► out_buffer ──► out (10 fF)
    en ──► coarse_dac, vco_core, out_buffer

The ring, the replica and the OTA form the drawn core (vco_core). The DAC, the fine block and the
buffer are schematic cells placed beside it in the top level (vco).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 24 50

   * - Port
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.08 to 1.32 V
     - Supply
   * - vss
     - supply
     - 0 V
     - Ground
   * - en
     - input
     - CMOS
     - 1 runs the VCO. 0 stops the ring, pulls one ring node toward the swing's low level through a
       5 uA hold device, presets vbp to the reference diode level and holds out low.
   * - iref
     - input
     - 10 uA drawn out of the pin
     - Reference current into a PMOS diode to vdd
   * - vsw
     - input
     - vdd - 0.45 V
     - Swing reference of the replica loop, a gate input
   * - b0 to b4
     - input
     - CMOS, static
     - Coarse code, b4 is the MSB
   * - vctrlp, vctrln
     - input
     - 0.7 V common mode
     - Fine control, -0.25 to 0.25 V differential, gate inputs. The frequency rises with
       vctrlp - vctrln.
   * - out
     - output
     - CMOS
     - VCO clock into 10 fF

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Condition
     - Value
   * - Supply vdd
     - 1.08 to 1.32 V, 1.2 V typical
   * - Temperature
     - -40 to 85 C, 27 C typical
   * - Reference current
     - 10 uA drawn out of iref
   * - Swing reference vsw
     - vdd - 0.45 V
   * - Fine control
     - 0.7 V common mode, -0.25 to 0.25 V differential
   * - Coarse code
     - 0 to 31, static
   * - Load on out
     - 10 fF

The testbenches drive every input through a source impedance. The reference is a 10 uA sink with
10 MOhm in parallel, vsw is fed through 10 kOhm, each control input through 10 kOhm, each code pin and
en through 1 kOhm.

Every row is signed off at three corners:

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 14 16 38

   * - Corner
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors, HBT
     - What it covers
   * - tt
     - tt
     - 1.2
     - 27
     - typical
     - Nominal operation. The nominal-frequency and power rows are judged here only.
   * - ss_cold
     - ss
     - 1.08
     - -40
     - wcs
     - Least headroom. The diode half is weakest, the biased half must carry almost all of the stage
       current, and the replica loop has its least phase margin.
   * - ff_hot
     - ff
     - 1.32
     - 85
     - bcs
     - The diode half is strongest and carries near half of I_C at code 0, so the stage gain is lowest
       at low codes.

The crossings that these ranges also allow (ss at 85 C, ff at -40 C, ff at 85 C and 1.08 V, ss with bcs
and ff with wcs passives) were run once outside CI with each block's shortest bench and the trim
bench. Every block worked at each of them, the replica loop kept at least 62 degrees of phase margin,
and 433 MHz lay inside the fine span with at least 35 % spare. The fine gain is met at the three ff
crossings and misses in the outer segments at the two ss crossings, as at ss_cold (Crossings, section
"Results"). The switching and startup benches were not run at the crossings.

Electrical characteristics
--------------------------

Every figure below comes from the CI run recorded in the README, which ran ``signoff run
signoff/vco.toml`` and ``signoff run signoff/vco_core.toml`` on a clean clone and ended SIGNOFF OPEN and
SIGNOFF PASS. A figure marked "extracted layout" was simulated with the vco_core netlist extracted from
its layout in that run, beside the schematics of the DAC, the fine block and the buffer. The replica
loop is opened in the core's schematic, because the specification judges its phase margin on the
schematic. Figures in parentheses are at corners that the row does not judge. A stretch row is printed
and gates nothing. Rows with the limit marked "project" are the project's own checks beside the
specification's limits.

.. list-table:: Electrical characteristics, the CI run recorded in the README
   :header-rows: 1
   :widths: 24 13 11 11 11 14 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Source
   * - Frequency at the nominal code 13, zero control (MHz)
     - 411.35 to 454.65, tt
     - 432.87
     -
     -
     - met
     - extracted layout
   * - Output swing (% of vdd)
     - 90 or more
     - 100.0
     - 100.0
     - 100.0
     - met
     - extracted layout
   * - Trimmed code
     -
     - 13
     - 25
     - 2
     - printed
     - extracted layout
   * - Spare of 433 MHz in the fine span of the trimmed code (%)
     - 10 or more
     - 47.88
     - 49.68
     - 36.46
     - met
     - extracted layout
   * - Fine gain segments at the trimmed code (MHz/V)
     - 80 to 200
     - 90.9 to 104.3
     - 62.4 to 110.6
     - 124.6 to 149.7
     - met at tt and ff_hot, open at ss_cold
     - extracted layout
   * - Replica drop over 32 codes (mV)
     - 410 to 490
     - 449.7 to 453.3
     - 450.8 to 453.2
     - 447.5 to 452.3
     - met
     - extracted layout
   * - Supply power at 433 MHz (uW)
     - 600 or less, tt
     - 495.3
     - (453.8)
     - (516.0)
     - met
     - extracted layout
   * - Current with en = 0 (uA)
     - stated
     - 21.8
     - 21.4
     - 24.6
     - printed
     - extracted layout
   * - Duty cycle at the nominal code, 16 mismatch samples (%)
     - 45 to 55
     - 47.98 to 50.75
     -
     -
     - met
     - extracted layout
   * - Replica loop phase margin over 32 codes (deg)
     - 55 or more
     - 89.7 to 90.8
     - 64.9 to 71.6
     - 93.5 to 93.6
     - met
     - schematic
   * - Enable to 1 % settling, codes 0 and 31 (ns)
     - 1000 or less
     - 76.7, 48.8
     - 85.6, 51.2
     - 65.3, 44.3
     - met
     - extracted layout
   * - Least ring swing over 32 stepped codes, v_d -0.25 and +0.25 V (mV)
     - 360 or more, project
     - 548.7, 583.2
     - 544.7, 617.2
     - 458.3, 453.7
     - met
     - extracted layout
   * - Least frequency step between codes, v_d -0.25 and +0.25 V (MHz)
     - 0.1 or more, project
     - 5.37, 6.09
     - 5.11, 5.11
     - 3.44, 6.12
     - met
     - extracted layout
   * - Least ring swing over v_d -0.7 to +0.7 V, codes 0 and 31 (mV)
     - 360 or more, project
     - 499.8, 497.0
     - 478.8, 430.9
     - 443.5, 495.2
     - met
     - extracted layout
   * - Least frequency rise between adjacent controls over v_d -0.7 to +0.7 V, codes 0 and 31 (MHz)
     - 0.1 or more, project
     - 7.51, 0.40
     - 0.90, -13.60
     - 17.34, 1.45
     - met at tt and ff_hot, open at ss_cold
     - extracted layout
   * - Replica drop at codes 0 and 31, 16 mismatch samples (mV)
     - 410 to 490, project
     - 445.20 to 458.94
     -
     -
     - met
     - extracted layout
   * - Least rise of a stage's tail current per code, 16 mismatch samples (uA)
     - 0.001 or more, project
     - 1.11 to 1.43
     -
     -
     - met
     - extracted layout
   * - Phase noise at 500 kHz offset, estimate from .noise with an impulse sensitivity function
       (dBc/Hz)
     - -88 or less, stretch
     - -90.52
     - -91.96
     - -89.43
     - met, estimate
     - extracted layout
   * - Supply pushing (MHz per 100 mV)
     - 3 or less, stretch
     - 16.64
     - 17.77
     - 14.54
     - missed
     - extracted layout
   * - Model frequency error against the transistors, 20 held-out points (%)
     - 3 or less
     - 1.510
     - 1.968
     - 1.885
     - met
     - model against extracted layout
   * - Model fine gain from -0.125 to +0.125 V against the transistors', codes 0, 10, 22 and 31 (%)
     - 10 or less, project
     - 1.538
     - 2.762
     - 5.811
     - met
     - model against extracted layout
   * - Core area, bounding box (um2)
     - reported, stretch
     - 2647
     -
     -
     - printed
     - drawn layout

Coarse and fine tuning
----------------------

The coarse DAC copies the reference current from a diode of 48 PMOS units (0.3 um by 2.5 um each).
A fixed source of 32 units and binary sources of 1, 2, 4, 8 and 16 units feed an NMOS tail diode
(vbn) through drain switches, and every ring stage's coarse tail is four times that diode. The coarse
current of one stage is therefore

.. math::

   I_C = I_u \, (32 + \mathrm{code}), \qquad I_u = \frac{4 \, I_{ref}}{48} = 0.833\ \mu\mathrm{A}

for code 0 to 31 and a 10 uA reference. The fixed 32 units keep the coded range near 2 to 1, and each
step is 1.6 to 3.1 % of I_C. The replica's coarse tail is a quarter of a ring stage's, and the
replica loop holds the load drop at every code.

These are the drawn ratios. Read through a copy of one stage's coarse tail with its drain at vdd / 2,
the model bench finds I_C = 0.868 uA (35.66 + code) at tt, 0.834 uA (34.44 + code) at ss_cold and
0.895 uA (36.65 + code) at ff_hot (CI run recorded in the README), so the stage current is 30.9 to
57.8 uA at tt. The line holds within 0.11 uA of every code (residuals of the same block runs, read
offline).

The fine block is an NMOS pair of 18 um by 1 um whose sources are joined by a degeneration switched
by the code pins. A fixed kit rppd of 205 kOhm stands in parallel with five binary branches of
930 kOhm / 2^k, each drawn as two halves with an NMOS switch between them at the pair's common source
level, gated by bit k. The degeneration conductance is therefore

.. math::

   G(\mathrm{code}) = G_0 + G_u \, \mathrm{code}, \qquad G_0 = \frac{1}{205\ \mathrm{k\Omega}}, \quad
   G_u = \frac{1}{930\ \mathrm{k\Omega}}

typical, from 205 kOhm at code 0 to 26.2 kOhm at code 31. ff_hot trims at low codes, where the ring's
frequency follows the fine current almost in proportion, and ss_cold at high codes, where the fine
current widens the swing, so the slope rises with the code. Each side's tail sits on vbn at 11/64 of
I_C. A floor leg of 3/32 of I_C on vbn pulls on each load diode, so that current stays whatever the
control. A small creep pair (2 um by 1 um, tails of 1/64 of I_C) on a kit rhigh of 2.2 MOhm shares the
loads and keeps the fine current rising where the main pair is fully steered. A PMOS mirror copies 7/8
of the vctrlp side's load current into the fine bias diode (vbf), and every ring stage's fine tail is
four times that diode, so X = 3.5. The fine current added to one ring stage is

.. math::

   I_t = X \left( \frac{9}{32} I_C + \left[ \frac{v_d}{1/G(\mathrm{code}) + 2/g_m} \right]_{\pm 11 I_C / 64}
   + \left[ \frac{v_d}{R_{cr}} \right]_{\pm I_C / 64} \right), \qquad X = 3.5

with v_d = vctrlp - vctrln, g_m that of one main input device, R_cr the creep resistor, and each bracket
limited to its pair's tail. The fine current is 0.98 I_C at zero control, 0.33 I_C at least with both
pairs steered away, and 1.64 I_C at most. The slope X / (1/G + 2/g_m) is 23.7 uA/V at ff_hot code 2,
52.5 uA/V at tt code 13 and 79.8 uA/V at ss_cold code 25 (sizing report), and it rises by 2.2 to
3.4 uA/V from each code to the next. The fine current is not mirrored into the replica, so it flows
into the diode half of each load and widens the ring's swing as it raises the stage current. The
frequency therefore rises more slowly with I_t than equation 1 of the reference design, f = I_B /
(2 N C_t V_sw), gives for a fixed swing (section "Topology of the ring VCO"). The fine gain is the
product of the two slopes, as in its equation 4:

.. math::

   K_{VCO} = \frac{\partial f}{\partial I_t} \, \frac{\partial I_t}{\partial v_d}

The trim bench searches from the nominal code for the code nearest 433 MHz at zero control. Where the
fine span of that code does not oscillate throughout, it tries the next code up and then the next code
down. At the trimmed code it steps v_d from -0.25 to +0.25 V in four segments of 125 mV and prints the
gain of each segment and the spare of 433 MHz at both ends of the span. The trimmed codes are 13, 25
and 2 at tt, ss_cold and ff_hot, and the spare is 36.46 % or more at every corner.

The coarse and fine tuning curves over all 32 codes come from the behavioural model below, fitted
at each corner and drawn beside the transistor points of the same run.

.. image:: fine_gain.png
   :alt: Frequency against the fine control at the trimmed codes

*Frequency against v_d at the trimmed code of each corner. The dotted line is 433 MHz.*

The fine gain row is met at tt (90.9 to 104.3 MHz/V at code 13) and ff_hot (124.6 to 149.7 MHz/V at
code 2), and open at ss_cold (62.4 to 110.6 MHz/V at code 25). At ss_cold the frequency follows an
S-shaped curve of the ring's fine current at 1.08 V. Where the fine current is under about 0.5 I_C the
swing falls under the replica's drop and the frequency hardly moves, and above about 1.25 I_C the
ring's low level reaches the pair and the tails and the frequency stops rising, so the outer segments
fall under 80 MHz/V. A sensitivity run found that the load half sets that curve, and three recorded
attempts on it met ss_cold but put ff_hot above its band (Design failures, section "Ring", entry "The
fine gain at ss_cold stays below 80 MHz/V at the ends of the span"). The row stays in the sign-off
pending list with this best figure. At ff_hot the trim search reached its bound of six runs at code 2
(439.6 MHz at zero control) without running codes 1 and 0, so the row there is judged one code above
the nearest.

The switching bench steps codes 0 to 15 and 15 to 31 on the pins at v_d = -0.25 V and +0.25 V at every
corner, in four runs side by side. Its least ring swing (453.7 mV) stays above 360 mV, 80 % of the
replica drop, and its least frequency step between codes (3.44 MHz, ff_hot at -0.25 V) stays above
0.1 MHz, so the ring switches fully at every code and the frequency rises with every code at both ends
of the fine span, including the 15 to 16 step where the slope's largest branch switches.

Beyond the fine span
--------------------

A charge pump at its rail, or a band search with the loop open, can put the fine control well outside
-0.25 to +0.25 V. The overrange bench runs codes 0 and 31 at v_d = -0.7, -0.5, -0.25, 0, +0.25, +0.5
and +0.7 V, each from its own operating point, because near the pair's cut-off the fine bias settles
over hundreds of nanoseconds. The floor legs keep the ring running with full swing at every point and
corner (least 430.9 mV). The frequency rises from each control to the next by at least 0.40 MHz at tt
and 1.45 MHz at ff_hot, where the creep pair carries the rise beyond the main pair's steering point.
At ss_cold code 31 the curve folds, falling by 13.6 MHz from -0.5 to -0.25 V, where the fine current
drops under about 0.5 I_C, and it rises by under 0.1 MHz from +0.5 to +0.7 V on the ring's ceiling.
The loop's sign is therefore held at tt and ff_hot and at ss_cold code 0, but not at ss_cold code 31
below the span, which stays open in the pending list.

Enable settling
---------------

With en = 0 the DAC cuts its sources at their drains and pulls the tail bias low, so every ring and
fine tail is off. The sources keep their gates on iref, so only their small drain nodes must recover
when en rises. While disabled, vbp is preset to the reference diode level, and a 5 uA hold device fed
from the reference pulls ring node a1p toward the swing's low level. The ring therefore restarts from
a defined, unbalanced state. The buffer's headers and footers are off and its output gate holds out
low.

The startup bench drives en with a 100 ps edge through 1 kOhm and runs 1.3 us at codes 0 and 31.
Settling is the time from the edge until every period stays within 1 % of the final period. The
slowest case is 91.8 ns at ss_cold code 0, against the 1000 ns limit.

.. image:: enable_settling.png
   :alt: Frequency error of each period after en rises, codes 0 and 31

*Frequency of each period after en rises, as its error from the final frequency, at codes 0 and 31.
The dotted lines are the 1 % bounds.*

Replica loop
------------

The replica is a quarter-scale delay cell with its pair switched fully (one gate at vdd, the other at
vss) and its fine tail held off. The OTA has an NMOS input pair of 4 um by 1 um, long for offset,
which adds straight to the drop error. The replica node drives the input on the mirror's diode side and
vsw the output side, so vbp rises when the drop is too small. vbp drives the biased half of every ring
load and of the replica. The OTA's tail is one bias unit of 5 uA from vbc.

The compensation is a kit MIM of 30 um by 30 um (1.35 pF) with its bottom plate on vdd, which sets the
dominant pole at vbp and holds the load's source-gate voltage when vdd moves. The weak replica diode
puts a pole near 30 MHz on the replica node at ss_cold, so a kit rppd of about 3.7 kOhm (0.5 um by
7 um) in series with the MIM adds a zero near 32 MHz. With the MIM alone the margin at ss_cold was 29.7
to 43.1 degrees (Design failures, section "Ring", entry "The replica loop lost its phase margin at
ss_cold").

The loop bench opens the loop at the OTA output in a copy of the core's schematic and measures the
loop gain by Tian's method at all 32 codes. It prints the DC loop gain, the unity-gain frequency and vbp
beside each margin, and fails where a code has no unity-gain crossing. The least margin is 63.8 degrees
at ss_cold, against the 55 degree limit, and the replica holds its drop within 447.5 to 453.3 mV at
every code and corner.

.. image:: replica_loop.png
   :alt: Replica loop gain and phase against frequency

*Replica loop gain (solid) and phase (dashed) at codes 0, 13 and 31, schematic core.*

Duty cycle over mismatch
------------------------

The buffer couples each ring output through a 24 fF MIM into a self-biased inverter, whose input sits
at its own trip point through a kit rhigh feedback resistor of about 110 kOhm. The inverter's
threshold mismatch therefore does not shift the switching instant. A weak cross-coupled pair keeps the
two inverter outputs complementary, so the switching instant is the ring's differential crossing. A
NAND with en and an output inverter drive out.

The duty bench runs the nominal code at tt over 16 mismatch samples with fixed seeds and gives 47.59 to
50.61 %, against 45 to 55 %. The same samples hold the replica drop at codes 0 and 31 within 446.35 to
457.74 mV, where the OTA and replica offsets add straight to the drop. They also show the least rise of
a stage's tail current from one code to the next as 1.07 to 1.40 uA, so no binary step falls.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate. The pnoise bench runs .noise
at the operating point where every stage is balanced, with 1 nF on each of the eight ring nodes to
open the loop. It takes the white current noise of one stage at its differential output and applies
an impulse sensitivity function. The charge swing C_node V_swing is I_stage / (2 N f), from the stage
current at that point and the frequency of a short transient. Flicker noise and the cyclostationary
bias of the switching pair are left out.

The estimate at 500 kHz offset is -90.56, -91.90 and -89.43 dBc/Hz at tt, ss_cold and ff_hot, which
meets the stretch limit of -88 dBc/Hz at every corner. The node capacitance I_stage / (2 N f V_swing)
from the same bench is 32.7, 33.8 and 33.4 fF.

Supply pushing
--------------

The pushing bench runs the nominal code at vdd - 50 mV and vdd + 50 mV, with the swing reference
following vdd, and prints the frequency change. It is 15.39, 17.12 and 13.02 MHz per 100 mV at tt,
ss_cold and ff_hot. The stretch limit of 3 MHz per 100 mV is missed.

The dominant term is the ring tails' current, which follows the tail node as vdd moves. An
operating-point sensitivity run on the schematic of the first circuit (tt, code 8, vdd 1.15 and 1.25 V)
found the tail node moving from 0.254 to 0.337 V, and the coarse and fine tail currents rising by 5.5
and 5.0 % per 100 mV while the DAC's tail bias moved under 0.1 %. Tails at L = 2 um rose 4.7 %, so a
longer tail buys little, and a cascode has no headroom at ss_cold (Design review, section "Review of the
first circuit", case V4). The row stays printed and unmet.

Power and idle current
----------------------

The supply power at 433 MHz is measured at the trimmed code with zero control, over whole periods. It
is 495.3 uW at tt, against 600 uW. At ss_cold and ff_hot it is 453.8 and 516.0 uW, printed but not
judged, since the limit holds at the typical corner.

The currents bench meters each block's supply at tt, code 13 and zero control (``make currents``, one
run on commit d87ddd4, 432.88 MHz, averaged over 32 output periods):

.. list-table::
   :header-rows: 1

   * - Block
     - Current (uA)
     - Share (%)
   * - Core: ring, replica and OTA
     - 328.61
     - 79.6
   * - Coarse DAC and its bias diodes
     - 24.56
     - 5.9
   * - Fine block
     - 32.32
     - 7.8
   * - Output buffer into 10 fF
     - 27.33
     - 6.6
   * - Total
     - 412.82
     - 100

The buffer draws a little over its 25 uA budget, as it did before the fine block changed.

With en = 0 the supply current is 21.8, 21.4 and 24.6 uA at tt, ss_cold and ff_hot. The reference
branch, the 5 uA hold bias and the 5 uA hold device stay on, and every tail, the OTA and the buffer
are off.

Behavioural model
-----------------

veriloga/vco.va is a Verilog-A model of the VCO for PLL simulation. OpenVAF compiles it
(``make model`` writes build/vco.osdi), and ngspice loads it with ``pre_osdi build/vco.osdi`` in a
.control block or through the osdi list of the sign-off configuration. Its module vco has the
transistor VCO's ports except iref and vsw, which the model takes as nominal:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Model behaviour
   * - vdd, vss
     - supply
     - Output level and logic threshold (vdd / 2). The model draws no supply current.
   * - en
     - input
     - Multiplies the frequency and the output, so en = 0 stops the phase and holds out low.
   * - b0 to b4
     - input
     - Coarse code, each bit a logistic step of 20 mV width around vdd / 2.
   * - vctrlp, vctrln
     - input
     - Fine control v_d = vctrlp - vctrln, no input current.
   * - out
     - output
     - vdd en (1 + tanh(sin(2 pi phase) / 0.05)) / 2, an ideal voltage source.

The phase is the voltage of an internal node whose time derivative is the frequency, built with ddt.
It is held at zero in the operating point and at time zero, because the node has no DC path. The model
uses no events, so every transient must give a maximum step (``tran 10p 1u 0 20p``). The frequency
follows the reference design's equation 1 with the block laws of this port:

.. math::

   I_C &= i_u \, (n_0 + \mathrm{code}) \\
   I_t &= I_{t0} + g \, v_d \left(1 - k_f \left(\frac{g \, v_d}{I_{t0}}\right)^2\right), \qquad
   I_{t0} = i_{f0} + q_f I_C, \qquad \frac{1}{g} = \frac{1}{G_d} + \frac{v_f}{I_C} \\
   G_d &= g_0 + g_1 b_0 + g_2 b_1 + g_4 b_2 + g_8 b_3 + g_{16} b_4 \\
   V_{sw} &= v_{th} + v_s \ln\left(e^{\sqrt{(I_{D0} + I_t)/i_{spec}}} - 1\right) \\
   C_{eff} &= c_0 + (I_C + I_t) \left(\frac{c_b}{I_C - I_{D0}} + \frac{c_d}{I_{D0} + I_t}
             + \frac{c_e \, I_n}{(I_{D0} + I_t)^2}\right), \qquad I_n = 10\ \mu\mathrm{A} \\
   f &= \frac{I_C + I_t}{2 N C_{eff} V_{sw}}, \qquad N = 4 \ (\mathrm{stages})

I_C is the stage's coarse current and I_t its fine current. G_d follows the degeneration switched by
the code bits b_0 to b_4, with a weight of its own for each bit, so the law carries the switch
resistances and the branches' own spread. V_sw is the drop of the load's diode half
at I_D0 + I_t, where I_D0 is the diode half's current at the replica drop, because the biased half
carries the rest of I_C as a current source. C_eff is not a single capacitance. The ring never
settles to the diode half's drop within half a period, and how far each node gets depends on how the
tail current splits between the biased half (I_C - I_D0) and the diode half (I_D0 + I_t). A single
C_eff missed the transistors by 6 to 15 % (Design failures, section "Model"). The weights c_b, c_d
and c_e describe that split and have no meaning of their own, and I_n is only a normalising current.
v_d is held to the fitted span of -0.25 to 0.25 V (parameters v_d_low and v_d_high), so beyond it the
frequency stays at the span's edge.

The parameters are fitted at each corner by the model bench from runs of the drawn core's extracted
netlist and the blocks' schematics:

- I_C from operating points of the DAC at all 32 codes, read through a copy of one stage's coarse tail;
- I_t from operating points of the fine block at codes 0, 1, 2, 4, 8, 16 and 31 (each bit alone, so
  every weight is set) and v_d of -0.25, -0.125, 0, +0.125 and +0.25 V, read through a copy of one
  stage's fine tail;
- V_sw from a DC sweep of the replica's diode half, scaled by four to a ring load, fitted from 4 to
  100 uA, and I_D0 from that law at the replica drop of the whole VCO at codes 0, 16 and 31;
- c_0, c_b, c_d and c_e by least squares on the relative period from control staircases at codes 2,
  16 and 29, at v_d = -0.25, 0 and +0.25 V, together with the fine gain from -0.125 to +0.125 V at
  those codes, a 1 % gain error weighing as much as a 1 % period error. The bench fails if C_eff is not
  positive at every code over the span.

The bench then runs the compiled model in ngspice at the 20 points that the fit did not use (codes 0,
10, 22 and 31 at all five controls) and compares each with the transistor staircase at that point. The
worst error is 1.510 % at tt, 1.968 % at ss_cold and 1.885 % at ff_hot, against the 3 % limit (CI run
recorded in the README, model bench).

The synthesizer's loop bandwidth follows the fine gain, so a row of the project's own compares the
model's gain from -0.125 to +0.125 V with the transistors' at the same four codes. The worst error is
1.538 % at tt, 2.762 % at ss_cold and 5.811 % at ff_hot (code 0, 110.4 against 117.2 MHz/V), against
10 %. The gain fit bends the model's outer segments: at high codes the segment from -0.25 to -0.125 V
reads far below the transistors' (tt code 31, 55.9 against 117.8 MHz/V, and ff_hot code 31, 52.6
against 180.2 MHz/V), and the top segment above them. A loop design should take K_VCO near zero
control from the model and at the ends of the span from the trim bench's segments.

.. list-table:: Model parameters, the CI run recorded in the README
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - i_u
     - uA
     - 0.8678
     - 0.8340
     - 0.8949
   * - n_0
     -
     - 35.656
     - 34.436
     - 36.652
   * - i_f0
     - uA
     - 2.834
     - 1.067
     - 4.425
   * - q_f
     -
     - 0.9313
     - 0.8625
     - 0.9815
   * - g_0
     - uS
     - 22.592
     - 20.434
     - 25.466
   * - g_1
     - uS
     - 4.009
     - 3.536
     - 4.628
   * - g_2
     - uS
     - 8.043
     - 7.078
     - 9.303
   * - g_4
     - uS
     - 16.167
     - 14.161
     - 18.762
   * - g_8
     - uS
     - 32.855
     - 28.774
     - 38.236
   * - g_16
     - uS
     - 66.502
     - 58.224
     - 77.590
   * - v_f
     - V
     - 0.2700
     - 0.2397
     - 0.2981
   * - k_f
     -
     - 0.2379
     - 0.2270
     - 0.2531
   * - i_spec
     - uA
     - 1.8326
     - 1.5145
     - 1.9586
   * - v_th
     - V
     - 0.3591
     - 0.4396
     - 0.2725
   * - v_s
     - mV
     - 66.79
     - 54.43
     - 73.69
   * - i_d0
     - uA
     - 4.742
     - 1.004
     - 12.192
   * - c_0
     - fF
     - 43.24
     - 29.53
     - 70.97
   * - c_b
     - fF
     - -0.831
     - 3.800
     - -6.175
   * - c_d
     - fF
     - -2.501
     - 0.331
     - -11.013
   * - c_e
     - fF
     - -4.229
     - -1.856
     - -10.535

The parameters hold at their own corner only. The model has no supply or temperature input, so
supply pushing, the enable settling, the replica loop and phase noise are not modelled, and the code
and control are valid over 0 to 31 and -0.25 to 0.25 V, where the fit and the comparison lie.

.. image:: tuning_curves.png
   :alt: Model frequency against code at three controls, with transistor points, at each corner

*Frequency of the model against the code at v_d = -0.25, 0 and +0.25 V at each corner, with the
transistor staircase points of the same model bench run (circles fitted, crosses compared). The
record doc/tuning_curves.txt lists every code at five controls.*

Layout
------

The core is drawn by layout/vco_core.py from the kit's PCells. One stage cell is placed four times
around the ring centre, the replica sits beside the ring on the same rows, the OTA is mirrored below
the replica, and the 1.35 pF compensation MIM is placed apart. Each stage's loads interleave the two
sides' diode and biased fingers on a common centroid with end dummies. The pair is interdigitated as
a a b b b b a a with dummies. Every ring link runs 5.4 um from pin to pin, and both wires of the
inverting link into stage 1 run 6.0 um. Every ring node carries 12.2 to 12.7 fF of extracted wiring,
and the 7.6 fF ring-node MIMs (2.2 um by 2.2 um) were sized on the extracted core.

The bounding box is 2647 um2 (84.84 um by 31.2 um).

.. image:: vco_core_layout.png
   :alt: Layout of the vco_core cell

*The drawn core. The four ring stages are on the left, the replica and OTA in the middle and the
compensation MIM on the right.*

.. list-table:: Core sign-off, the CI run recorded in the README
   :header-rows: 1
   :widths: 40 14 30 16

   * - Check
     - Limit
     - Result
     - Status
   * - KLayout DRC (kit deck and maximal deck), Magic extraction, netgen LVS
     - clean, match
     - 57 devices and 11 ports match
     - met
   * - Replica drop of the core alone, lowest and highest tail current (mV), extracted core
     - 410 to 490
     - 449.7, 453.2 (tt), 450.8, 453.2 (ss_cold), 447.4, 452.2 (ff_hot)
     - met
   * - Largest distance from N+ outside a well to a substrate tie, LU.b (um)
     - 20 or less
     - 8.10
     - met
   * - Wide-metal spacing errors
     - 0
     - 0
     - met
   * - Planted layout fault, ring stages without substrate ties
     - caught
     - caught by the latch-up row
     - met

The LU.b and wide-metal rows are measured on the GDS by the project's own script (layout/rules.py),
beside the kit's DRC decks.

Changes from the reference design
---------------------------------

The reference design is "Automatic Design of Micropower CMOS Voltage Controlled Oscillator (433 MHz)
for PLL Application" (A. Ayed, M. Lahiani, H. Ghariani, Journal of Applied Sciences). The port keeps its
four-stage ring with symmetric loads, replica biasing, coarse tuning by the stage current and fine
tuning by current that the replica does not see. It changes the following.

Supply
   The reference design works at a 1.5 V supply in a 0.35 um CMOS process (section "Topology of the
   ring VCO" and Table 1). This port runs from 1.08 to 1.32 V on sg13_lv devices, as the specification
   requires. Headroom is least at ss_cold. There the port's own gm/ID tables (build/gmid, swept by
   averingtune/gmid.py at 0.5 V of drain voltage) give 0.35 V of VGS for 10 uA in an sg13_lv NMOS of
   W/L 20 at L = 1 um, and 0.51 V of VSG in a PMOS of the same size. The load ratio below is set at that corner.

Swing window
   The reference design fixes the DC output level in the middle of the interval that its equations 6
   and 8 allow, for example 1.34 V at a 1.5 V supply (section "Methodology of VCO optimization"), and
   its Table 1 lists a 300 mV voltage swing. Its fine tuning relies on the second-order change of the
   swing with current in the triode load device (section "Topology of the ring VCO"). Here the replica
   holds the load drop at 450 mV, set by vsw at vdd - 0.45 V, within the specification's 410 to 490 mV
   at every code and corner. At the low end of the swing the biased half is saturated and acts as a
   current source set by the replica. The fine current therefore flows into the diode half, and the
   ring swings wider than the replica drop.

gm/ID data
   The reference design takes gm/ID against the normalized drain current from EKV model expressions
   for its 0.35 um process, checked against a measured transistor, and sizes the cells with a MATLAB
   algorithm (section "Methodology of VCO optimization"). That relation depends only on the process
   parameters, which there are those of the 0.35 um process. This port sweeps its gm/ID tables in
   ngspice from the IHP kit's models at each sign-off corner (averingtune/gmid.py) and sizes top-down
   from them (averingtune/sizing.py). The tables alone were optimistic about the node capacitance and
   about the fine gain of equation 1, so the effective capacitance, the fine-gain derating, the
   ring-node MIM and the degeneration are constants fitted on transistor runs of this ring and named in
   the sizing report.

Replica OTA compensation
   The reference design reaches a phase margin above 60 degrees by designing the OTA's current mirrors
   to move the parasitic poles and zeros sufficiently beyond the transition frequency (section
   "Methodology of VCO optimization", "Optimisation of coarse tuning control circuit"). Here the loop
   gain changes by over 100 times across codes and corners, so a kit MIM of 1.35 pF (30 um by 30 um) to
   vdd at the OTA output sets the dominant pole at vbp. The weaker replica diode of the changed ring put
   a second pole near 30 MHz at ss_cold, so a kit rppd of about 3.7 kOhm in series with the MIM adds a
   zero near 32 MHz. The least margin is 63.8 degrees at ss_cold in the CI run recorded in the README.

Load ratio
   The reference design builds each load from a triode PMOS and a diode-connected PMOS of the same size
   (section "Topology of the ring VCO"). Here the diode half is W/L 10 (4 um by 0.4 um) beside a biased
   half of W/L 30 (12 um by 0.4 um), a ratio of 1 to 3. The diode half's current at the replica drop,
   I_D0, is 1.0 uA at ss_cold and 12.2 uA at ff_hot (model bench, CI run recorded in the README), so
   equal halves cannot meet both bounds. At ff_hot code 0 the diode half must carry clearly less than
   I_C, and W/L 10 keeps it at 12.2 uA of an I_C near 33 uA there. At
   ss_cold code 31 the biased half must carry the rest of I_C with vbp at 0.42 V or above, where the OTA
   output is still saturated, and three times the diode's width does so. With a diode half of W/L 20
   the ring did not oscillate at low codes at ff_hot (Design review, section "Review of the first
   circuit", case V1).
