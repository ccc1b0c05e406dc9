# averingtune

averingtune is a 433 MHz differential ring VCO for the frequency synthesizer of a low-IF ISM-band
transceiver, on the IHP SG13G2 process with its sg13_lv devices. It runs from 1.08 to 1.32 V over
-40 to 85 C. Four NMOS source-coupled stages with symmetric PMOS loads form the ring. A quarter-scale
replica stage and a five-transistor OTA hold the load drop at 450 mV by driving the biased half of
every load. A 5-bit binary DAC on pins sets the stage current for coarse tuning, and a degenerated
NMOS pair adds tuning current to the ring tails only, so the replica never sees it. The pair's
degeneration is switched by the same code pins, so the fine slope rises with the code: the fast corner
trims at low codes and gets the lower slope, the slow corner at high codes and gets the higher one.
Floor legs under the pair's loads keep a third of the stage current flowing as fine current at any
control, and a small creep pair keeps it rising beyond the fine span. The load follows the code too:
diode fingers switched by b2 to b4 widen each load's diode half from W/L 10 below code 4 to 24 from
code 28, with quarter-scale twins in the replica, and the floor legs grow on the same bits, so the slow
corner, which trims at high codes, gets the stronger diode that its fine gain needs while the fast
corner keeps the weaker one. A MIM capacitor on every ring node centres the band. A
differential-to-CMOS buffer drives the output.

```
 iref ──► coarse_dac ──vbn (coded tail bias)──────┬──────────┐
 b4..b0 ─►    │      ──vbc (fixed bias)──┐        │          │
              │      ──cut2..cut4 (coded diode fingers)──────┼──► vco_core
              │      ──vbh (hold bias)───┼────────┼──────┐   │
              │                          ▼        ▼      ▼   ▼
 vctrlp ─► fine_tune ──vbf (fine tail bias)──► vco_core: four delay_cell stages
 vctrln ─►    ▲                                 replica_cell + ota ──vbp──► every biased load half
 b4..b0 ──────┘ (degeneration switches)
 vsw ─────────────────────────────────────────► ota (compares the replica drop with vsw)
                                                stage 4 ──► out_buffer ──► out (10 fF)
 en ──► coarse_dac, vco_core, out_buffer
```

The ring, replica and OTA core (vco_core) is drawn by layout/vco_core.py and extracted by Magic, and
every whole-VCO bench simulates that extracted core beside the schematics of the DAC, the fine block
and the buffer. A Verilog-A model (veriloga/vco.va), fitted at each corner from block runs, gives the
PLL designers the frequency over code and control. doc/datasheet.rst is the reference manual. The VCO has no logic: the code is on pins and the enable gating is part of the DAC's and the
buffer's circuits, so there is no logic bench, reset test, logic flow or logic fault. signoff/pending
lists every open item.

## Results

The figures come from the clean-clone CI run of commit ecdd8bf, in which `.ci/run` ran `make typical`
and `make check` on a clean clone (`HOME` empty, `CI=true`) and exited 0. `signoff run
signoff/vco.toml` ended SIGNOFF OPEN: every row of its spec check is met except the code-step row at
ff_hot, which is open, and both planted circuit faults were caught. `signoff run signoff/vco_core.toml`
ended SIGNOFF PASS. The run before it, on commit 665c6e2, gave the same spec figures but missed the
DAC's MSB fault: the model bench fitted the b4 floor weight f_16 below zero (-0.0034 to -0.0050), the
parameter's bound in veriloga/vco.va stopped ngspice, and model_error gave no value instead of failing.
Commit ecdd8bf removed that bound.

That `.ci/run` took 1822 s of wall time on 8 cores, 322 s over the 25-minute aim, although the startup
bench now runs 450 ns instead of 1.3 us. The whole-VCO spec check took 1339 s and its two planted faults
387 s, the core's sign-off about 15 s, and the remaining 80 s or so built the tables, sizing, layout
and model and ran `make typical` and the tests. The vco_core netlist is the one Magic extracted from the run's own layout, and the DAC,
fine block and buffer are schematics. The loop bench opens the replica loop in the core's schematic,
because its row is judged on the schematic. The datasheet's bench plots were drawn from the same run's
folders by `make datasheet-plots` (doc/plots.txt). The model's tuning curves (doc/tuning_curves.png)
were not redrawn, because `make tuning-curves` runs the model in ngspice, and still show the design
before the coded load. A row marked open is listed in signoff/pending with its reason.

The model's capacitance law gained its fifth weight, c_w on the conducting diode fingers, after the
clean-clone CI run of commit 8ecddeb missed model_error at ff_hot code 0 (3.58 %). The held-out points
of that earlier run therefore informed the law's form, though not its fitted values (design failures,
"The model missed ff_hot code 0 after the coded load"). The model figures below come from the later run
of ecdd8bf.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Frequency, nominal code 11, zero control (MHz) | 411.35 to 454.65, tt | extracted core | 426.5 | (353.1) | (535.8) | met |
| Output swing (% of vdd) | 90 or more | extracted core | 100.0 | 100.0 | 100.0 | met |
| Trimmed code | | extracted core | 11 | 22 | 3 | |
| Spare of 433 MHz in the fine span (%) | 10 or more | extracted core | 39.67 | 48.04 | 48.95 | met |
| Fine gain segments (MHz/V) | 80 to 200 | extracted core | 102.45 to 112.49 | 81.05 to 134.00 | 124.67 to 155.50 | met |
| Replica drop over 32 codes (mV) | 410 to 490 | extracted core | 449.7 to 452.8 | 450.8 to 453.2 | 447.5 to 450.0 | met |
| Supply power at 433 MHz (uW) | 600 or less, tt | extracted core | 491.7 | (458.2) | (525.7) | met |
| Duty cycle, 16 mismatch samples (%) | 45 to 55 | extracted core | 48.60 to 50.08 | | | met |
| Replica loop phase margin over 32 codes (deg) | 55 or more | schematic core | 90.4 to 97.6 | 69.9 to 77.0 | 93.4 to 95.7 | met |
| Enable to 1 % settling, codes 0 and 31 (ns) | 1000 or less | extracted core | 79.1, 50.5 | 85.6, 49.0 | 67.1, 92.6 | met |
| Current with en = 0, codes 0 and 31 (uA) | stated | extracted core | 21.8, 21.8 | 21.4, 21.4 | 24.7, 25.2 | |
| Least ring swing over 32 stepped codes, v_d -0.25 and +0.25 V (mV) | 360 or more (own row) | extracted core | 547.0, 583.1 | 558.9, 617.1 | 450.4, 381.7 | met |
| Least frequency step between codes, v_d -0.25 and +0.25 V (MHz) | 0.1 or more (own row) | extracted core | 5.75, 6.83 | 5.22, 5.59 | 2.04, -0.39 | open at ff_hot, +0.25 V |
| Least ring swing, v_d -0.7 to +0.7 V, codes 0 and 31 (mV) | 360 or more (own row) | extracted core | 499.5, 536.3 | 478.2, 530.9 | 440.5, 382.9 | met |
| Least frequency rise between those controls, codes 0 and 31 (MHz) | 0.1 or more (own row) | extracted core | 7.45, 1.83 | 1.00, 0.15 | 17.04, 3.67 | met |
| Replica drop at codes 0 and 31, 16 mismatch samples (mV) | 410 to 490 (own row) | extracted core | 445.42 to 457.05 | | | met |
| Least rise of a stage's tail current per code, 16 mismatch samples (uA) | 0.001 or more (own row) | extracted core | 1.03 to 1.56 | | | met |
| Phase noise at 500 kHz, estimate (dBc/Hz) | -88 or less, stretch | extracted core | -90.44 | -92.03 | -88.91 | met, estimate without the bias lines' noise |
| Supply pushing at the nominal code (MHz per 100 mV) | 3 or less, stretch | extracted core | 17.34 | 18.41 | 14.55 | missed |
| Node capacitance, I_stage / (2 N f V_swing) (fF) | | extracted core | 33.4 | 34.2 | 35.2 | |
| Model against transistors, 20 held-out points (%) | 3 or less | extracted core | 0.794 | 1.980 | 2.035 | met |
| Model's fine gain from -0.125 to +0.125 V against the transistors', codes 0, 10, 22 and 31 (%) | 10 or less (own row) | extracted core | 0.495 | 7.587 | 4.083 | met |
| Planted circuit fault: the DAC's 16-unit source drawn as a copy of the 8-unit one | caught | | caught by the model row, 5.60 to 34.93 % at the three corners | | | met |
| Planted circuit fault: the DAC's fixed-part switch gated by en instead of enb | caught | | caught by the replica_drop row, down to 188.53 mV (ss_cold), 12 of 95 printed points outside | | | met |

Figures in parentheses are printed at corners that the row does not judge. The coded load meets the
fine gain at every corner, the least being 81.05 MHz/V in the top segment at ss_cold code 22, and at
ss_cold code 31 the frequency now rises at every step beyond the fine span (least 0.15 MHz, from +0.5
to +0.7 V). Both rows were open on the design before it. One row is open. At ff_hot and +0.25 V the ring
reaches about 1 GHz at codes 28 to 31 (995.8, 1002.2, 1002.6 and 1002.2 MHz) and stops rising with b0
and b1, so the step from code 30 to 31 is -0.39 MHz. The coded diode and floor make the ring fast enough
there to meet its own speed limit. ff_hot trims at code 3, and the other steps of that run rise by
0.42 MHz or more.

signoff/pending also holds items that no CI row judges. Three rules of the sizing report miss with the
coded load: the diode's share of I_C at 450 mV at ff_hot reaches 0.500 at code 28 against 0.45, the b2
finger switch's on resistance is 4.1 % of its finger's 1/gm at ff_hot against 3 %, and the stage gain
at ff_hot code 31 and +0.25 V is 1.70, just under the 1.7 rule. The switching and overrange benches
still show full swing at those codes. The fine gain misses at two of the crossings, which run outside
CI. Supply pushing, a stretch row, is missed because the ring tails' current follows the tail node with
vdd. The phase-noise figure is an estimate from .noise at the balanced operating point with an impulse
sensitivity function, since ngspice has no periodic noise analysis, and it leaves out the noise of the
shared bias lines vbn, vbf and vbp. A review probe outside the benches put that term alone at -75.7 to
-76.6 dBc/Hz, over the stretch limit, so the printed estimate is optimistic. The model holds its
frequency against the supply and holds the control at the fitted span, while the transistors push and
keep rising beyond it.

The supply current by block was not measured on the coded load, because the currents bench (now at
code 11) was not rerun. On the design before it, at tt, code 13 and zero control (one run of `make
currents` on commit d87ddd4, 432.88 MHz), it was 412.82 uA: 328.61 uA in the core (ring, replica and
OTA), 24.56 uA in the DAC, 32.32 uA in the fine block and 27.33 uA in the output buffer.

The drawn core (signoff/vco_core.toml in the same run):

| Row | Limit | Result | Status |
|---|---|---|---|
| KLayout DRC (kit deck and maximal deck), Magic extraction, netgen LVS | clean, match | 111 devices and 14 ports match | met |
| Replica drop of the core alone, lowest and highest tail current, three corners (mV) | 410 to 490 | 447.44 to 453.18 | met |
| Largest distance from N+ outside a well to a substrate tie, own script (um) | 20 or less | 8.1 | met |
| Wide-metal spacing errors, own script | 0 | 0 | met |
| Bounding box (um2) | stretch, printed | 3054.2 | |
| Planted layout fault (ring stages without substrate ties) | caught | caught by the latch-up row at 37.06 um | met |

The core is laid out as one stage cell placed four times around the ring centre, with the replica beside
the ring on the same rows, the OTA mirrored below it and the 1.35 pF MIM apart. Each stage's loads
interleave the two sides' diode and biased fingers on a common centroid with end dummies, and the pair
is interdigitated as a a b b b b a a with dummies. The coded diode fingers and their switches form a row
above each stage's loads, the outn legs on the left half mirrored by the outp legs on the right about
the stage's centre, with a dummy at each end and the three cut lines on metal2 over the row. The
replica's quarter-scale legs sit in the same row above its load. The ring-node MIMs are 1.6 um by
1.6 um. The picture below was drawn from the layout of commit ecdd8bf by `make layout-picture`.

![vco_core layout](doc/vco_core_layout.png)

Each bench prints its count of analyses at one corner:

| Bench | Analyses | What it runs |
|---|---|---|
| osc | 1 | 90 ns transient at the nominal code |
| replica | 32 | operating point at each code |
| loop | 96 | operating point and two AC runs (Tian's probe) at each code, on the core's own schematic opened at vbp |
| trim | 3 to 12 | up to six search transients, then the two halves of a control staircase side by side at the trimmed code, and again at the next code up and down where a half does not oscillate throughout |
| duty | 1 a sample, 16 samples at tt | 100 ns transient at the nominal code |
| startup | 2 | 450 ns transient at codes 0 and 31 |
| pushing | 2 | 90 ns transients at vdd - 50 mV and vdd + 50 mV |
| pnoise | 4 | operating point, two noise runs, 80 ns transient |
| switching | 1 a run, 4 runs side by side | 1.19 or 1.26 us transient stepping codes 0 to 15 or 15 to 31 on the pins after a settling slot, at v_d = -0.25 V or +0.25 V |
| overrange | 7 a run, codes 0 and 31 in two runs | 96 ns transient from its own operating point at each of v_d = -0.7, -0.5, -0.25, 0, +0.25, +0.5 and +0.7 V |
| currents | 1 | 140 ns transient at code 11 with a supply meter on each block, on a copy of vco that make writes |
| mismatch | 32 a sample, 16 samples at tt | operating point at each code |
| model | 11 | operating points of the DAC (32 codes) and the fine block (35 points, codes 0, 1, 2, 4, 8, 16 and 31), DC sweeps of the replica's diode half at codes 0, 4, 8 and 16 and the replica drop at three codes in three runs, seven control staircases (codes 0, 2, 10, 16, 22, 29, 31), and one run of the Verilog-A model at the 20 compared points |
| core (vco_core) | 2 | operating points at the lowest and highest tail current |
| rules (vco_core) | 0 | LU.b and wide-metal spacing measured on the GDS, port labels against the extracted netlist |

The crossings (ss at 85 C, ff at -40 C, ff at 85 C and 1.08 V, ss with bcs and ff with wcs passives)
are run once outside CI by `make crossings`, with the osc, replica, loop, trim and core benches, and
recorded in doc/crossings.rst. They were rerun on the coded load (cells of commit 539c89b). Every block
works at each of them, and the fine gain misses at ss, 85 C and 1.08 V in its top segment and at ff,
85 C and 1.08 V just above the first coded step, both listed in signoff/pending.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V | |
| en | input | CMOS | 1 runs the VCO. 0 stops the ring, holds one ring node low through a 5 uA hold device, presets vbp to the reference level and holds out low |
| iref | input | 10 uA drawn out of the pin | reference current into a PMOS diode to vdd |
| vsw | input | vdd - 0.45 V | swing reference, a gate input |
| b0 to b4 | input | CMOS, static | coarse code, b4 is the MSB, coarse current I_C = 0.833 uA (32 + code) per stage. The bits also switch the fine block's degeneration, and b2 to b4 the load's diode fingers and the floor legs |
| vctrlp, vctrln | input | 0.7 V common mode | fine control, -0.25 to 0.25 V differential (gates), frequency rises with vctrlp - vctrln |
| out | output | CMOS | VCO clock into 10 fF |

## Use

The sign-off tool `signoff` must be installed, with the IHP SG13G2 PDK and its KLayout PCells under
`$PDK_ROOT`, ngspice, OpenVAF, KLayout, Magic, netgen, Python 3 with numpy, klayout and pytest, and
matplotlib for the plots. Only a run whose
last line is SIGNOFF PASS is signed off. The verdicts of the last recorded CI run are under Results,
and signoff/pending lists the open items.

    make typical         # builds the core's GDS and the model, runs the VCO at tt and prints its frequency
    make layout          # draws the core into build/layout/vco_core.gds
    make check           # tables, sizing, layout, tests, sizing check and both sign-off runs
    make crossings       # the crossings, outside CI
    make currents        # the supply current of each block at tt and code 11
    make layout-picture  # redraws doc/vco_core_layout.png from the GDS
    make model           # compiles veriloga/vco.va into build/vco.osdi with OpenVAF
    make tuning-curves   # the model's tuning curves from a model bench run (RUN=...)
    make datasheet-plots # the datasheet's bench plots from a sign-off run (RUN=...)

`.ci/run` installs what is missing, runs `make typical` from the empty build folder and then
`make check`.

## Files

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: vco (top level), vco_core, delay_cell, replica_cell, ota, coarse_dac, fine_tune, out_buffer |
| layout/vco_core.py | the drawn core, kit PCells placed and wired by a short klayout.db script |
| layout/rules.py | the project's own measurement of LU.b and the wide-metal spacing rules |
| layout/picture.py | generator of doc/vco_core_layout.png |
| benches/ | ngspice decks and Python command benches, and the drive they share |
| averingtune/gmid.py | gm/ID tables swept from the kit models into build/gmid |
| averingtune/sizing.py | top-down sizing from the tables, with `--check` against the cells |
| averingtune/measure.py | frequency, duty, levels, settling, phase margin, Tian's loop gain, gain segments, spare, steps, phase-noise estimate |
| averingtune/ngspice.py | batch ngspice runs and netlist edits for the command benches |
| averingtune/model.py | the model's frequency law, the fits of its parameters and the comparison with the transistors |
| averingtune/meters.py | generator of build/currents/vco_metered.spice, the vco with a meter on each block's supply |
| veriloga/vco.va | the Verilog-A model |
| signoff/ | sign-off configurations, the specification's locked limits and the pending list |
| crossings/ | configurations of the crossings run |
| tests/ | pytest cases, test layouts written by tests/cases/rules_layouts.py, and the planted faults in tests/faults/ |
| doc/design_review.rst | the review of the plan, of the first circuit and of the ring change |
| doc/failures.rst | design failures with cause and fix |
| doc/crossings.rst | the crossings and their figures |
| doc/vco_core_layout.png | picture of the drawn core, made by layout/picture.py |
| doc/datasheet.rst | the datasheet, a reference manual of the IP |
| doc/tuning_curves.py | generator of doc/tuning_curves.png and its record doc/tuning_curves.txt |
| doc/plots.py | generator of doc/fine_gain.png, doc/enable_settling.png, doc/replica_loop.png and their record doc/plots.txt |

The sizing follows the top-down gm/ID method of "Automatic Design of Micropower CMOS Voltage
Controlled Oscillator (433 MHz) for PLL Application" (A. Ayed, M. Lahiani, H. Ghariani, Journal of
Applied Sciences), section "Methodology of VCO optimization". Its calibration constants, the ring-node
MIM and the degeneration come from transistor runs of this ring and are named in the sizing report.
