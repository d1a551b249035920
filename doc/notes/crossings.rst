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

Results on the drawn core
-------------------------

``signoff sim crossings/crossings.toml gain step loop loop_reset capnet_block --corner
slow_cold_high,fast_hot_low,slow_fast_passives,fast_slow_passives`` ran these on the core
extracted from its layout, with the input pair's bulk on its tail and the units' couplings
to FG matched (sd_core layout notes). gain ran its 30 mismatch samples at each crossing.
Every row they feed is met at every crossing. capnet_block still holds the sd_capnet leaf,
so its figures are those of the schematic and were not run again.

.. list-table::
   :header-rows: 1

   * - Bench (row)
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - gain (gain_error), worst of 30 samples at x1 and x4
     - -0.148%
     - -0.320%
     - -0.155%
     - -0.273%
   * - step (step)
     - 146.9 ns
     - 170.0 ns
     - 137.4 ns
     - 189.1 ns
   * - loop (phase_margin), worst
     - 67.9 deg
     - 66.5 deg
     - 64.2 deg
     - 69.9 deg
   * - loop_reset (stability_reset)
     - 59.4 deg
     - 57.1 deg
     - 54.4 deg
     - 61.1 deg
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

Before the couplings were matched, the nominal extracted core read -0.440% at fast_hot_low
against -0.183% on the schematic. The worst sample now reads -0.320% there, the tightest
figure of the crossings, at 64% of the 0.5% limit.

Supply detector, sequencer and whole circuit
--------------------------------------------

por_block ran with the bandgap detector, after its mirror was enlarged and its taps moved
for the mismatch row detector_at_minimum (``signoff sim crossings/crossings.toml por_block
--corner C``). Every threshold stays within the aims of the four corners of the check, except
the hysteresis at slow_fast_passives, 0.226 V against 0.25 V, as with the detector before
(2.663 less 2.437 V). The idle current is read from 23.5 to 24 ms. At slow_cold_high the
bench's early window, 0.5 to 0.7 ms after the start-up ramp, reads 46.0 nA while above_f
still crosses the latch's threshold (sd_por notes).

.. list-table::
   :header-rows: 1

   * - por_block
     - slow_cold_high
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
   * - VDD_OK falls, slow ramp
     - 2.379 V
     - 2.469 V
     - 2.410 V
     - 2.438 V
   * - VDD_OK rises, slow ramp
     - 2.629 V
     - 2.778 V
     - 2.636 V
     - 2.771 V
   * - LOST rises, VDDD on a 1 ms ramp
     - 0.909 V
     - 0.836 V
     - 0.942 V
     - 0.812 V
   * - LOST falls, VDDD on a 1 ms ramp
     - 0.998 V
     - 0.901 V
     - 1.002 V
     - 0.896 V
   * - LOST delay, 100 ns and 1 us drops
     - 42, 297 ns
     - 46, 312 ns
     - 70, 572 ns
     - 23, 87 ns
   * - Idle current
     - 18.6 nA
     - 46.2 nA
     - 24.8 nA
     - 31.7 nA

seq_block (wake time and leakage of sd_seq on a fixed rail) read READY 1.625 us after EN at
every crossing. The run at slow_cold_high stopped with 'timestep too small' on CLK at 1.55 us
while the block bench still had trtol = 1; with the whole circuit's settings it finishes
(leakage 2.6 nA). The other three ran with trtol = 1: 387 nA of leakage at fast_hot_low,
478 nA at fast_slow_passives and 1.2 nA at slow_fast_passives, which is why the rail is
switched off in power-down.

sd_pwr has no block bench, so the whole circuit stands for it: wake at x1
(``signoff sim crossings/crossings.toml wake --corner C --at x4=0``). These runs had sd_seq
as kit cells, before wake ran it event-driven.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Wake to 0.1%
     - READY after EN
   * - fast_hot_low
     - 1.181 us
     - 1.626 us
   * - slow_fast_passives
     - 1.203 us
     - 1.677 us
   * - fast_slow_passives
     - 1.206 us
     - 1.626 us
   * - slow_cold_high
     - stopped
     - stopped

Two faults came out of these runs:

- With the first fast LOST path (a PMOS coupled to VDDD and restored by a chain of four
  PMOS), the whole circuit never woke at fast_hot_low: LOST rose within 200 ns of the start
  with VDDD at 1.08 V. The same deck with the earlier sd_por woke. The bandgap detector
  replaced that design, and the fast_hot_low figure above is from it.
- wake at slow_cold_high stops with 'timestep too small' on vcm, at 426 ns with the first
  fast LOST path and at 576 ns with the earlier sd_por, both at chgtol = 1e-16. With the
  bandgap detector and the LOST clamps of sd_pwr it stops at 575.7 ns, 0.7 ns into a rising
  CLK edge (``signoff sim crossings/crossings.toml wake --corner slow_cold_high --at x4=0``).
  It is the solver fault of the bench notes at a corner outside the check, and stays listed.

The floor settings that the design review found for the floating gate's hold did not carry
this wake through. We ran the deck that ``signoff sim crossings/crossings.toml wake --corner
slow_cold_high --at x4=0`` wrote, on the extracted core, in ngspice with the run's start-up
and one more ``.option`` line. The CPU time is user and system time of ngspice, and the
repeat with the bench's own settings was not timed.

.. list-table::
   :header-rows: 1

   * - Setting
     - Result
     - CPU
   * - the bench's own (repeat, signoff sim)
     - stop at 575.72 ns on vcm
     - ``-``
   * - gmin = 1e-15
     - stop at 625.72 ns on sd_por's Q1
     - 154 s
   * - abstol = 1e-16, vntol = 1e-9
     - stop at 475.72 ns on sd_por's Q1
     - 108 s

Every stop falls 0.72 ns into a rising CLK edge (the edges start at 225 ns, 50 ns apart),
and the settings move it only by whole cycles. It has the signature of the flops' failed
Newton solve at a CLK edge (bench notes), which neither setting reaches, so the bench keeps
its settings and the crossing stays open.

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
