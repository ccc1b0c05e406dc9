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

The figures come from `signoff run signoff/vco.toml` and `signoff run signoff/vco_core.toml` in
`.ci/run` on a clean clone of commit d87ddd4 (`HOME` empty, `CI=true`), which ended SIGNOFF OPEN and
SIGNOFF PASS. That `.ci/run` took 1513 s of wall time on 8 cores, 13 s over the 25-minute aim. The
whole-VCO spec check in it took 1149 s, its two planted circuit faults 282 s, and the core's run about
15 s, so the two sign-off runs took about 1450 s, and the rest built the tables, layout and model and ran
`make typical` and the tests. The spec check is bound by the machine's eight cores rather than by one
run, and the startup bench (1.3 us transients, about 12 minutes a corner) is its longest. The vco_core
netlist is the one extracted from its layout in the same run, and the DAC, fine block and buffer are
schematics. The loop bench opens the replica loop in the core's schematic, because its row is judged
on the schematic. The datasheet's plots were drawn from the same run's folders by `make datasheet-plots`
and `make tuning-curves` (doc/plots.txt, doc/tuning_curves.txt). A row marked open is listed in
signoff/pending with its reason.

| Row | Limit | Netlist | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Frequency, nominal code 13, zero control (MHz) | 411.35 to 454.65, tt | extracted core | 432.87 | | | met |
| Output swing (% of vdd) | 90 or more | extracted core | 100.0 | 100.0 | 100.0 | met |
| Trimmed code | | extracted core | 13 | 25 | 2 | |
| Spare of 433 MHz in the fine span (%) | 10 or more | extracted core | 47.88 | 49.68 | 36.46 | met |
| Fine gain segments (MHz/V) | 80 to 200 | extracted core | 90.9 to 104.3 | 62.4 to 110.6 | 124.6 to 149.7 | open at ss_cold |
| Replica drop over 32 codes (mV) | 410 to 490 | extracted core | 449.7 to 453.3 | 450.8 to 453.2 | 447.5 to 452.3 | met |
| Supply power at 433 MHz (uW) | 600 or less, tt | extracted core | 495.3 | (453.8) | (516.0) | met |
| Duty cycle, 16 mismatch samples (%) | 45 to 55 | extracted core | 47.98 to 50.75 | | | met |
| Replica loop phase margin over 32 codes (deg) | 55 or more | schematic core | 89.7 to 90.8 | 64.9 to 71.6 | 93.5 to 93.6 | met |
| Enable to 1 % settling, codes 0 and 31 (ns) | 1000 or less | extracted core | 76.7, 48.8 | 85.6, 51.2 | 65.3, 44.3 | met |
| Current with en = 0 (uA) | stated | extracted core | 21.8 | 21.4 | 24.6 | |
| Least ring swing over 32 stepped codes, v_d -0.25 and +0.25 V (mV) | 360 or more (own row) | extracted core | 548.7, 583.2 | 544.7, 617.2 | 458.3, 453.7 | met |
| Least frequency step between codes, v_d -0.25 and +0.25 V (MHz) | 0.1 or more (own row) | extracted core | 5.37, 6.09 | 5.11, 5.11 | 3.44, 6.12 | met |
| Least ring swing, v_d -0.7 to +0.7 V, codes 0 and 31 (mV) | 360 or more (own row) | extracted core | 499.8, 497.0 | 478.8, 430.9 | 443.5, 495.2 | met |
| Least frequency rise between those controls, codes 0 and 31 (MHz) | 0.1 or more (own row) | extracted core | 7.51, 0.40 | 0.90, -13.60 | 17.34, 1.45 | open at ss_cold code 31 |
| Replica drop at codes 0 and 31, 16 mismatch samples (mV) | 410 to 490 (own row) | extracted core | 445.20 to 458.94 | | | met |
| Least rise of a stage's tail current per code, 16 mismatch samples (uA) | 0.001 or more (own row) | extracted core | 1.11 to 1.43 | | | met |
| Phase noise at 500 kHz, estimate (dBc/Hz) | -88 or less, stretch | extracted core | -90.52 | -91.96 | -89.43 | met, estimate |
| Supply pushing (MHz per 100 mV) | 3 or less, stretch | extracted core | 16.64 | 17.77 | 14.54 | missed |
| Node capacitance, I_stage / (2 N f V_swing) (fF) | | extracted core | 32.3 | 33.5 | 33.4 | |
| Model against transistors, 20 held-out points (%) | 3 or less | extracted core | 1.510 | 1.968 | 1.885 | met |
| Model's fine gain from -0.125 to +0.125 V against the transistors', codes 0, 10, 22 and 31 (%) | 10 or less (own row) | extracted core | 1.538 | 2.762 | 5.811 | met |
| Planted circuit fault: the DAC's 16-unit source drawn as a copy of the 8-unit one | caught | | caught by the model row, 6.133 to 6.491 % at the three corners | | | met |
| Planted circuit fault: the DAC's fixed-part switch gated by en instead of enb | caught | | caught by the replica_drop row, down to 187.99 mV (ss_cold), 10 of 96 points outside | | | met |

Figures in parentheses are printed at corners that the row does not judge. The fine slope rises with
the code, so ff_hot, which trims at low codes, and tt are met. At ss_cold the frequency follows an
S-shaped curve of the fine current at 1.08 V, flat where the fine current is small and flat again where
the ring's low level reaches the pair and the tails, so the outer segments stay under 80 MHz/V and the
curve folds below -0.25 V at code 31. A stronger load half met both in three recorded attempts but put
ff_hot above its band (doc/failures.rst), so both stay open with their best figures. At ff_hot the trim
search reached its bound of six runs at code 2 (439.6 MHz at zero control) without running codes 1 and
0, so the row is judged at code 2, one code above the nearest. The phase-noise figure is an estimate
from .noise at the balanced operating point with an impulse sensitivity function, not a periodic noise
analysis, which ngspice does not have.

The supply current at tt, code 13 and zero control, from one run of `make currents` on commit d87ddd4
(432.88 MHz), is 412.82 uA: 328.61 uA in the core (ring, replica and OTA), 24.56 uA in the DAC,
32.32 uA in the fine block and 27.33 uA in the output buffer.

The drawn core:

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| KLayout DRC (kit deck and maximal deck), Magic extraction, netgen LVS | clean, match | 57 devices and 11 ports match | | | met |
| Replica drop of the core alone, lowest and highest tail current (mV) | 410 to 490 | 449.7, 453.2 | 450.8, 453.2 | 447.4, 452.2 | met |
| Largest distance from N+ outside a well to a substrate tie, own script (um) | 20 or less | 8.10 | | | met |
| Wide-metal spacing errors, own script | 0 | 0 | | | met |
| Bounding box (um2) | stretch, printed | 2647 (84.84 um by 31.2 um) | | | |
| Planted layout fault (ring stages without substrate ties) | caught | caught by the latch-up row | | | met |

The core is laid out as one stage cell placed four times around the ring centre, with the replica beside
the ring on the same rows, the OTA mirrored below it and the 1.35 pF MIM apart (doc/vco_core_layout.png).
Each stage's loads interleave the two sides' diode and biased fingers on a common centroid with end
dummies, the pair is interdigitated as a a b b b b a a with dummies, and every ring node carries 12.2 to
12.7 fF of extracted wiring.

![vco_core layout](doc/vco_core_layout.png)

Each bench prints its count of analyses at one corner:

| Bench | Analyses | What it runs |
|---|---|---|
| osc | 1 | 90 ns transient at the nominal code |
| replica | 32 | operating point at each code |
| loop | 96 | operating point and two AC runs (Tian's probe) at each code, on the core's own schematic opened at vbp |
| trim | 3 to 9 | up to six search transients and up to three control staircases, at the trimmed code, then the next code up and down |
| duty | 1 a sample, 16 samples at tt | 100 ns transient at the nominal code |
| startup | 2 | 450 ns transient at codes 0 and 31 |
| pushing | 2 | 90 ns transients at vdd - 50 mV and vdd + 50 mV |
| pnoise | 4 | operating point, two noise runs, 80 ns transient |
| switching | 1 a run, 4 runs side by side | 1.19 or 1.26 us transient stepping codes 0 to 15 or 15 to 31 on the pins after a settling slot, at v_d = -0.25 V or +0.25 V |
| overrange | 7 a run, codes 0 and 31 in two runs | 96 ns transient from its own operating point at each of v_d = -0.7, -0.5, -0.25, 0, +0.25, +0.5 and +0.7 V |
| currents | 1 | 140 ns transient at code 13 with a supply meter on each block, on a copy of vco that make writes |
| mismatch | 32 a sample, 16 samples at tt | operating point at each code |
| model | 11 | operating points of the DAC (32 codes) and the fine block (35 points, codes 0, 1, 2, 4, 8, 16 and 31), DC sweeps of the replica's diode half at codes 0, 4, 8 and 16 and the replica drop at three codes in three runs, seven control staircases (codes 0, 2, 10, 16, 22, 29, 31), and one run of the Verilog-A model at the 20 compared points |
| core (vco_core) | 2 | operating points at the lowest and highest tail current |
| rules (vco_core) | 0 | LU.b and wide-metal spacing measured on the GDS, port labels against the extracted netlist |

The crossings (ss at 85 C, ff at -40 C, ff at 85 C and 1.08 V, ss with bcs and ff with wcs passives)
are run once outside CI by `make crossings`, with the osc, replica, loop, trim and core benches, and
recorded in doc/crossings.rst.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 V | |
| en | input | CMOS | 1 runs the VCO. 0 stops the ring, holds one ring node low through a 5 uA hold device, presets vbp to the reference level and holds out low |
| iref | input | 10 uA drawn out of the pin | reference current into a PMOS diode to vdd |
| vsw | input | vdd - 0.45 V | swing reference, a gate input |
| b0 to b4 | input | CMOS, static | coarse code, b4 is the MSB, coarse current I_C = 0.833 uA (32 + code) per stage |
| vctrlp, vctrln | input | 0.7 V common mode | fine control, -0.25 to 0.25 V differential (gates), frequency rises with vctrlp - vctrln |
| out | output | CMOS | VCO clock into 10 fF |

## Use

The sign-off tool `signoff` must be installed, with the IHP SG13G2 PDK and its KLayout PCells under
`$PDK_ROOT`, ngspice, OpenVAF, KLayout, Magic, netgen, Python 3 with numpy, klayout and pytest, and
matplotlib for the plots. Only a run whose
last line is SIGNOFF PASS is signed off. signoff/vco_core.toml ends SIGNOFF PASS, and
signoff/vco.toml ends SIGNOFF OPEN with the open items in signoff/pending.

    make typical         # builds the core's GDS and the model, runs the VCO at tt and prints its frequency
    make layout          # draws the core into build/layout/vco_core.gds
    make check           # tables, sizing, layout, tests, sizing check and both sign-off runs
    make crossings       # the crossings, outside CI
    make currents        # the supply current of each block at tt and code 13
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
