averingtune 433 MHz ring VCO
============================

Description
-----------

averingtune is a differential ring VCO for the 433 MHz frequency synthesizer of a low-IF ISM-band
transceiver, built on IHP SG13G2 with the kit's sg13_lv devices. Four NMOS source-coupled stages with
symmetric PMOS loads form the ring. A quarter-scale replica stage and a five-transistor OTA hold the
load drop at 450 mV by driving the biased half of every load. A 5-bit binary DAC, coded on pins, sets
the stage current for coarse tuning. A degenerated NMOS pair adds fine-tuning current to the ring tails
only, so the replica never sees it. The degeneration of that pair and the diode half of every load both
follow the code bits, because the code stands in for the corner: the slow corner trims at high codes and
needs a steeper fine slope and a stronger diode, the fast corner trims at low codes and needs neither.
Floor legs under the fine pair's loads keep 0.44 of the coarse stage current flowing as fine current at
any control, and grow with the same bits. The ring's pair is wide for a low gate drive, so at 1.08 V its
tail node stays clear of the tails' saturation at the top of the fine span, and the pair's gate load
sets the ring-node capacitance that centres the band. A differential-to-CMOS buffer drives the output.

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
       5 uA hold device, presets vbp to the reference diode level and holds out low. Hold en low until
       vdd is within its range, then raise it (section "Enable settling").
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
     - Coarse code, b4 is the MSB. The bits also switch the fine block's degeneration, and b2 to b4 the
       load's diode fingers and the floor legs.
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
     - The diode half is strongest and carries near half of I_C (0.45 at code 0 and 0.50 at code 28
       in the sizing report, whose rule allows 0.45), so the stage gain is lowest here, 2.02 at code 31
       and +0.25 V in the sizing report's table model.

The crossings that these ranges also allow (ss at 85 C, ff at -40 C, ff at 85 C and 1.08 V, ss with bcs
and ff with wcs passives) were run once outside CI on the present cells (commit ea2914d) with each
block's shortest bench and the trim bench. Every block worked at each of them, and 433 MHz lay inside
the fine span with at least 35 % spare at every crossing. The incremental gain is met at the three ff
crossings and missed at two. At ss, 85 C and 1.08 V it falls to 75.33 MHz/V over the top 25 mV of the
span at code 16, and at ss with bcs passives to 78.43 MHz/V over the bottom 25 mV at code 19 (Crossings,
section "Results"). At ff, 85 C and 1.08 V the trim search read 494.46 MHz at code 4 and 494.39 MHz at
code 5 with zero control, so the b0 step from code 4 to 5 falls by 0.07 MHz there. The switching and
startup benches were not run at the crossings.

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run of commit 57a265c recorded in the README, except
the two model rows and the model parameters, which come from ``signoff sim signoff/vco.toml model
--corner tt,ss_cold,ff_hot`` on commit 4cf19d8, after the model bench gained an unmeasured first step in
its staircases. On a clean clone of 57a265c, ``bash .ci/run`` exited 0 after 2499 s of wall time on 8
cores. ``make typical`` printed 432.3 MHz at code 10 and 316 pytest cases passed. ``signoff run
signoff/vco.toml`` ended SIGNOFF PASS, with every row met except the stretch row on supply pushing,
which gates nothing, and both planted circuit faults caught. ``signoff run signoff/vco.toml --only
faults`` on commit 4cf19d8 caught them again: the DAC's fixed-part switch gated by en instead of enb by
the replica drop, down to 189.196 mV at ss_cold with 12 of 96 points outside, and the DAC's 16-unit
source drawn as a copy of the 8-unit one by the model error, 4.340 to 5.223 %. ``signoff run
signoff/vco_core.toml`` ended SIGNOFF PASS (section "Layout"). A figure marked "extracted layout" was
simulated with the vco_core netlist extracted from its layout in that run, beside the schematics of the
DAC, the fine block and the buffer. The replica loop is opened in the core's schematic, because the
specification judges its phase margin on the schematic. Figures in parentheses are at corners that the
row does not judge. A stretch row is printed and gates nothing. Rows with the limit marked "project" are
the project's own checks beside the specification's limits.

.. list-table:: Electrical characteristics, the clean-clone CI run of 57a265c
   :header-rows: 1
   :widths: 24 13 11 11 11 14 16

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Status
     - Source
   * - Frequency at the nominal code 10, zero control (MHz)
     - 411.35 to 454.65, tt
     - 432.3
     - (361.0)
     - (578.3)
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
     - 10
     - 20
     - 0
     - printed
     - extracted layout
   * - Spare of 433 MHz in the fine span of the trimmed code (%)
     - 10 or more
     - 47.84
     - 41.40
     - 20.55
     - met
     - extracted layout
   * - Incremental fine gain at the trimmed code, 50 mV steps and the last 25 mV at each end (MHz/V)
     - 80 to 200
     - 93.66 to 119.57
     - 88.13 to 114.93
     - 134.69 to 163.49
     - met
     - extracted layout
   * - Replica drop over 32 codes (mV)
     - 410 to 490
     - 449.8 to 452.9
     - 450.9 to 453.3
     - 447.6 to 450.1
     - met
     - extracted layout
   * - Supply power at 433 MHz (uW)
     - 600 or less, tt
     - 511.6
     - (467.6)
     - (525.2)
     - met
     - extracted layout
   * - Current with en = 0, codes 0 and 31 (uA)
     - stated
     - 21.8, 21.8
     - 21.4, 21.4
     - 24.9, 25.3
     - printed
     - extracted layout
   * - Duty cycle at the nominal code, 16 mismatch samples (%)
     - 45 to 55
     - 49.00 to 50.63
     -
     -
     - met
     - extracted layout
   * - Replica loop phase margin over 32 codes (deg)
     - 55 or more
     - 91.7 to 97.6
     - 67.8 to 73.5
     - 93.3 to 95.7
     - met
     - schematic
   * - Enable to 1 % settling, codes 0 and 31 (ns)
     - 1000 or less
     - 76.4, 49.3
     - 79.4, 48.9
     - 59.4, 92.4
     - met
     - extracted layout
   * - Least ring swing over 32 stepped codes, v_d -0.25 and +0.25 V (mV)
     - 360 or more, project
     - 553.8, 582.5
     - 575.2, 627.9
     - 430.9, 386.5
     - met
     - extracted layout
   * - Least frequency step between codes, v_d -0.25 and +0.25 V (MHz)
     - 0.1 or more, project
     - 5.87, 7.01
     - 5.58, 6.09
     - 0.34, 1.90
     - met
     - extracted layout
   * - Least ring swing over v_d -0.7 to +0.7 V, codes 0 and 31 (mV)
     - 360 or more, project
     - 520.8, 535.6
     - 526.4, 537.3
     - 416.9, 392.2
     - met
     - extracted layout
   * - Least frequency rise between adjacent controls over v_d -0.7 to +0.7 V, codes 0 and 31 (MHz)
     - 0.1 or more, project
     - 7.03, 1.65
     - 2.70, 0.33
     - 20.49, 4.11
     - met
     - extracted layout
   * - Replica drop at codes 0 and 31, 16 mismatch samples (mV)
     - 410 to 490, project
     - 445.93 to 458.11
     -
     -
     - met
     - extracted layout
   * - Least rise of a stage's tail current per code, 16 mismatch samples (uA)
     - 0.001 or more, project
     - 1.00 to 1.60
     -
     -
     - met
     - extracted layout
   * - Phase noise at 500 kHz offset, estimate from .noise with an impulse sensitivity function
       (dBc/Hz)
     - -88 or less, stretch
     - -90.18
     - -90.99
     - -88.17
     - met, estimate without the bias lines' noise
     - extracted layout
   * - Supply pushing at the nominal code (MHz per 100 mV)
     - 3 or less, stretch
     - 18.32
     - 20.10
     - 15.22
     - missed
     - extracted layout
   * - Model frequency error against the transistors, 20 held-out points (%)
     - 3 or less
     - 0.824
     - 2.280
     - 1.755
     - met
     - model against extracted layout
   * - Model fine gain from -0.125 to +0.125 V against the transistors', codes 0, 10, 22 and 31 (%)
     - 10 or less, project
     - 0.491
     - 3.916
     - 6.728
     - met
     - model against extracted layout
   * - Core area, bounding box (um2)
     - reported, stretch
     - 3054.2
     -
     -
     - printed
     - GDS drawn in the run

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
0.895 uA (36.65 + code) at ff_hot, so the stage current is 30.9 to 57.8 uA at tt.

The load's diode half follows the code as well. Each load's diode half (4 um by 0.4 um, W/L 10) has
diode fingers of 0.4, 0.8 and 1.6 um at l = 0.2 um on b2, b3 and b4, W/L 2 a unit. Each finger reaches
vdd through a PMOS switch in its source (0.7, 1.4 and 2.8 um at l = 0.13 um), so a cut finger leaves
only its drain and gate on the ring node. The sizing report puts each switch's on resistance at 2.7, 0.7
and 4.1 % of its finger's 1/gm at tt, ss_cold and ff_hot, so its 3 % rule is missed at ff_hot. The DAC
drives the switches through the cut lines cut2 to cut4, each the NAND of its bit and en, which are low
while the bit is 1 and en is 1. The diode half is therefore

.. math::

   W/L = 10 + 2 \, (b_2 + 2 \, b_3 + 4 \, b_4)

from W/L 10 below code 4 to 24 from code 28. The replica's diode half carries quarter-scale twins of the
fingers and switches on the same cut lines, so the replica holds the drop of the load that the ring
has at each code. The slow corner trims at high codes, where its fine gain needs the stronger diode,
and the fast corner trims where every finger is cut. The binary weights make a carry net one unit, so
no code step carries more diode than one finger of 0.4 um (Design review, section "Review of the
switched fine block and the slow-corner plan", case P1). With en = 0 every finger is cut.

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
I_C. A fixed floor leg of 4/32 of I_C on vbn pulls on each load diode, so that current stays whatever
the control, and binary coded floor legs of 0.15/32, 0.3/32 and 0.6/32 of I_C beside it, switched by b2,
b3 and b4, raise the floor to 5.05/32 of I_C from code 28. A small creep pair (2 um by 1 um, tails of
1/64 of I_C) on a kit rhigh of 2.2 MOhm shares the loads and keeps the fine current rising where the
main pair is fully steered. A PMOS mirror copies 7/8 of the vctrlp side's load current into the fine
bias diode (vbf), and every ring stage's fine tail is four times that diode, so X = 3.5. The fine
current added to one ring stage is

.. math::

   I_t = X \left( \frac{10 + 0.15 \, n_h}{32} I_C
   + \left[ \frac{v_d}{1/G(\mathrm{code}) + 2/g_m} \right]_{\pm 11 I_C / 64}
   + \left[ \frac{v_d}{R_{cr}} \right]_{\pm I_C / 64} \right), \qquad X = 3.5, \quad
   n_h = b_2 + 2 \, b_3 + 4 \, b_4

with v_d = vctrlp - vctrln, g_m that of one main input device, R_cr the creep resistor, and each bracket
limited to its pair's tail. The constant is the fixed floor of 4/32, the main tail of 11/64 and the
creep tail of 1/64 of I_C. Below code 4 the fine current is therefore 1.09 I_C at zero control, 0.44 I_C
at least with both pairs steered away, and 1.75 I_C at most, and the coded floor adds 0.11 I_C from code
28. The sizing report of the run prints the same figures, puts a stage at 74.4 uA at code 10 and zero
control, and gives the slope X / (1/G + 2/g_m) a rise of 2.2 to 3.4 uA/V from each code to the next.
The fine current is not mirrored into the replica, so it flows into the diode half of each load
and widens the ring's swing as it raises the stage current. The frequency therefore rises more slowly
with I_t than equation 1 of the reference design, f = I_B / (2 N C_t V_sw), gives for a fixed swing
(section "Topology of the ring VCO"). The fine gain is the product of the two slopes, as in its
equation 4:

.. math::

   K_{VCO} = \frac{\partial f}{\partial I_t} \, \frac{\partial I_t}{\partial v_d}

The trim bench searches from the nominal code for the code nearest 433 MHz at zero control, taking each
next code from the line through its two runs nearest 433 MHz. Where the fine span of that code does not
oscillate throughout, it tries the next code up and then the next code down. At the trimmed code it
steps v_d from -0.25 to +0.25 V in steps of 50 mV, with steps of 25 mV over the last 25 mV at each end,
13 levels in all, and prints the incremental gain of every step and the spare of 433 MHz at both ends
of the span. The two halves of the staircase, from -0.25 V to zero and from zero to +0.25 V, run side
by side from their own start points. Each half holds its first level for one step that is not measured,
so that no measured step directly follows the start, and each half's gains are taken from its own zero
step. The trimmed codes are 10, 20 and 0 at tt, ss_cold and ff_hot, found in two, four and two search
runs, with diode halves of W/L 14, 20 and 10. At ff_hot the lowest code, 0, already runs at
452.83 MHz at zero control, so 433 MHz lies in the lower half of its span and the spare is least there.

The code is found by a band search at the supply and temperature of use. A held code does not keep
433 MHz inside the fine span over the whole supply and temperature range, so the search is repeated
after either moves. In probe runs outside the benches on the cells of commit ea2914d, each control from
its own operating point, ss_cold's code 20 warmed to 85 C spans 437.50 to 488.11 MHz, so 433 MHz lies
below it, ff_hot's code 0 cooled to -40 C spans 373.36 to 414.08 MHz, so 433 MHz lies above it, and
tt's code 10 at 1.08 V spans 385.65 to 435.33 MHz, which leaves 4.7 % of the span spare.

.. image:: fine_gain.png
   :alt: Frequency against the fine control at the trimmed codes

*Frequency against v_d at the trimmed code of each corner, the clean-clone CI run of 57a265c. The
dotted line is 433 MHz.*

.. list-table:: Trim bench at the trimmed codes (tt code 10, ss_cold code 20, ff_hot code 0), the
   clean-clone CI run of 57a265c
   :header-rows: 1

   * - v_d (V)
     - tt (MHz)
     - tt gain to the next level (MHz/V)
     - ss_cold (MHz)
     - ss_cold gain (MHz/V)
     - ff_hot (MHz)
     - ff_hot gain (MHz/V)
   * - -0.25
     - 407.160
     - 93.66
     - 411.256
     - 89.32
     - 417.523
     - 136.76
   * - -0.225
     - 409.502
     - 95.36
     - 413.489
     - 94.39
     - 420.942
     - 134.69
   * - -0.2
     - 411.886
     - 98.21
     - 415.848
     - 100.45
     - 424.310
     - 140.08
   * - -0.15
     - 416.796
     - 101.40
     - 420.871
     - 106.19
     - 431.313
     - 141.67
   * - -0.1
     - 421.866
     - 104.48
     - 426.180
     - 110.44
     - 438.397
     - 146.13
   * - -0.05
     - 427.090
     - 107.36
     - 431.702
     - 113.32
     - 445.704
     - 150.43
   * - 0
     - 432.421 (432.458)
     - 110.79
     - 437.341 (437.368)
     - 114.93
     - 452.975 (453.225)
     - 158.58
   * - +0.05
     - 437.961
     - 112.83
     - 443.088
     - 112.96
     - 460.904
     - 156.85
   * - +0.1
     - 443.603
     - 115.14
     - 448.736
     - 108.65
     - 468.747
     - 159.74
   * - +0.15
     - 449.360
     - 117.41
     - 454.168
     - 101.28
     - 476.734
     - 161.56
   * - +0.2
     - 455.230
     - 118.03
     - 459.232
     - 93.54
     - 484.812
     - 158.19
   * - +0.225
     - 458.181
     - 119.57
     - 461.571
     - 88.13
     - 488.767
     - 163.49
   * - +0.25
     - 461.170
     -
     - 463.774
     -
     - 492.854
     -

At zero control the table gives the upper half's frequency, which the bench prints, and in parentheses
the lower half's, from which the gain of the step from -0.05 V to zero is taken.

The incremental gain is met at every corner. Its least figure is 88.13 MHz/V over the last 25 mV of the
ss_cold span at code 20, and its largest 163.49 MHz/V over the last 25 mV of the ff_hot span at code 0.
At tt the gain rises with the control at every step, from 93.66 MHz/V at the bottom to 119.57 MHz/V at
the top. At ss_cold the frequency follows an S-shaped curve of the ring's fine current at 1.08 V. The
gain rises to 114.93 MHz/V just above zero and falls over the upper half, where the fine current widens
the ring's swing until its low level nears the headroom of the pair and the tails, to 88.13 MHz/V over
the last 25 mV. At ff_hot the least gain is 134.69 MHz/V from -0.225 to -0.2 V, and the gain rises, with
small dips, towards the top. The two halves read zero control 0.25 MHz apart at ff_hot (453.225 and
452.975 MHz), which is about 5 MHz/V on the 50 mV steps beside zero, and 0.04 and 0.03 MHz apart at tt
and ss_cold. At two of the crossings the gain is missed (section "Operating conditions").

The switching bench steps codes 0 to 15 and 15 to 31 on the pins at v_d = -0.25 V and +0.25 V at every
corner, in four runs side by side. Its least ring swing is 386.5 mV (ff_hot code 28, +0.25 V), above
360 mV, 80 % of the replica drop. The frequency rises from each code to the next at every corner and at
both controls. The least step is 5.87 MHz at tt, 5.58 MHz at ss_cold and 0.34 MHz at ff_hot (code 5 to
6, -0.25 V, where the swing grows from 438.4 to 447.9 mV). At ff_hot and +0.25 V the ring reaches
1033.5 MHz at code 31, and the steps of b0 and b1 shrink to 1.90 MHz from code 30 to 31. The carries
into b2, b3 and b4, each of which adds one diode unit and one floor unit, step up more than the other
codes. The largest step is 19.5 MHz at tt and 81.9 MHz at ff_hot (code 3 to 4, +0.25 V), and 12.7 MHz
at ss_cold (code 7 to 8, +0.25 V). At ff_hot the ring's swing falls from 454.7 to 412.0 mV over that
step. The fine span of each code still reaches the next at every corner, by at least 7.9 MHz.

Beyond the fine span
--------------------

A charge pump at its rail, or a band search with the loop open, can put the fine control well outside
-0.25 to +0.25 V. The overrange bench runs codes 0 and 31 at v_d = -0.7, -0.5, -0.25, 0, +0.25, +0.5
and +0.7 V, each from its own operating point, because near the pair's cut-off the fine bias settles
over hundreds of nanoseconds. Each point starts from an unbalanced ring, as the hold device leaves it
when en rises. Started so, the ring runs at every point, and the floor legs keep its swing full at every
point and corner. At ss_cold code 31 from +0.4 V up the ring also has the static state of section
"Enable settling", which it leaves only on an enable edge. The least swing is 392.2 mV, at ff_hot code 31 and +0.7 V, where the ring runs at 1133.3 MHz.

The frequency rises from each control to the next at every corner and at both codes, so the loop keeps
its sign beyond the span. The least rise is 1.65 MHz at tt and 4.11 MHz at ff_hot, each at code 31 from
-0.7 to -0.5 V, and 0.33 MHz at ss_cold, at code 31 from +0.5 to +0.7 V, on the ring's ceiling. At
ss_cold code 0 the least rise is 2.70 MHz, from -0.7 to -0.5 V, and at code 31 the curve rises from
467.49 MHz at -0.7 V to 550.88 MHz at +0.7 V. Below about half of I_C of fine current the ss_cold ring's
swing falls faster than its current, and the curve folds back beyond the span. The fixed floor of 4/32
of I_C keeps 0.44 I_C at the rails for that reason (Design failures, section "Ring", entry "The wider
pair folded the ss_cold curve beyond the span at code 0"), and the coded floor raises it to 5.05/32 of
I_C from code 28 (Design review, section "Review of the switched fine block and the slow-corner plan",
case P2).

.. list-table:: Overrange bench, frequency (MHz) at each control, the clean-clone CI run of 57a265c
   :header-rows: 1

   * - Corner, code
     - -0.7 V
     - -0.5 V
     - -0.25 V
     - 0
     - +0.25 V
     - +0.5 V
     - +0.7 V
   * - tt, 0
     - 314.24
     - 321.27
     - 331.56
     - 342.75
     - 354.80
     - 367.68
     - 377.44
   * - tt, 31
     - 538.78
     - 540.42
     - 562.67
     - 613.50
     - 671.07
     - 704.52
     - 708.82
   * - ss_cold, 0
     - 272.25
     - 274.95
     - 280.27
     - 286.88
     - 294.03
     - 300.86
     - 303.77
   * - ss_cold, 31
     - 467.49
     - 468.87
     - 478.85
     - 514.24
     - 543.72
     - 550.55
     - 550.88
   * - ff_hot, 0
     - 366.07
     - 386.56
     - 416.67
     - 452.02
     - 491.20
     - 531.47
     - 562.24
   * - ff_hot, 31
     - 636.41
     - 640.51
     - 707.61
     - 865.06
     - 1031.18
     - 1118.31
     - 1133.31

Enable settling
---------------

With en = 0 the DAC cuts its sources at their drains and pulls the tail bias low, so every ring and
fine tail is off. The cut lines are high, so every diode finger is cut. The sources keep their gates on
iref, so only their small drain nodes must recover when en rises. While disabled, vbp is preset to the
reference diode level, and a 5 uA hold device fed from the reference pulls ring node a1p toward the
swing's low level. The ring therefore restarts from a defined, unbalanced state. The buffer's headers
and footers are off and its output gate holds out low.

The startup bench drives en with a 100 ps edge through 1 kOhm and runs 450 ns at codes 0 and 31.
Settling is the time from the edge until every period stays within 1 % of the final period, taken from
the last 20 periods of the run. The slowest case is 92.4 ns at ff_hot code 31, against the 1000 ns
limit, where the frequency overshoots its final value by 4.6 % and then falls back.

Hold en low until vdd is within its range, then raise it. The ring then starts from the state that the
hold device sets. With en high while vdd ramps, nothing sets that state, and the ring can settle in a
static common-mode state and fail to oscillate at the slow corner at -40 C with the fine control beyond
the top of its span. A low pulse on en restarts it. In that state both outputs of the first stage sit
near vdd (1.055 V) and both of the second near 0.51 V, alternating round the ring. A stage whose inputs
are both low has its pair nearly off at -40 C, so both of its outputs rise to vdd, and the next stage,
with both inputs high, pulls both of its outputs low with its whole tail and fine current. Four such
stages close a positive loop in common mode, which nothing in the ring sets, and the fine current that
the replica does not see deepens the low level as the control rises. Probe runs outside the benches on
the cells of commit ea2914d, at ss_cold from that state, found the ring held in it at code 31 with v_d
of +0.4, +0.5 and +0.7 V (and at +0.7 V with bcs passives), and leaving it by itself at codes 20, 24, 28
and 31 with +0.25 V and at code 20 with +0.2 V. A 100 ns low pulse on en restarted the ring held at code
31 and +0.7 V. With en tied to vdd through 1 kOhm and vdd ramped from 0 in 1 ns, the same probes started
at code 20 with +0.2 and +0.25 V and at code 31 with +0.5 and +0.7 V, and after a 1 us ramp at code 20
with +0.25 V, but the state is stable beyond the span and a ramp does not set the ring's start. A
synthesizer whose VCO is stopped drives the control further up, where the state holds.

.. image:: enable_settling.png
   :alt: Frequency error of each period after en rises, codes 0 and 31

*Frequency of each period after en rises, as its error from the final frequency, at codes 0 and 31,
the clean-clone CI run of 57a265c. The dotted lines are the 1 % bounds.*

Replica loop
------------

The replica is a quarter-scale delay cell with its pair switched fully (one gate at vdd, the other at
vss) and its fine tail held off. Its diode half carries quarter-scale twins of the coded fingers on the
same cut lines. The OTA has an NMOS input pair of 4 um by 1 um, long for offset, which adds straight to
the drop error. The replica node drives the input on the mirror's diode side and vsw the output side, so
vbp rises when the drop is too small. vbp drives the biased half of every ring load and of the replica.
The OTA's tail is one bias unit of 5 uA from vbc.

The compensation is a kit MIM of 30 um by 30 um (1.35 pF) with its bottom plate on vdd, which sets the
dominant pole at vbp and holds the load's source-gate voltage when vdd moves. The weak replica diode
puts a pole near 30 MHz on the replica node at ss_cold, so a kit rppd of about 3.7 kOhm (0.5 um by
7 um) in series with the MIM adds a zero near 32 MHz. With the MIM alone the margin at ss_cold was 29.7
to 43.1 degrees (Design failures, section "Ring", entry "The replica loop lost its phase margin at
ss_cold").

The loop bench opens the loop at the OTA output in a copy of the core's schematic and measures the
loop gain by Tian's method at all 32 codes. It prints the DC loop gain, the unity-gain frequency and vbp
beside each margin, and fails where a code has no unity-gain crossing. The least margin is 67.8 degrees
at ss_cold (code 11), against the 55 degree limit, and the replica holds its drop within 447.6 to
453.3 mV at every code and corner.

.. image:: replica_loop.png
   :alt: Replica loop gain and phase against frequency

*Replica loop gain (solid) and phase (dashed) at codes 0, 10 and 31, schematic core, the clean-clone CI
run of 57a265c.*

Duty cycle over mismatch
------------------------

The buffer couples each ring output through a 24 fF MIM into a self-biased inverter, whose input sits
at its own trip point through a kit rhigh feedback resistor of about 110 kOhm. The inverter's
threshold mismatch therefore does not shift the switching instant. A weak cross-coupled pair keeps the
two inverter outputs complementary, so the switching instant is the ring's differential crossing. A
NAND with en and an output inverter drive out.

The duty bench runs the nominal code at tt over 16 mismatch samples with fixed seeds and gives 49.00 to
50.63 %, against 45 to 55 %. The same samples hold the replica drop at codes 0 and 31 within 445.93 to
458.11 mV, where the OTA and replica offsets add straight to the drop. They also show the least rise of
a stage's tail current from one code to the next as 1.00 to 1.60 uA, so no binary step falls.

Phase noise
-----------

ngspice has no periodic noise analysis, so the phase noise is an estimate. The pnoise bench runs .noise
at the operating point where every stage is balanced, with 1 nF on each of the eight ring nodes to
open the loop. It takes the white current noise of one stage at its differential output and applies
an impulse sensitivity function. The charge swing C_node V_swing is I_stage / (2 N f), from the stage
current at that point and the frequency of a short transient. Flicker noise and the cyclostationary
bias of the switching pair are left out.

The estimate at 500 kHz offset is -90.18, -90.99 and -88.17 dBc/Hz at tt, ss_cold and ff_hot, at the
nominal code, which meets the stretch limit of -88 dBc/Hz at every corner. The stage current at that
point is 74.66, 61.14 and 88.05 uA, and the node capacitance I_stage / (2 N f V_swing) from the same
bench is 34.37, 32.68 and 36.43 fF.

The estimate leaves out the low-frequency and flicker noise of the shared bias lines vbn, vbf and vbp,
which moves every stage at once. A review probe on the extracted core of an earlier design at code 13,
outside the project's benches, put that term alone at -75.7, -76.0 and -76.6 dBc/Hz at tt, ss_cold and
ff_hot, over the stretch limit, so the printed estimate is optimistic. The bench does not yet add the
term, and the item stays in the sign-off pending list.

Supply pushing
--------------

The pushing bench runs the nominal code at vdd - 50 mV and vdd + 50 mV, with the swing reference
following vdd, and prints the frequency change. It is 18.32, 20.10 and 15.22 MHz per 100 mV at tt,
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
is 511.6 uW at tt, against 600 uW. At ss_cold and ff_hot it is 467.6 and 525.2 uW, printed but not
judged, since the limit holds at the typical corner.

The supply current of each block was metered at tt, code 10 and zero control, with the extracted core
beside the schematics of the other blocks (``make currents`` on commit 57a265c, one run, 432.32 MHz,
averaged over 32 output periods from 65.6 to 139.6 ns). The total of 426.36 uA is 511.6 uW at 1.2 V, as
the trim bench reads at tt.

.. list-table:: Supply current by block, make currents on commit 57a265c
   :header-rows: 1

   * - Block
     - Current (uA)
     - Share (%)
   * - Core: ring, replica and OTA
     - 339.33
     - 79.6
   * - Coarse DAC and its bias diodes
     - 23.93
     - 5.6
   * - Fine block
     - 35.76
     - 8.4
   * - Output buffer into 10 fF
     - 27.35
     - 6.4
   * - Total
     - 426.36
     - 100

The buffer draws a little over its 25 uA budget.

With en = 0 the supply current is 21.8, 21.4 and 24.9 uA at tt, ss_cold and ff_hot with code 0 set, and
25.3 uA at ff_hot with code 31. The reference branch, the 5 uA hold bias and the 5 uA hold device stay
on, and every tail, every diode finger, the OTA and the buffer are off.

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
   I_{t0} = i_{f0} + (q_f + f_4 b_2 + f_8 b_3 + f_{16} b_4) \, I_C, \qquad
   \frac{1}{g} = \frac{1}{G_d} + \frac{v_f}{I_C} \\
   G_d &= g_0 + g_1 b_0 + g_2 b_1 + g_4 b_2 + g_8 b_3 + g_{16} b_4 \\
   s &= 1 + d_4 b_2 + d_8 b_3 + d_{16} b_4 \\
   V_{sw} &= v_{th} + v_s \ln\left(e^{\sqrt{(I_{D0} + I_t / s)/i_{spec}}} - 1\right) \\
   C_{eff} &= c_0 + c_w (s - 1) + (I_C + I_t) \left(\frac{c_b}{I_C - s I_{D0}}
             + \frac{c_d}{s I_{D0} + I_t}\right) \\
   f &= \frac{I_C + I_t}{2 N C_{eff} V_{sw}}, \qquad N = 4 \ (\mathrm{stages})

I_C is the stage's coarse current and I_t its fine current. G_d follows the degeneration switched by the
code bits b_0 to b_4, with a weight of its own for each bit, so the law carries the switch resistances
and the branches' own spread. The weights f_4, f_8 and f_16 carry the coded floor legs. s is the width
of the load's diode half over its width at code 0, with a weight d_4, d_8 or d_16 for each coded finger.
V_sw is the drop of the load's diode half at s I_D0 + I_t, where I_D0 is the code 0 diode's current at
the replica drop, because the biased half carries the rest of I_C as a current source. C_eff is not a
single capacitance. The ring never settles to the diode half's drop within half a period, and how far
each node gets depends on how the tail current splits between the biased half (I_C - s I_D0) and the
diode half (s I_D0 + I_t). A single C_eff missed the transistors by 6 to 15 % (Design failures, section
"Model"). The weights c_b and c_d describe that split and have no meaning of their own. The weight c_w
adds the channel capacitance of the fingers that conduct, since a cut finger leaves only its drain and
gate on the ring node. v_d is held to the fitted span of -0.25 to 0.25 V (parameters v_d_low and
v_d_high), so beyond it the frequency stays at the span's edge.

The parameters are fitted at each corner by the model bench from runs of the drawn core's extracted
netlist and the blocks' schematics:

- I_C from operating points of the DAC at all 32 codes, read through a copy of one stage's coarse tail;
- I_t from operating points of the fine block at codes 0, 1, 2, 4, 8, 16 and 31 (each bit alone, so
  every degeneration and floor weight is set) and v_d of -0.25, -0.125, 0, +0.125 and +0.25 V, read
  through a copy of one stage's fine tail;
- V_sw from a DC sweep of the replica's diode half at code 0, scaled by four to a ring load, fitted
  from 4 to 100 uA, and d_4, d_8 and d_16 from the same sweep at codes 4, 8 and 16 (each coded bit
  alone), as the width that puts the code 0 law on each sweep;
- I_D0 from the code 0 law at the replica drop of the whole VCO at codes 0, 16 and 31;
- c_0, c_b, c_d and c_w by least squares on the relative period from control staircases at codes
  2, 16 and 29, at v_d = -0.25, 0 and +0.25 V, together with the fine gain from -0.125 to +0.125 V at
  those codes, a 1 % gain error weighing as much as a 1 % period error. Each staircase holds its first
  level for one unmeasured step after the kick that starts the ring. The bench fails if C_eff is not
  positive at every code over the span.

Against the drawn ratios of 0.2, 0.4 and 0.8, the sweeps give d_4 of 0.16 to 0.22, d_8 of 0.22 to 0.35
and d_16 of 0.46 to 0.64 over the corners, so the wider fingers add less than their drawn W/L. The
fitted C_eff lies within 35.50 to 39.20 fF at tt, 35.53 to 41.55 fF at ss_cold and 28.08 to 35.06 fF at
ff_hot over every code and the span.

The bench then runs the compiled model in ngspice at the 20 points that the fit did not use (codes 0,
10, 22 and 31 at all five controls) and compares each with the transistor staircase at that point. The
worst error is 0.824 % at tt (code 22, -0.25 V), 2.280 % at ss_cold (code 31, zero control) and 1.755 %
at ff_hot (code 0, +0.25 V), against the 3 % limit. The law's form was set twice after this row had
missed at ff_hot code 0. The weight c_w was added after the clean-clone CI run of commit 8ecddeb
(3.58 %), and a weight c_e on the square of the diode current was dropped after the first sign-off run
of the 8 um pair (3.561 %). The held-out points of those runs informed the law's form, though not its
fitted values (Design failures, section "Model", entries "The model missed ff_hot code 0 after the
coded load" and "The model missed ff_hot code 0 after the wider pair").

The synthesizer's loop bandwidth follows the fine gain, so a row of the project's own compares the
model's gain from -0.125 to +0.125 V with the transistors' at the same four codes. The worst error is
0.491 % at tt, 3.916 % at ss_cold (code 10, 66.06 against 68.75 MHz/V) and 6.728 % at ff_hot (code 0,
141.12 against 151.30 MHz/V), against 10 %. The gain fit does not follow the outer 125 mV of the span.
At ss_cold the model's segment from -0.25 to -0.125 V reads 10.7 to 17.0 MHz/V at the four codes
against the transistors' 28.0 to 131.7 MHz/V, and its segment from +0.125 to +0.25 V keeps rising where
the transistors' falls (code 31, 193.1 against 99.4 MHz/V). At ff_hot code 31 the model's top segment
reads 743.1 against 631.8 MHz/V. A loop design should take K_VCO near zero control from the model and
at the ends of the span from the trim bench's gains.

.. list-table:: Model parameters, signoff sim signoff/vco.toml model on commit 4cf19d8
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
     - -1.042
     - 0.087
     - -2.863
   * - q_f
     -
     - 1.1837
     - 1.0273
     - 1.3276
   * - f_4
     -
     - 0.0160
     - 0.0122
     - 0.0187
   * - f_8
     -
     - 0.0197
     - 0.0124
     - 0.0277
   * - f_16
     -
     - 0.0264
     - 0.0289
     - 0.0199
   * - g_0
     - uS
     - 22.613
     - 20.408
     - 25.587
   * - g_1
     - uS
     - 4.059
     - 3.564
     - 4.722
   * - g_2
     - uS
     - 8.157
     - 7.142
     - 9.513
   * - g_4
     - uS
     - 16.355
     - 14.274
     - 19.113
   * - g_8
     - uS
     - 33.365
     - 29.119
     - 39.108
   * - g_16
     - uS
     - 67.797
     - 59.007
     - 79.999
   * - v_f
     - V
     - 0.2851
     - 0.2513
     - 0.3171
   * - k_f
     -
     - 0.3785
     - 0.3561
     - 0.4154
   * - i_spec
     - uA
     - 1.8327
     - 1.5144
     - 1.9670
   * - v_th
     - V
     - 0.3591
     - 0.4396
     - 0.2724
   * - v_s
     - mV
     - 66.79
     - 54.42
     - 73.85
   * - d_4
     -
     - 0.1908
     - 0.1641
     - 0.2229
   * - d_8
     -
     - 0.2823
     - 0.2229
     - 0.3514
   * - d_16
     -
     - 0.5494
     - 0.4605
     - 0.6415
   * - i_d0
     - uA
     - 4.733
     - 1.006
     - 12.070
   * - c_0
     - fF
     - 59.58
     - 74.50
     - 44.55
   * - c_b
     - fF
     - -2.545
     - -5.507
     - -4.474
   * - c_d
     - fF
     - -10.250
     - -13.456
     - 1.887
   * - c_w
     - fF
     - 2.571
     - 3.811
     - 3.082

The parameters hold at their own corner only. The model has no supply or temperature input, so
supply pushing, the enable settling, the replica loop and phase noise are not modelled, and the code
and control are valid over 0 to 31 and -0.25 to 0.25 V, where the fit and the comparison lie. The
supply term and the law beyond the span are open in the sign-off pending list.

The model's tuning curves over all 32 codes were drawn by ``make tuning-curves``, which runs the compiled
model in ngspice with the parameters of each corner above, beside the transistor points of the same
model bench runs. The model carries the coded load's steps at the carries into b2 at ff_hot, 69.4 MHz
from code 3 to 4 at +0.25 V against 81.9 MHz in the switching bench. At ss_cold its curves at -0.25 and
-0.125 V lie within 2.7 MHz of each other at every code, the flat lower segment of the gain comparison
above.

.. image:: tuning_curves.png
   :alt: Model frequency over the 32 codes at three fine controls, with the transistor points

*Model frequency over the 32 codes at v_d = -0.25, 0 and +0.25 V at each corner, with the model bench's
transistor points (circles fitted, crosses compared), from the model parameters of signoff sim
signoff/vco.toml model --corner tt,ss_cold,ff_hot on commit 4cf19d8. The grey line is 433 MHz.*

Layout
------

The core is drawn by layout/vco_core.py from the kit's PCells. One stage cell is placed four times
around the ring centre, the replica sits beside the ring on the same rows, the OTA is mirrored below
the replica, and the 1.35 pF compensation MIM is placed apart. Each stage's loads interleave the two
sides' diode and biased fingers on a common centroid with end dummies. The pair is interdigitated as
a a b b b b a a with 2 um fingers and dummies, and the replica's pair sits 0.5 um below it on the same
row. Every ring link runs 5.4 um from pin to pin, and both wires of the
inverting link into stage 1 run 6.0 um.

The coded diode fingers and their switches form a row above each stage's loads, beyond the vdd rail.
The outn legs fill the left half of the row and the outp legs mirror them about the stage's centre,
each leg a switch followed by its finger, with a dummy at each end. The three cut lines run on metal2
over the row, and on metal4 from the upper stages down to the lower ones. The replica's quarter-scale
legs sit in the same row above its load. The ring nodes carry no MIM. The pair's gate load and the
extracted wiring set the node capacitance, and tt trims at code 10, the nominal code.

The bounding box of the GDS drawn in the clean-clone CI run of 57a265c is 3054.2 um2 (84.84 um by
36.0 um).

.. image:: vco_core_layout.png
   :alt: Layout of the vco_core cell

*The drawn core, from the layout of commit ea2914d, which commit 57a265c draws unchanged. The four ring
stages are on the left, the replica and OTA in the middle and the compensation MIM on the right.*

The core sign-off (signoff/vco_core.toml) of the same run gives:

.. list-table:: Core sign-off, the clean-clone CI run of 57a265c
   :header-rows: 1
   :widths: 40 14 30 16

   * - Check
     - Limit
     - Result
     - Status
   * - KLayout DRC (kit deck and maximal deck), Magic extraction, netgen LVS
     - clean, match
     - 103 devices and 14 ports match, 282 fF of wiring extracted
     - met
   * - Replica drop of the core alone, lowest and highest tail current (mV), extracted core
     - 410 to 490
     - 447.55 to 453.30 over the three corners
     - met
   * - Largest distance from N+ outside a well to a substrate tie, LU.b (um)
     - 20 or less
     - 8.1
     - met
   * - Wide-metal spacing errors
     - 0
     - 0
     - met
   * - Planted layout fault, ring stages without substrate ties
     - caught
     - caught by the latch-up row at 37.06 um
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
   pair's width, the diode finger and the degeneration are constants fitted on transistor runs of this
   ring and named in the sizing report.

Replica OTA compensation
   The reference design reaches a phase margin above 60 degrees by designing the OTA's current mirrors
   to move the parasitic poles and zeros sufficiently beyond the transition frequency (section
   "Methodology of VCO optimization", "Optimisation of coarse tuning control circuit"). Here the loop
   gain changes by over 100 times across codes and corners, so a kit MIM of 1.35 pF (30 um by 30 um) to
   vdd at the OTA output sets the dominant pole at vbp. The weaker replica diode of the changed ring put
   a second pole near 30 MHz at ss_cold, so a kit rppd of about 3.7 kOhm in series with the MIM adds a
   zero near 32 MHz. The least margin is 67.8 degrees at ss_cold in the clean-clone CI run of 57a265c.

Load ratio
   The reference design builds each load from a triode PMOS and a diode-connected PMOS of the same size
   (section "Topology of the ring VCO"). Here the diode half is W/L 10 (4 um by 0.4 um) at code 0 beside
   a biased half of W/L 30 (12 um by 0.4 um), a ratio of 1 to 3. The code 0 diode's current at the
   replica drop, I_D0, is 1.0 uA at ss_cold and 12.1 uA at ff_hot (model bench, clean-clone CI run of
   57a265c), so equal halves cannot meet both bounds. At ff_hot code 0 the diode half must carry clearly
   less than I_C, and W/L 10 keeps it at 12.1 uA of an I_C near 33 uA there. At ss_cold code 31 the
   biased half must carry the rest of I_C with vbp at 0.42 V or above, where the OTA output is still
   saturated, and three times the diode's width does so. With a diode half of W/L 20 at every code the
   ring did not oscillate at low codes at ff_hot (Design review, section "Review of the first circuit",
   case V1), so the diode fingers widen the diode half to W/L 24 only at the high codes where the slow
   corner trims. At ff_hot the wider diode's share of I_C at 450 mV reaches 0.50 at code 28 in the
   sizing report, and that report's rule of 0.45 is missed. ff_hot trims at code 0, where every finger
   is cut, and the switching and overrange benches show full swing at ff_hot codes 28 to 31.
