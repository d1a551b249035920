Crossings
=========

The four corners of the check pair slow transistors with cold or hot and the low supply,
and fast transistors with hot and the high supply. The crossings below are the other
combinations that the specification's ranges allow. They run outside CI with
``make crossings``, which runs each block's shortest bench through
``signoff sim crossings/crossings.toml BENCH --corner C`` and collects the rows in
``build/crossings/summary.txt``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - VDD, VDDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold_high
     - ss
     - 3.6 V, 1.32 V
     - -40 C
     - wcs
   * - fast_hot_low
     - ff
     - 3.0 V, 1.08 V
     - 85 C
     - bcs
   * - slow_fast_passives
     - ss
     - 3.0 V, 1.08 V
     - -40 C
     - bcs
   * - fast_slow_passives
     - ff
     - 3.6 V, 1.32 V
     - 85 C
     - wcs

Results on the schematic core
-----------------------------

This run was made before the core was drawn, on the xschem leaves with their estimated wire
loads. Every row that these benches feed is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - gain (gain_error), worst of x1 and x4
     - +0.004%
     - -0.183%
     - +0.006%
     - -0.143%
   * - step (step)
     - 192.6 ns
     - 198.6 ns
     - 159.8 ns
     - 240.8 ns
   * - loop (phase_margin), worst
     - 76.0 deg
     - 75.4 deg
     - 73.7 deg
     - 77.5 deg
   * - loop_reset (stability_reset)
     - 66.2 deg
     - 64.3 deg
     - 62.2 deg
     - 67.2 deg
   * - capnet_block, reset switch Ron
     - 1205 Ohm
     - 1913 Ohm
     - 1769 Ohm
     - 1427 Ohm
   * - capnet_block, injection at OUT
     - -0.14 mV
     - +0.02 mV
     - -0.01 mV
     - -0.06 mV
   * - ls_block, delay rise and fall
     - 1.14, 3.42 ns
     - 1.26, 5.01 ns
     - 1.55, 4.47 ns
     - 0.98, 4.08 ns
   * - ls_block, static current
     - 0.08 nA
     - 0.79 nA
     - 0.08 nA
     - 0.94 nA

The level shifter held its forced pattern at every crossing. The worst gain error sits at
fast_hot_low, where the fast devices at 85 C have the least loop gain and the low supply
the least headroom, and it is still under half the 0.5% limit.
