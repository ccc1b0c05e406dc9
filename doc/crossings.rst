Crossings
=========

Each block's shortest bench was run once, outside CI, at the crossings of process, supply, temperature
and passives that the specification's ranges allow. The whole-VCO benches (osc, replica, loop) run on
the vco_core netlist extracted from its layout, except the loop bench, which opens the replica loop in
the core's schematic as its row requires. The core bench runs on the extracted core. The run is
``make crossings``, which calls ``signoff sim crossings/vco.toml BENCH --corner CORNER`` and
``signoff sim crossings/vco_core.toml core --corner CORNER`` for each corner below. The figures are from
that run on the final circuit (ring-node MIM 2.2 um, fine tails at half the coded diode current,
degeneration 107 kOhm).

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
     - 374.27
     - 100
     - 449.65 to 454.01
     - 0.494 to 0.565
     - 87.97 to 91.43
     - 449.64 to 453.99
   * - ff_cold
     - 480.43
     - 100
     - 449.77 to 452.47
     - 0.791 to 0.851
     - 86.75 to 89.73
     - 449.77 to 452.45
   * - ff_hot_low
     - 453.15
     - 100
     - 447.42 to 452.12
     - 0.611 to 0.693
     - 92.17 to 92.86
     - 447.40 to 452.09
   * - ss_cold_bcs
     - 377.67
     - 100
     - 450.77 to 453.21
     - 0.460 to 0.514
     - 62.28 to 65.53
     - 450.76 to 453.20
   * - ff_hot_wcs
     - 466.25
     - 100
     - 447.47 to 452.29
     - 0.841 to 0.921
     - 97.13 to 98.25
     - 447.44 to 452.24

Every block worked at every crossing. The replica holds its drop inside 410 to 490 mV at every code,
the loop keeps at least 62 degrees (ss with bcs passives, where the MIM and the zero resistor are
smallest), and vbp stays inside the OTA's output range. The ring runs with full output swing at the
nominal code everywhere. Its free-running frequency at that code moves from 374 to 480 MHz, which the
coarse code trims as at the three sign-off corners. The trim, switching and startup benches were not
run at the crossings, so the fine gain, the trim spare and the enable settling there are not shown.
