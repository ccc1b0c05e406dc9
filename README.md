# averingtune

averingtune is a 433 MHz differential ring VCO for the frequency synthesizer of a low-IF ISM-band
transceiver, on the IHP SG13G2 process with its sg13_lv devices. It runs from 1.08 to 1.32 V over
-40 to 85 C. Four NMOS source-coupled stages with symmetric PMOS loads form the ring. A quarter-scale
replica stage and a five-transistor OTA hold the load drop at 450 mV by driving the biased half of
every load. A 5-bit binary DAC on pins sets the stage current for coarse tuning, and a degenerated
NMOS pair adds tuning current to the ring tails only, so the replica never sees it. The pair's
degeneration is switched by the same code pins, so the fine slope rises with the code: the fast corner
trims at low codes and gets the lower slope, the slow corner at high codes and gets the higher one.
Floor legs under the pair's loads keep 0.44 of the stage current flowing as fine current at any
control, and a small creep pair keeps it rising beyond the fine span. The load follows the code too:
diode fingers switched by b2 to b4 widen each load's diode half from W/L 10 below code 4 to 24 from
code 28, with quarter-scale twins in the replica, and the floor legs grow on the same bits, so the slow
corner, which trims at high codes, gets the stronger diode that its fine gain needs while the fast
corner keeps the weaker one. The ring's pair is wide for a low gate drive, so at 1.08 V the tail node
stays clear of the tails' saturation at the top of the fine span, and its gate load sets the ring-node
capacitance that centres the band. A differential-to-CMOS buffer drives the output.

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

The figures come from the clean-clone CI run of commit 57a265c, in which `.ci/run` ran `make typical`
and `make check` on a clean clone (`HOME` empty, `CI=true`) and exited 0 after 2499 s of wall time on 8
cores, 699 s over the specification's 30-minute aim (listed in signoff/pending). `signoff run
signoff/vco.toml` ended SIGNOFF PASS: every row of its spec check is met and both planted circuit faults
were caught. `signoff run signoff/vco_core.toml` ended SIGNOFF PASS. The whole-VCO spec check took 1906
s and its two planted faults 458 s. Its longest benches are the trim bench (up to 836 s at ss_cold,
where it steps 13 control levels in two half staircases), the model bench and the startup bench. `make
typical` printed 432.3 MHz at the nominal code 10, and 316 pytest cases passed. The vco_core netlist is
the one Magic extracted from the run's own layout, and the DAC, fine block and buffer are schematics.
The model rows come from `signoff sim signoff/vco.toml model --corner tt,ss_cold,ff_hot` on commit
4cf19d8, and the MSB fault's figure from `signoff run signoff/vco.toml --only faults` on the same
commit, after the model bench gained an unmeasured first step in its staircases (design failures, "The
first step after the kick read low"). The loop bench opens the replica loop in the core's schematic,
because its row is judged on the schematic. A row marked open is listed in signoff/pending with its
reason.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Frequency, nominal code 10, zero control (MHz) | 411.35 to 454.65, tt | extracted core | 432.3 | (361.0) | (578.3) | met |
| Output swing (% of vdd) | 90 or more | extracted core | 100.0 | 100.0 | 100.0 | met |
| Trimmed code | | extracted core | 10 | 20 | 0 | |
| Spare of 433 MHz in the fine span (%) | 10 or more | extracted core | 47.84 | 41.40 | 20.55 | met |
| Incremental fine gain over 50 mV steps and the last 25 mV at each end (MHz/V) | 80 to 200 | extracted core | 93.66 to 119.57 | 88.13 to 114.93 | 134.69 to 163.49 | met |
| Replica drop over 32 codes (mV) | 410 to 490 | extracted core | 449.8 to 452.9 | 450.9 to 453.3 | 447.6 to 450.1 | met |
| Supply power at 433 MHz (uW) | 600 or less, tt | extracted core | 511.6 | (467.6) | (525.2) | met |
| Duty cycle, 16 mismatch samples (%) | 45 to 55 | extracted core | 49.00 to 50.63 | | | met |
| Replica loop phase margin over 32 codes (deg) | 55 or more | schematic core | 91.7 to 97.6 | 67.8 to 73.5 | 93.3 to 95.7 | met |
| Enable to 1 % settling, codes 0 and 31 (ns) | 1000 or less | extracted core | 76.4, 49.3 | 79.4, 48.9 | 59.4, 92.4 | met |
| Current with en = 0, codes 0 and 31 (uA) | stated | extracted core | 21.8, 21.8 | 21.4, 21.4 | 24.9, 25.3 | |
| Least ring swing over 32 stepped codes, v_d -0.25 and +0.25 V (mV) | 360 or more (own row) | extracted core | 553.8, 582.5 | 575.2, 627.9 | 430.9, 386.5 | met |
| Least frequency step between codes, v_d -0.25 and +0.25 V (MHz) | 0.1 or more (own row) | extracted core | 5.87, 7.01 | 5.58, 6.09 | 0.34, 1.90 | met |
| Least ring swing, v_d -0.7 to +0.7 V, codes 0 and 31 (mV) | 360 or more (own row) | extracted core | 520.8, 535.6 | 526.4, 537.3 | 416.9, 392.2 | met |
| Least frequency rise between those controls, codes 0 and 31 (MHz) | 0.1 or more (own row) | extracted core | 7.03, 1.65 | 2.70, 0.33 | 20.49, 4.11 | met |
| Replica drop at codes 0 and 31, 16 mismatch samples (mV) | 410 to 490 (own row) | extracted core | 445.93 to 458.11 | | | met |
| Least rise of a stage's tail current per code, 16 mismatch samples (uA) | 0.001 or more (own row) | extracted core | 1.00 to 1.60 | | | met |
| Phase noise at 500 kHz, estimate (dBc/Hz) | -88 or less, stretch | extracted core | -90.18 | -90.99 | -88.17 | met, estimate without the bias lines' noise |
| Supply pushing at the nominal code (MHz per 100 mV) | 3 or less, stretch | extracted core | 18.32 | 20.10 | 15.22 | missed |
| Node capacitance, I_stage / (2 N f V_swing) (fF) | | extracted core | 34.37 | 32.68 | 36.43 | |
| Model against transistors, 20 held-out points (%), model bench on 4cf19d8 | 3 or less | extracted core | 0.824 | 2.280 | 1.755 | met |
| Model's fine gain from -0.125 to +0.125 V against the transistors', codes 0, 10, 22 and 31 (%), model bench on 4cf19d8 | 10 or less (own row) | extracted core | 0.491 | 3.916 | 6.728 | met |
| Planted circuit fault: the DAC's 16-unit source drawn as a copy of the 8-unit one, faults run on 4cf19d8 | caught | | caught by the model row, 4.34 to 5.22 % at the three corners | | | met |
| Planted circuit fault: the DAC's fixed-part switch gated by en instead of enb | caught | | caught by the replica_drop row, down to 189.20 mV (ss_cold), 12 of 96 printed points outside | | | met |

Figures in parentheses are printed at corners that the row does not judge. The fine gain is the
incremental gain of every step of the trim bench's staircase. Its least figure is 88.13 MHz/V over the
last 25 mV of the ss_cold span at code 20, and its largest 163.49 MHz/V over the last 25 mV of the
ff_hot span at code 0. At ff_hot the trim bench's two half staircases read zero control 0.25 MHz apart,
which is about 5 MHz/V on the 50 mV steps beside zero, and at tt and ss_cold 0.04 and 0.03 MHz apart.
ff_hot trims at code 0, where 433 MHz lies under the zero-control frequency (452.98 MHz), with 20.55 %
of the span spare. The least code step is 0.34 MHz, at ff_hot and -0.25 V from code 5 to 6, where the
swing grows with the current. The least rise beyond the fine span is 0.33 MHz, at ss_cold code 31 from
+0.5 to +0.7 V, on the ring's ceiling.

signoff/pending also holds items that no CI row judges. Two rules of the sizing report miss with the
coded load: the diode's share of I_C at 450 mV at ff_hot reaches 0.500 at code 28 against 0.45, and the
b2 finger switch's on resistance is 4.1 % of its finger's 1/gm at ff_hot against 3 %. The switching and
overrange benches still show full swing at those codes. The incremental fine gain misses at two of the
crossings, which run outside CI. Supply pushing, a stretch row, is missed because the ring tails'
current follows the tail node with vdd. The phase-noise figure is an estimate from .noise at the
balanced operating point with an impulse sensitivity function, since ngspice has no periodic noise
analysis, and it leaves out the noise of the shared bias lines vbn, vbf and vbp. A review probe outside
the benches, on an earlier design at code 13, put that term alone at -75.7 to -76.6 dBc/Hz, over the
stretch limit, so the printed estimate is optimistic. The model holds its frequency against the supply
and holds the control at the fitted span, while the transistors push and keep rising beyond it.

The supply current by block at tt, code 10 and zero control (one run of `make currents` on commit
57a265c, 432.32 MHz) is 426.36 uA: 339.33 uA in the core (ring, replica and OTA), 23.93 uA in the DAC,
35.76 uA in the fine block and 27.35 uA in the output buffer.

The drawn core (signoff/vco_core.toml in the same run):

| Row | Limit | Result | Status |
|---|---|---|---|
| KLayout DRC (kit deck and maximal deck), Magic extraction, netgen LVS | clean, match | 103 devices and 14 ports match | met |
| Replica drop of the core alone, lowest and highest tail current, three corners (mV) | 410 to 490 | 447.55 to 453.30 | met |
| Largest distance from N+ outside a well to a substrate tie, own script (um) | 20 or less | 8.1 | met |
| Wide-metal spacing errors, own script | 0 | 0 | met |
| Bounding box (um2) | stretch, printed | 3054.2 | |
| Planted layout fault (ring stages without substrate ties) | caught | caught by the latch-up row at 37.06 um | met |

The core is laid out as one stage cell placed four times around the ring centre, with the replica beside
the ring on the same rows, the OTA mirrored below it and the 1.35 pF MIM apart. Each stage's loads
interleave the two sides' diode and biased fingers on a common centroid with end dummies, and the pair
is interdigitated as a a b b b b a a with 2 um fingers and dummies. The coded diode fingers and their switches form a row
above each stage's loads, the outn legs on the left half mirrored by the outp legs on the right about
the stage's centre, with a dummy at each end and the three cut lines on metal2 over the row. The
replica's quarter-scale legs sit in the same row above its load. The ring nodes carry no MIM. The
picture below was drawn from the layout of commit ea2914d by `make layout-picture`.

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
| currents | 1 | 140 ns transient at code 10 with a supply meter on each block, on a copy of vco that make writes |
| mismatch | 32 a sample, 16 samples at tt | operating point at each code |
| model | 11 | operating points of the DAC (32 codes) and the fine block (35 points, codes 0, 1, 2, 4, 8, 16 and 31), DC sweeps of the replica's diode half at codes 0, 4, 8 and 16 and the replica drop at three codes in three runs, seven control staircases (codes 0, 2, 10, 16, 22, 29, 31), and one run of the Verilog-A model at the 20 compared points |
| core (vco_core) | 2 | operating points at the lowest and highest tail current |
| rules (vco_core) | 0 | LU.b and wide-metal spacing measured on the GDS, port labels against the extracted netlist |

The crossings (ss at 85 C, ff at -40 C, ff at 85 C and 1.08 V, ss with bcs and ff with wcs passives)
are run once outside CI by `make crossings`, with the osc, replica, loop, trim and core benches, and
recorded in doc/crossings.rst. They were rerun on the cells of commit ea2914d. Every block works at
each of them, and the incremental fine gain misses at two: at ss, 85 C and 1.08 V over the last 25 mV of
the span (75.33 MHz/V) and at ss with bcs passives over the first 25 mV (78.43 MHz/V), both listed in
signoff/pending.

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
    make currents        # the supply current of each block at tt and code 10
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
Applied Sciences), section "Methodology of VCO optimization". Its calibration constants, the pair width
and the degeneration come from transistor runs of this ring and are named in the sizing report.
