Design review
=============

The plan's review, made before any circuit work from the requirements and the plan alone, found the
cases below, each shown with a worked example. A second review of the plan added case S1. The last
column names the bench that covers the case. Figures in the table come from single-bench runs
(``signoff sim signoff/vco.toml BENCH --corner CORNER``) on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - The replica cannot hold 450 mV at both ends of the DAC. At ff_hot the diode half alone carries more
       than I_C at low codes, and at ss_cold code 31 the biased half needs vbp below the OTA's output floor.
     - Serious
     - DAC narrowed to I_u (32 + code). Biased half 1.5 times the diode half (W/L 30 against 20, L 0.4 um).
     - replica bench at all 32 codes and every corner, sizing tests at both bound points
   * - R2
     - The fine gain spreads beyond 80 to 200 MHz/V over corners, because the diode half's own current at
       450 mV changes about sixteen times.
     - Serious
     - Fine quiescent current raised to 35 uA per stage (60 uA/V of control), so it dominates the diode
       current. Not fully fixed, see below.
     - trim bench, gain segments at every corner
   * - R3
     - A swing law of the form V_0 (I / I_C)^beta cannot reach 3 % over codes.
     - Serious
     - The model solves I_d(V_sw) = I_D0 + I_t with the diode half's own law and fits only C_eff, holding
       out codes 0 and 31. As built, C_eff is four fitted weights, because one constant missed by 6 to
       15 % (section "Review of the model's capacitance law").
     - model bench
   * - R4
     - Holding a ring node at vss across a diode load draws about 1 mA while disabled.
     - Serious
     - A 5 uA hold device fed from the reference pulls one ring node toward the swing's low level.
     - startup bench, idle_ua
   * - R5
     - Start-up can begin from the balanced point, where the stage gain is below what four stages need.
     - Serious
     - vbp is preset to the reference diode level while disabled, the DAC sources are cut at their drains,
       and the hold device leaves one stage unbalanced.
     - startup bench at codes 0 and 31
   * - R6
     - The replica loop gain varies over 100 times across codes and corners, and a code with no unity
       crossing would print the previous code's margin.
     - Serious
     - Compensation of 1.35 pF (kit MIM) sized at ss_cold code 31. The loop bench prints the DC loop gain,
       the unity frequency and vbp beside each margin, and exits with an error where a code has no crossing.
     - loop bench at all 32 codes and every corner
   * - R7
     - CI would take 35 to 45 minutes.
     - Serious
     - One staircase transient gives the gain segments and the power, the code search is seeded and
       bounded at six runs, and transients start from a settled ring.
     - CI wall time and each bench's count of simulations, recorded in the README
   * - R8
     - -88 dBc/Hz at 500 kHz needs more ring power than the budget leaves.
     - Serious
     - The row stays a stretch row, printed as an estimate.
     - pnoise bench
   * - m1
     - The ring swings 0.5 to 0.65 V, not 450 mV.
     - Minor
     - The pair, tails and buffer are sized for the largest swing (up to 0.63 V at ss_cold with +0.25 V of control, in a scratch sweep with the benches' drive).
     - osc and trim benches
   * - m2
     - The stage gain is lowest where the ring balances near vdd.
     - Minor
     - The sizing code computes the stage gain over corners, codes and control. The worst point found in
       transistors is ff_hot at low codes, not ss_cold code 31.
     - sizing report, trim bench at ff_hot
   * - m3
     - The coarse range was overstated, since the fine current does not scale with the code.
     - Minor
     - The DAC range is set from each corner's current for 433 MHz.
     - trim bench, code search
   * - m4
     - The node capacitance budget is met only near minimum length.
     - Minor
     - Loads at L 0.4 um and the pair at L 0.5 um, which trades node capacitance (35.5 fF at tt from the pnoise
       bench's I_stage / (2 N f V_swing), against a 28 to 33 fF budget) for matching.
     - duty and pnoise benches
   * - S1
     - Rows that the specification binds on the extracted core (trim spare, fine gain, power, duty) run in
       the schematic configuration, so a layout that adds node capacitance can pass them on the schematic
       and miss 433 MHz when drawn.
     - Serious
     - Fixed with the drawn core. The sign-off extracts vco_core from its layout in every run, and every
       whole-VCO bench simulates that netlist beside the other blocks' schematics. The README names the
       netlist of each figure.
     - every whole-VCO bench

First transistor runs
---------------------

The figures below come from ``signoff run signoff/vco.toml`` on the schematic, the run in ``.ci/run`` that
the README's table quotes.

R1 is confirmed fixed. The replica bench holds 444.5 to 452.8 mV at all 32 codes at every corner, and the
loop bench reads vbp from 0.45 V (ss_cold, code 31) to 0.96 V (ff_hot, code 0), inside the OTA's output
range.

R2 is confirmed only in part. At tt and ss_cold the trim bench finds 433 MHz inside the fine span with
49.2 % and 45.5 % spare, and every gain segment lies between 81.5 and 119.8 MHz/V, so ss_cold sits just
above the 80 MHz/V limit and below the plan's 95 MHz/V budget. At ff_hot the diode half carries about
88 % of I_C at code 0, so the ring stops at code 0 and runs in a small-swing mode at low codes, where the
frequency is no longer monotonic in code. At code 13, nearest 433 MHz at zero control, the ring loses its
steady oscillation at +0.25 V of control. At code 14 the span runs from 415 to 672 MHz with 6.9 % spare,
and its top segment reaches 1243 MHz/V where the ring drops into the small-swing mode (``signoff sim
signoff/vco.toml trim --corner ff_hot``). Scratch sweeps with the benches'
harness showed that a narrower diode half (W/L 14) keeps ff_hot running at zero control but lowers the
ss_cold gain to 67 MHz/V. The case stays open in the pending list.

m2 is confirmed in a different place. The lowest stage gain is at ff_hot, low codes and positive control,
where the load is nearly a pure diode, not at ss_cold code 31.

Findings on the plan
--------------------

The first runs contradict three statements of the plan, which is kept outside this project.

- An sg13_lv NMOS of W/L 20 at ff_hot leaks about 6 to 7 nA at VGS = 0 in the kit models, not over
  100 nA. The long switches are kept, since they cost little.
- The hand models behind the fix of R2 were optimistic. The transistor ring's df/dI_t is about
  2 MHz/uA at tt, against 3.8 to 4.4 MHz/uA from f = I / (2 N C V_sw), because the ring does not reach
  its full low level within half a period. The sizing code carries this as a named derating.
- The lowest stage gain is at ff_hot, low codes and positive control (m2 above).

Review of the first circuit
---------------------------

The first circuit was read and rerun, and its cases are kept here beside the plan's. The covering runs are
``signoff run signoff/vco.toml`` and ``signoff run signoff/vco_core.toml`` in ``.ci/run``, whose figures
the README's table quotes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - V1
     - At ff_hot the ring does not run at low codes. Probe transients from a kicked ring gave no
       oscillation at code 0 at any control, code 8 only at -0.25 V, and a 348 mV small-swing mode at
       579 MHz at code 14 and +0.25 V. The diode half carried about 88 % of I_C at 450 mV, and the fine
       current, about as large as I_C, flowed into it.
     - Serious
     - Reviewed change of the stage (below): diode half W/L 10 beside a biased half of W/L 30, pair
       4 um by 0.15 um, a 7.6 fF MIM on every ring node (2.2 um, set on the extracted core), fine tails
       at half the coded diode current, and a zero in the replica loop (case C5).
     - switching bench (switch_swing, switch_step) at every corner, trim, startup
   * - V2
     - The loop bench retyped the core's topology with the loop opened at vbp and without the wire loads,
       so a change to the core could diverge from it.
     - Serious
     - The bench now builds the opened loop from the core's own subcircuit text, renaming only the OTA
       output at its one instance, and a test checks that every instance of the core is in it.
     - loop bench, its pytest case
   * - V3
     - The phase-noise bench read the stage current through a schematic device path that the extracted
       netlist does not have.
     - Serious once drawn
     - The stage current comes from quantities that survive extraction (see the bench).
     - pnoise bench on the extracted core
   * - V4
     - Supply pushing is 14.7 MHz per 100 mV at tt and 19.3 at ss_cold, against a stretch limit of 3.
     - Minor (stretch)
     - Not fixed. An operating-point sensitivity run at tt, code 8, vdd 1.15 and 1.25 V (schematic) found
       the dominant term in the ring tails: the tail node follows vdd (0.254 to 0.337 V), and the coarse
       and fine tail currents rise 5.5 and 5.0 % per 100 mV while the DAC's tail bias moves under
       0.1 %. Tails at L 2 um in the same run rose 4.7 %, so a longer tail buys little, and a cascode
       has no headroom at ss_cold. The row stays printed, unmet.
     - pushing bench
   * - V5
     - The pending list named a logic fault, but the VCO has no logic.
     - Minor
     - Removed. The code is on pins and the enable gating is part of the DAC's and buffer's circuits, so
       there is no logic bench, reset test, logic flow or logic fault.
     - README
   * - V6
     - The buffer drew 26.5 uA at tt against its 25 uA budget, and the node capacitance was about 36 fF
       against 28 to 33 fF.
     - Minor
     - The node capacitance was rechecked in the pnoise bench (c_node_ff in the README). The MIM now sets
       it on purpose, so the plan's node budget no longer applies as written. The buffer is unchanged and
       its current was not measured again in this step.
     - pnoise bench (c_node_ff), trim bench (power)

Review of the ring change
-------------------------

Before the change of V1 was built, it went to a reviewer who had no part in it, with the specification,
the plan, the first cut's sizing report and the probe transients of the candidates, and nothing else. The
reviewer worked by reading and hand calculation and ran no simulator. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The fine gain is outside 80 to 200 MHz/V at ff_hot (325 and 459 MHz/V over the two halves of the
       span at code 0) and at ss_cold (the -0.25 to 0 V half at 9 to 71 MHz/V, falling with the code).
       At ss_cold the upper half was 2.7 to 4.5 times the lower from code 16 up, more than the 2.5 that
       the window allows, so no scaling of the slope could pass it. A MIM scales frequency and gain alike.
     - Serious
     - ss_cold: the coded part of the fine tails was raised from 0.3 to half the coded diode current and
       the fixed part cut to 1.5 uA, which removed the flat lower half (see the design failures).
       ff_hot: no fix found. Three recorded attempts are in the design failures, and the row stays
       pending with its best figure.
     - trim bench at ss_cold and ff_hot
   * - C2
     - The coarse range does not cover the corner spread at zero control. ff_hot code 0 runs above
       ss_cold code 31, so ff_hot trims only because its fine span is wide, and a fix of C1 would close
       the trim window.
     - Serious
     - Not fixed in the coarse range. The MIM was retuned on the extracted core, and the trim bench there
       trims to codes 14, 26 and 5 at tt, ss_cold and ff_hot with 46.6, 44.0 and 43.4 % spare, so every
       corner keeps five codes or more at each end.
     - trim bench at ff_hot and ss_cold
   * - C3
     - The low end of the proposed 10 to 13 fF range leaves no spare code at ff_hot, and an ideal probe
       capacitor hides the MIM's own corner spread.
     - Minor
     - The kit's cap_cmim is in the cells and the trim bench runs with its wcs and bcs corners.
     - trim bench
   * - C4
     - The stage carries about 75 uA at the tt trim point against the plan's 60 to 70 uA, and the fine
       current about 37 uA against 20 to 30 uA.
     - Minor
     - Kept. Power stays under its limit at tt (trim bench), and the fine current is what keeps the stage
       gain up at ss_cold high codes.
     - trim bench, power
   * - C5
     - Not shown by hand: the replica loop's phase margin may fall at ss_cold code 31, because the
       replica diode is weaker.
     - Serious once run
     - Confirmed by the loop bench (29.7 deg). A kit rppd of about 3.7 kOhm in series with the
       compensation MIM adds a zero near 32 MHz.
     - loop bench at every corner

Review of the model's capacitance law
-------------------------------------

The plan's model fits one C_eff, which missed the transistors by 6 to 15 % (design failures, section
"Model"). Before the law with fitted weights was adopted, it went to a reviewer who had no part in it,
with the specification, the plan and the measured case (block fits and control staircases at every
fourth code and code 31 at each corner, and the errors of the single C_eff and of the five-weight law),
and nothing else. The reviewer worked by reading and hand calculation and ran no simulator. It did not
have the fine block's law, so its figures that depend on I_t are its own estimates. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - M1
     - The c_e term is negative at every corner and grows as 1 / I_D^2, so C_eff passes through zero
       where the diode half's current falls to 4 to 6 uA, which a control beyond the fitted span can
       reach. The frequency then runs to infinity and turns negative.
     - Blocker
     - The model holds v_d to the fitted span of -0.25 to 0.25 V (parameters v_d_low and v_d_high), and
       the bench fails where C_eff is not positive at any code over the span. It prints the range.
     - model bench, C_eff range
   * - M2
     - The law can only interpolate in v_d, and its gain may change sign just outside the span.
     - Must fix
     - Covered by the hold of M1. Beyond the span the model's frequency stays at the edge, which the
       datasheet states. Points beyond 0.25 V were not added.
     - datasheet, section "Behavioural model"
   * - M3
     - With en low the currents gated by en are zero, so c_c I / I_C is 0 / 0, and I_C - I_D0 passes
       through zero while the bias ramps.
     - Must fix
     - Not a case in the model as built. I_C comes from the code pins alone and en only multiplies the
       frequency and the output, so no term divides by a gated current. The enable settling is not
       modelled, which the datasheet states.
     - model source
   * - M4
     - The weights are ill-conditioned and cancel. The c_b and c_c columns differ only by I_C / I_B,
       which spreads 1.2 % over the fitted codes at ss_cold, and c_0 reaches 54 fF at ff_hot.
     - Must fix
     - c_c was dropped. Four weights are left (c_0, c_b, c_d and c_e). The condition number of the
       column-normalised fit matrix fell from 273, 991 and 192 to 174, 151 and 157 at tt, ss_cold and
       ff_hot, and the errors read offline on the measured case stayed at 0.7 to 2.0 %. c_0 stays near 57 fF at ff_hot, where
       the negative terms take back half of it.
     - model bench
   * - M5
     - A slip can be absorbed by the weights. The DAC's MSB drawn as 8 units misses a fitted line by
       up to 3.8 units, but codes 0, 22 and 31 lie on the same side of the step as the fitted codes, so
       the 21 compared points may miss it. A slip in the ring's own fine tail is outside the fine
       block's DC run.
     - Must fix
     - Code 10, between the fitted codes 4 and 16 and below the MSB step, joins the compared codes, so
       26 points were compared. Since the fit moved to codes 2, 16 and 29 with the switched fine law,
       codes 0, 10, 22 and 31 give 20 compared points, and the planted MSB slip is still caught
       (6.133 to 6.491 %, clean-clone CI run of d87ddd4). The planted MSB slip is a fault of the sign-off. A slip in the ring's
       fine tail changes every staircase, and the fitted weights can follow part of it, so the model
       bench is not its check. The trim and switching benches see it.
     - model bench, planted fault
   * - M6
     - A 3 % frequency error allows a large error in the tuning gain that a PLL designer reads.
     - Must fix
     - The bench prints the segment gains of the model and the transistors at every held-out code. The
       gain is not a row of its own and is not fitted.
     - model bench printout
   * - M7
     - The quoted errors were a Python evaluation, not the compiled model on the bench's points.
     - Note
     - The bench runs the compiled model in ngspice. Its figures are in the README.
     - model bench
   * - M8
     - The weights hold only at the corner where they were fitted.
     - Note
     - Stated in the datasheet. The crossings are not fitted.
     - datasheet
   * - M9
     - Six staircases of 285 ns a corner exceed the plan's simulation budget.
     - Note
     - Kept, now seven. The bench runs them two at a time, one thread each.
     - CI wall time in the README
   * - M10
     - Names invite mistakes. I_r equals the reference current, and I_D differs from the plan's I_d(V)
       only by case.
     - Note
     - The normalising current is named I_n (parameter i_n). The datasheet writes the diode half's
       current as I_D0 + I_t.
     - model source, datasheet
   * - M11
     - The transistor staircases already miss the fine-gain window at the codes that hold 433 MHz at
       ss_cold and ff_hot, and ss_cold code 0 has a negative segment.
     - Note
     - Known and pending (case C1). The datasheet gives the model's and the transistors' gains.
     - trim bench, datasheet

Review of the corners and the drawn core
----------------------------------------

The landed design with the drawn core (clean-clone CI green in 1920 s on 8 cores, signoff/vco.toml
SIGNOFF OPEN with only kvco open, signoff/vco_core.toml SIGNOFF PASS) was rerun and read, with probe
staircases on the extracted core that changed only the fine block. Its cases:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - W1
     - The fine gain misses at ss_cold (49.1 to 86.8 MHz/V, code 26) and ff_hot (182.1 to 275.0 MHz/V,
       code 5). ff_hot needs about 0.7 of the slope at its low trimmed code, ss_cold about 1.6 times it
       at its high code, and ss_cold's frequency follows an S-shaped curve of the fine current with a
       ceiling that the ring's headroom at 1.08 V sets.
     - Serious
     - The degeneration is switched by the code pins (conductance g_0 + g_u code), with a floor of fine
       current under each load and the quiescent fine current kept near I_C (review of the fine-slope
       change, below). tt and ff_hot are met. A sensitivity run found the load to set the ss_cold
       ceiling, and three recorded attempts on the load met ss_cold but moved ff_hot out of its band
       (design failures, "The fine gain at ss_cold stays below 80 MHz/V at the ends of the span"). The
       row stays pending at ss_cold with its best figure.
     - trim bench at every corner and at the crossings, switching bench
   * - W2
     - Beyond the fine span the ss_cold curve folds back and the ring stopped at -0.7 V (code 26,
       review transients).
     - Serious
     - The floor legs keep the ring running at every control. The overrange bench steps the control
       over -0.7 to +0.7 V at codes 0 and 31 at every corner, and its two rows judge the least swing and
       the least rise. At ss_cold code 31 the curve still folds where the fine current falls under
       about 0.5 I_C, which only the load attempts removed, so that row stays pending at ss_cold.
     - overrange bench (overrange_swing, overrange_rise)
   * - W3
     - ``make typical``, the README's first command, failed on a clean clone, because it built neither
       the core's GDS nor the compiled model.
     - Serious for a new user
     - The target depends on both, and .ci/run runs it first from an empty build folder.
     - .ci/run
   * - W4
     - The model's fine gain was printed but not judged, and differed from the transistors' by up to
       26 % (ff_hot code 31, lowest segment).
     - Serious for the PLL team
     - The model carries the switched fine law, and a row of the project's own holds its gain between
       -0.125 and +0.125 V within 10 % of the transistors' at every compared code.
     - model bench (model_gain)
   * - W5
     - The trim, switching and startup benches were not run at the crossings.
     - Minor
     - ``make crossings`` runs the trim bench too, and doc/crossings.rst records its figures.
     - make crossings
   * - W6
     - CI took 1865 to 1920 s on 8 cores, with the ff_hot switching transient alone about 20 minutes.
     - Minor
     - The switching bench runs as four transients side by side (each control, codes 0 to 15 and 15 to
       31), set by its rows' conditions.
     - CI wall time in the README
   * - W7
     - The buffer's current had not been measured again, and the datasheet gave no breakdown of the
       supply current.
     - Minor
     - The currents bench meters each block's supply at tt at one code, on a copy of the vco subcircuit
       that make writes from cells/vco.spice.
     - currents bench, datasheet

Review of the fine-slope change
-------------------------------

Before the switched degeneration was built, it went to a reviewer who had no part in it, with the
specification, the plan, the sizing report, the probe table of W1 and the proposed change (a fixed
rppd of 410 kOhm beside binary branches of 1.86 MOhm / 2^k, pair tails kept at 1/8 of I_C a side and a
floor of 1/16 of I_C under each load, with the 7/4 mirror), and nothing else. The reviewer worked by
reading and hand calculation and ran no simulator. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - F1
     - The floor, added on top of the quiescent fine current (0.875 to 1.31 I_C), pushes the ff_hot trim
       to code 0 or below, so 433 MHz falls out of the span.
     - Serious
     - Confirmed by a trim run of a first cut with 1.33 I_C (ff_hot at code 0, 500 MHz at zero
       control). The floor is taken out of the quiescent current: tails of 3/16 and floor legs of 3/32
       of I_C with a mirror of 3.5 per stage give 0.98 I_C, and ff_hot trims at code 2.
     - trim bench at ff_hot and at the ff crossings
   * - F2
     - At ss_cold code 26 the proposed currents repeat the 10/4 mirror probe, whose upper segments ran
       into the ceiling, and the floor adds to the headroom problem.
     - Serious
     - Confirmed. The ceiling is the ring's, and the floor's size is a trade between the fold at low
       fine current and the ceiling. ss_cold stays pending after the recorded attempts.
     - trim bench at ss_cold, overrange bench
   * - F3
     - The fine current's share at ff_hot rises to 1.48 I_C at code 0 and +0.25 V and 1.85 I_C at code
       31 and +0.25 V, beyond the 1.39 I_C where the switching row had its least margin.
     - Serious
     - The smaller tails of F1 limit the largest fine current to 1.64 I_C with the pair fully steered.
       The switching bench must show it.
     - switching bench at ff_hot, overrange bench at code 31
   * - F4
     - The model's linear fine law has no floor and no clipping, so it would give a negative fine
       current beyond the span.
     - Minor
     - The model holds the control to its fitted span, as before, so the law is never read beyond it.
       The datasheet states that the model is flat outside the span.
     - model bench, datasheet

Review of the creep pair
------------------------

The creep pair was added after the overrange bench showed the tt curve flat beyond the main pair's
steering point. It went to a reviewer who had no part in it, with the specification, the plan, the
overrange figures and trim figures of the block before and after it, and the proposed cell, and nothing
else, after the probe runs that chose it and before the sign-off run. The reviewer worked by reading and
hand calculation and ran no simulator. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - At ss_cold code 31 the frequency falls from -0.7 to -0.25 V, because the ring's own df/dI is
       negative there. Added current cannot restore the sign.
     - Serious
     - Agreed. It is the ss_cold fold of W2, pending with its attempts.
     - overrange bench at ss_cold
   * - G2
     - At ss_cold code 31 the rise from +0.5 to +0.7 V is about 0.05 MHz, because the ring sits on its
       ceiling (about 0.11 MHz/uA) and the creep pair's input device is near triode with dp at about
       0.48 V.
     - Serious
     - Agreed, measured 0.06 MHz. Same cause as G1, pending.
     - overrange bench at ss_cold
   * - G3
     - The overrange bench runs codes 0 and 31 only, not the trimmed codes, where at ss_cold the fine
       current at -0.7 V (about 0.36 I_C) is also under the fold.
     - Serious
     - Not added in this step. The row already fails at ss_cold, and every trimmed code lies between the
       two ends of the slope law. The ss_cold case stays pending.
     - overrange bench
   * - G4
     - The smaller main tails cost about 3 % of the lowest ss_cold segment.
     - Minor
     - Accepted. The trim bench gives 62.4 MHz/V against 62.7 before the change at ss_cold code 25,
       about half the loss that the hand calculation gives.
     - trim bench at ss_cold
   * - G5
     - The rhigh was read as 1440 squares and 1.96 MOhm, and the model's law does not hold the creep
       slope beyond the main pair's steering point.
     - Minor
     - The kit's rhigh takes 0.04 um off the width, so the 36 legs are 1617 squares and 2.2 MOhm, which
       the sizing code computes. The model holds the control to its fitted span of -0.25 to 0.25 V, so
       it is never read beyond the steering point (case F4).
     - sizing check, model bench

Review of the switched fine block and the slow-corner plan
----------------------------------------------------------

The design with the switched degeneration (clean-clone CI green in 1556 s on 8 cores, signoff/vco.toml
SIGNOFF OPEN with kvco and overrange_rise open at ss_cold, signoff/vco_core.toml SIGNOFF PASS) was rerun
and read. Its cases H1 and H4 are kept here; H2 and H3, the phase-noise estimate and the model beyond
the span, are a later step. The plan for H1 then went to a reviewer who had no part in it, with the
specification, the plan, the landed cells, the design failures and the probe, and found P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - H1
     - The fine gain at ss_cold is 62.4 to 110.6 MHz/V at code 25, and at code 31 the frequency falls
       from -0.7 to -0.25 V (-13.6 MHz). At ss_cold the diode half is weakest at the 450 mV drop, so the
       unseen fine current widens the swing until the ring's low level reaches the pair and the tails.
       A diode of W/L 15 met ss_cold but put ff_hot above its band.
     - Serious
     - The load follows the code, as the degeneration does: diode fingers switched by b2 to b4 with
       twins in the replica, and floor legs coded on the same bits (design failures, "A load that
       follows the code, against a stronger load everywhere", and "The coded load on the extracted
       core"). A stronger load everywhere was probed beside it and failed on power and on the ss_cold
       gain.
     - trim, overrange, switching, replica, loop and startup benches at every corner, make crossings
   * - H4
     - The trim search seeded from one line and stopped at its bound of six runs at ff_hot code 2,
       without running codes 1 and 0.
     - Minor
     - The search takes each next code from the line through its two runs nearest 433 MHz. On the
       switched-degeneration design it reached ff_hot code 1 in four runs (433.92 MHz, ``signoff sim
       signoff/vco.toml trim --corner ff_hot``, commit e22df6b).
     - trim bench at every corner, test_trim.py
   * - P1
     - A diode widening carried by two bits makes the coarse curve fall at ss_cold at -0.25 V, because
       one bit of two carries about -8 MHz against a code step of 5 to 7 MHz.
     - Serious
     - Binary weights on b2 to b4, so that a carry nets one unit, and the coded floor on the same bits
       offsets the wider diode. The sizing report checks one unit's weight against one code step.
     - switching bench at every corner, sizing report
   * - P2
     - The stronger diode alone leaves the fold at ss_cold code 31.
     - Serious
     - The floor legs follow the same bits, to 5.1/32 of I_C from code 28.
     - overrange bench at codes 0 and 31
   * - P3
     - A replica that sees the floor moves the turn-over of the ss_cold curve inside the span, and the
       floor is part of the fine block's output.
     - Serious
     - That candidate was dropped.
     - (none needed)
   * - P4
     - CI already took 1513 to 1556 s against a 25-minute aim.
     - Serious
     - The startup bench runs 450 ns instead of 1.3 us. At tt the last 20 periods of the short run
       read the final period of the long one to within 1e-6 at codes 0 and 31, and the settling times
       were the same (76.7 and 48.8 ns, ``signoff sim signoff/vco.toml startup --corner tt`` on 599db44
       and e22df6b).
     - startup bench, CI wall time in the README
   * - P5
     - Model rows judged at the codes and supply points they were fitted from cannot fail.
     - Serious
     - Taken into the later model step. The model's present rows compare only held-out codes.
     - model bench

Review of the coded load
------------------------

Before the coded load was built, the picked candidate went to two reviewers in turn, neither of whom had
a part in it, with the specification, the plan, the sizing report, the probe table of both candidates
and the cell change, and nothing else. Each worked by reading and hand calculation and ran no
simulator. The first reviewer's report ended after its first two findings, and the rest of it was not
received, so a second reviewer was asked for other faults. Their findings:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - K1
     - The model takes one diode law a corner, while the diode's W/L now follows the code. At ss_cold
       code 31 the unchanged law reads the swing about 7.6 % high, so the model misses the 3 % row at
       the held-out codes.
     - Serious
     - The model bench sweeps the replica's diode at codes 0, 4, 8 and 16 and fits a width weight for
       each coded bit, and the fine law carries a floor weight for each. The first CI run still missed
       at ff_hot code 0 (3.58 %), so the capacitance law gained a weight on the conducting fingers
       (design failures, "The model missed ff_hot code 0 after the coded load").
     - model bench (model_error, model_gain)
   * - K2
     - The probe's own ring-node wiring capacitors were inside the reviewed change, so LVS of the drawn
       core would fail.
     - Serious
     - They were never part of the cells. The cells carry no wiring on the ring nodes, which the
       extracted core provides.
     - core sign-off (LVS)
   * - K3
     - The probe setup ran slower than the extracted core, so the extracted core trims ss_cold three or
       more codes lower, where a 0.3 um unit gives a weaker diode than the probe's.
     - Serious
     - Confirmed on the extracted core: ss_cold trimmed at code 23 with 63.1 MHz/V in the top segment.
       The unit went to 0.4 um, and then to l=0.2u, which meets the row at code 22 (design failures,
       "The coded load on the extracted core").
     - trim bench at ss_cold
   * - K4
     - vco_core gains three ports and 54 devices, and nothing that instantiates or draws it was
       updated.
     - Serious
     - The layout draws the fingers, switches, twins and cut lines with both outputs' legs mirrored
       about the stage centre, and the core, model, mismatch, loop and pnoise benches wire the cut
       lines.
     - core sign-off, every bench
   * - K5
     - The sizing code and the model kept a floor that does not follow the code, and the sizing code a
       2.2 um MIM.
     - Serious
     - Both carry the coded floor. The sizing code carries the coded diode, its twins and switches, and
       the MIM of the cells.
     - sizing check, model bench
   * - K6
     - The new cut lines between the DAC and the core had no estimated wire load.
     - Minor
     - 8 fF each, as vbn.
     - every bench on the whole VCO

Review of the incremental fine gain
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 32 20

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - G1
     - 125 mV chords hid 65.25 MHz/V over the top 25 mV at ss_cold code 22.
     - Serious
     - 50 mV steps, 25 mV ends. Pair 8 um, no ring-node MIM, floor 4/32 of I_C.
     - trim bench (kvco)
