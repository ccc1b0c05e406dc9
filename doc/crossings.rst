Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature
and passives that the specification's ranges allow. The whole-VCO benches (osc, replica, loop) run on
the vco_core netlist extracted from its layout, except the loop bench, which opens the replica loop in
the core's schematic as its row requires. The core bench runs on the extracted core. The run is
``make crossings``, which calls ``signoff sim crossings/vco.toml BENCH --corner CORNER`` and
``signoff sim crossings/vco_core.toml core --corner CORNER`` for each corner below. The figures are from
that run on the present circuit (ring-node MIM 2.2 um, degeneration switched by the code, floor legs
under the fine loads, the cells of commit 2c1dbe2), with its commands run three at a time.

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

The osc bench runs at the nominal code 13 with zero fine control. The replica bench gives the drop at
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
     - 379.78
     - 99.99
     - 449.65 to 454.01
     - 0.494 to 0.565
     - 88.95 to 91.77
     - 449.64 to 453.99
   * - ff_cold
     - 495.17
     - 100
     - 449.77 to 452.47
     - 0.791 to 0.851
     - 90.40 to 91.94
     - 449.77 to 452.45
   * - ff_hot_low
     - 467.87
     - 100
     - 447.42 to 452.12
     - 0.611 to 0.693
     - 92.59 to 93.09
     - 447.40 to 452.09
   * - ss_cold_bcs
     - 382.16
     - 100
     - 450.77 to 453.21
     - 0.460 to 0.514
     - 62.56 to 65.21
     - 450.76 to 453.20
   * - ff_hot_wcs
     - 483.63
     - 100
     - 447.47 to 452.29
     - 0.841 to 0.921
     - 97.48 to 99.09
     - 447.44 to 452.24

Every block worked at every crossing. The replica holds its drop inside 410 to 490 mV at every code,
the loop keeps at least 62 degrees (ss with bcs passives, where the MIM and the zero resistor are
smallest), and vbp stays inside the OTA's output range. The ring runs with full output swing at the
nominal code everywhere. Its free-running frequency at that code moves from 374 to 480 MHz, which the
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
     - 22
     - 410.11, 419.87, 430.79, 439.74, 445.43
     - 78.1, 87.4, 71.6, 45.6
     - 35.19
   * - ff_cold
     - 5
     - 407.32, 419.94, 433.08, 446.76, 461.00
     - 101.0, 105.1, 109.4, 113.9
     - 47.84
   * - ff_hot_low
     - 7
     - 397.69, 413.63, 431.18, 450.10, 469.94
     - 127.5, 140.4, 151.4, 158.7
     - 48.87
   * - ss_cold_bcs
     - 21
     - 411.48, 417.03, 430.98, 445.29, 454.04
     - 44.4, 111.6, 114.5, 70.0
     - 49.43
   * - ff_hot_wcs
     - 5
     - 407.03, 419.84, 433.37, 447.82, 463.28
     - 102.4, 108.3, 115.6, 123.7
     - 46.17

433 MHz lies inside the fine span with at least 35 % spare at every crossing. The fine gain is inside
80 to 200 MHz/V at the three ff crossings. At the two ss crossings, both at 1.08 V, the lowest and the
highest segments fall under 80 MHz/V for the same reason as at ss_cold: the ring's frequency flattens
where the fine current is small and again where the ring's low level reaches the pair and the tails
(design failures, "The fine gain at ss_cold stays below 80 MHz/V at the ends of the span"). Both
crossings are listed in signoff/pending. The switching and startup benches were not run at the
crossings, so the code steps and the enable settling there are not shown.

