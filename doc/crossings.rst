Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature
and passives that the specification's ranges allow. The whole-VCO benches (osc, replica, loop) run on
the vco_core netlist extracted from its layout, except the loop bench, which opens the replica loop in
the core's schematic as its row requires. The core bench runs on the extracted core. The run is
``make crossings``, which calls ``signoff sim crossings/vco.toml BENCH --corner CORNER`` and
``signoff sim crossings/vco_core.toml core --corner CORNER`` for each corner below. The figures are from
that run's commands on the cells of commit ea2914d (8 um pair without ring-node MIMs, floor legs of 4/32 of
I_C), run as five chains side by side, one for each crossing, each running the trim, osc, replica and loop
benches and then the core bench.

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

The osc bench runs at the nominal code 10 with zero fine control. The replica bench gives the drop at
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
     - 383.61
     - 100
     - 449.79 to 453.77
     - 0.497 to 0.563
     - 91.49 to 97.10
     - 449.78 to 453.75
   * - ff_cold
     - 495.02
     - 100
     - 449.85 to 452.01
     - 0.801 to 0.849
     - 92.49 to 97.17
     - 449.84 to 451.98
   * - ff_hot_low
     - 536.41
     - 100
     - 447.53 to 449.92
     - 0.649 to 0.691
     - 92.90 to 95.19
     - 447.51 to 449.87
   * - ss_cold_bcs
     - 365.89
     - 100
     - 450.86 to 453.31
     - 0.458 to 0.512
     - 63.17 to 69.15
     - 450.85 to 453.30
   * - ff_hot_wcs
     - 562.78
     - 100
     - 447.57 to 450.11
     - 0.877 to 0.919
     - 97.38 to 98.09
     - 447.55 to 450.04

Every block worked at every crossing. The replica holds its drop inside 410 to 490 mV at every code,
the loop keeps at least 63 degrees (ss with bcs passives, where the compensation capacitor and the zero
resistor are smallest), and vbp stays inside the OTA's output range. The ring runs with full output swing
at the nominal code everywhere. Its free-running frequency at that code moves from 366 to 563 MHz, which
the coarse code trims as at the three sign-off corners.

The trim bench gives the code nearest 433 MHz at zero control, the frequency over the fine span in steps
of 50 mV (25 mV over the last 25 mV at each end), the incremental gain of every step and the spare of
433 MHz in the span.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Trimmed code
     - Frequency at v_d -0.25, 0 and +0.25 V (MHz)
     - Incremental gain (MHz/V)
     - Least gain at
     - Spare (%)
   * - ss_hot
     - 16
     - 409.99, 433.36, 455.86
     - 75.33 to 98.58
     - +0.225 to +0.25 V
     - 49.83
   * - ff_cold
     - 4
     - 406.43, 437.96, 476.32
     - 117.60 to 168.33
     - -0.25 to -0.225 V
     - 38.02
   * - ff_hot_low
     - 3
     - 388.68, 428.35, 475.13
     - 141.21 to 191.75
     - -0.25 to -0.225 V
     - 48.73
   * - ss_cold_bcs
     - 19
     - 405.64, 432.11, 460.18
     - 78.43 to 123.64
     - -0.25 to -0.225 V
     - 49.84
   * - ff_hot_wcs
     - 0
     - 412.46, 440.01, 471.00
     - 105.26 to 127.82
     - -0.225 to -0.2 V
     - 35.08

433 MHz lies inside the fine span with at least 35 % spare at every crossing. The incremental gain is
inside 80 to 200 MHz/V at ff at -40 C, ff at 85 C and 1.08 V, and ff with wcs passives. Two crossings miss
it. At ss, 85 C and 1.08 V it falls to 75.33 MHz/V over the last 25 mV of the span at code 16, where the
ring's low level reaches the headroom of the pair and the tails, as at ss_cold before the wider pair
(design failures, "The 125 mV segments hid a flat top at ss_cold"). At ss with bcs passives it falls to
78.43 MHz/V over the first 25 mV at code 19, where the fine current nears its floor and the swing falls
with it. Both are listed in signoff/pending. At ff, 85 C and 1.08 V the search ran codes 4 and 5 at
494.46 and 494.39 MHz, so the b0 step from code 4 to 5 falls by 0.07 MHz there at zero control. The switching and startup
benches were not run at the crossings, so the code steps over the whole fine span and the enable
settling there are not shown.
