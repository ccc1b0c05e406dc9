Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature
and passives that the specification's ranges allow. The whole-VCO benches (osc, replica, loop) run on
the vco_core netlist extracted from its layout, except the loop bench, which opens the replica loop in
the core's schematic as its row requires. The core bench runs on the extracted core. The run is
``make crossings``, which calls ``signoff sim crossings/vco.toml BENCH --corner CORNER`` and
``signoff sim crossings/vco_core.toml core --corner CORNER`` for each corner below. The figures are from
that run's commands on the present circuit (the load's diode fingers and the floor legs coded on b2 to
b4, ring-node MIM 1.6 um, the cells of commit 539c89b), run two at a time, and the trim bench's four at
a time beside other benches.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd (V)
     - Temperature (C)
     - Resistors, capacitors
   * - ss_hot
     - ss
     - 1.08
     - 85
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - -40
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 85
     - wcs

Results
-------

The osc bench runs at the nominal code 11 with zero fine control. The replica bench gives the drop at
all 32 codes, the loop bench the replica loop's phase margin at all 32 codes, and the core bench the
core's replica drop at the lowest and highest tail current.

.. list-table::
   :header-rows: 1

   * - Crossing
     - osc frequency (MHz)
     - osc swing (% of vdd)
     - Replica drop (mV)
     - vbp (V)
     - Loop phase margin (deg)
     - Core drop (mV)
   * - ss_hot
     - 375.15
     - 100
     - 449.65 to 453.58
     - 0.500 to 0.565
     - 89.93 to 97.63
     - 449.64 to 453.57
   * - ff_cold
     - 489.05
     - 100
     - 449.77 to 451.91
     - 0.803 to 0.851
     - 91.89 to 97.23
     - 449.77 to 451.88
   * - ff_hot_low
     - 495.58
     - 100
     - 447.41 to 449.75
     - 0.652 to 0.693
     - 92.97 to 95.01
     - 447.39 to 449.70
   * - ss_cold_bcs
     - 364.62
     - 100
     - 450.77 to 453.19
     - 0.460 to 0.514
     - 64.38 to 70.86
     - 450.76 to 453.18
   * - ff_hot_wcs
     - 515.91
     - 100
     - 447.46 to 449.95
     - 0.879 to 0.921
     - 97.43 to 98.14
     - 447.44 to 449.88

Every block worked at every crossing. The replica holds its drop inside 410 to 490 mV at every code,
the loop keeps at least 64 degrees (ss with bcs passives, where the MIM and the zero resistor are
smallest), and vbp stays inside the OTA's output range. The ring runs with full output swing at the
nominal code everywhere. Its free-running frequency at that code moves from 365 to 516 MHz, which the
coarse code trims as at the three sign-off corners.

The trim bench gives the code nearest 433 MHz at zero control, the frequency at v_d of -0.25, -0.125,
0, +0.125 and +0.25 V, the gain of the four 125 mV segments and the spare of 433 MHz in the span.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trimmed code
     - Frequency (MHz)
     - Gain segments (MHz/V)
     - Spare (%)
   * - ss_hot
     - 18
     - 405.30, 417.74, 430.10, 440.48, 448.02
     - 99.5, 98.9, 83.0, 60.3
     - 35.16
   * - ff_cold
     - 5
     - 401.93, 416.62, 432.09, 448.49, 465.92
     - 117.5, 123.8, 131.2, 139.4
     - 48.55
   * - ff_hot_low
     - 4
     - 400.61, 425.32, 451.86, 479.99, 507.55
     - 197.7, 212.3, 225.0, 220.5
     - 30.29
   * - ss_cold_bcs
     - 20
     - 401.99, 417.63, 435.95, 452.36, 463.08
     - 125.1, 146.6, 131.3, 85.8
     - 49.24
   * - ff_hot_wcs
     - 3
     - 390.32, 402.50, 415.23, 428.84, 443.41
     - 97.4, 101.8, 108.9, 116.6
     - 19.61

433 MHz lies inside the fine span with at least 19 % spare at every crossing. The fine gain is inside
80 to 200 MHz/V at ss with bcs passives and at the ff crossings at 1.32 V. Two crossings miss it. At ss,
85 C and 1.08 V the top segment falls to 60.3 MHz/V at code 18, where the diode fingers carry W/L 18 and
the ring's frequency flattens as the unseen fine current widens its swing, as at ss_cold before the
coded load (design failures, "The coded load on the extracted core"). At ff, 85 C and 1.08 V the trim
lands at code 4, just above the first coded step, where the slope of the degeneration and the first
diode finger and floor unit together give 197.7 to 225.0 MHz/V. Both are listed in signoff/pending.
The switching and startup benches were not run at the crossings, so the code steps and the enable
settling there are not shown.
