Sequencer through OpenROAD (seq_flow)
=====================================

Design
------

The sequencer goes from ``rtl/sd_seq.sv`` to GDS through the stock OpenROAD-flow-scripts
flow for ihp-sg13g2 with sg13g2_stdcell. ``flow/seq_flow.py`` runs the flow's ``finish``
target on ``flow/config.mk`` with one thread, runs the KLayout deck of the platform twice on
the final GDS (with and without its density rules), times the routed block once at the slow
corner with maximum RC and once at the fast corner with minimum RC, and runs the
sequencer's reset test on the routed netlist. ``make flow`` runs the same script, and
``make flow-png`` draws ``doc/sd_seq_routed.png`` from the final GDS.

The command bench seq_flow prints these figures:

.. list-table:: Figures of seq_flow
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - violations
     - detailed router's violations plus the KLayout markers of every rule except density
     - flow_violations
   * - density_markers
     - KLayout markers of the density rules, which the chip's fill meets
     - none
   * - setup_slack_ns
     - worst setup, recovery and bound slack over both corners
     - flow_setup_slack
   * - setup_slack_clocked_ns
     - worst slack of the paths launched and captured by CLK (setup, recovery, outputs)
     - none
   * - setup_slack_bound_ns
     - worst slack of the 10 ns bound from EN, VDD_OK and RANGE
     - none
   * - hold_slack_ns
     - worst hold and removal slack over both corners
     - flow_hold_slack
   * - reset_unknown_outputs
     - unknown outputs after reset in ``benches/seq/seq_reset.sh`` on ``6_final.v``
     - sequencer_reset_routed

Everything the flow writes stays under ``build/flow``. The script sets ``WORK_HOME``
there and runs make from that folder with ``--file``, so that nothing lands in the flow's
own folder, where the final report's extraction would otherwise leave its scratch file.
HOME and XDG_RUNTIME_DIR also point below ``build/flow``, since KLayout and the flow's
image step write into them, so the script runs with an empty or missing HOME. The whole
folder is removed before each run.

The flow synthesises the RTL itself, with its slang front end and the typical Liberty.
This gives 53 cells (17 flops) where ``tools/synth_seq.ys`` gives 52, with a slightly
different choice of gates. The routed netlist is therefore not the netlist that the
transistor-level benches simulate, and it never could be, because placement adds port
buffers, the clock tree and hold cells.

.. list-table:: Flow settings
   :header-rows: 1

   * - Variable
     - Value
     - Reason
   * - CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES
     - slow, fast: the kit's ``slow_1p08V_125C`` and ``fast_1p32V_m40C``
     - repair sees both ends of the VDDD range (1.08 to 1.32 V) and not one corner only
   * - LIB_FILES
     - the kit's ``typ_1p20V_25C``
     - synthesis uses the same view as ``tools/synth_seq.ys``
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - hold is repaired with some margin over the 0.05 ns hold uncertainty
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30 %, 0.6
     - a core wide enough for the power grid's TopMetal2 straps (see Traps), which routes
       without congestion
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 holds on the clock tree too
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, ``flow/post_cts.tcl``
     - timing is repaired once the tree is built, with the SDC read again
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``
     - tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - a layer adjustment of 0.3 on Metal2 to Metal5
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - no decap cells (see Traps)
   * - NUM_CORES
     - 1
     - the flow runs in CI beside the ngspice benches

The core margin of 17.5 um is the platform's own, and it holds the TopMetal1 and TopMetal2
ring of its power grid. The die comes out at 97.56 x 97.56 um.

Constraints
-----------

``flow/sd_seq.sdc`` is read by the flow and, unchanged, by the timing script.

.. list-table:: Constraints
   :header-rows: 1

   * - Item
     - Value
   * - CLK
     - 50 ns (20 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold, propagated once
       the tree is built
   * - Derate
     - 0.95 early and 1.05 late, on cells and nets, data and clock
   * - Input drive
     - sg13g2_buf_4 on every input
   * - EN, VDD_OK, RANGE
     - input delay 0, at most 10 ns to any register pin with the clock latency ignored,
       no hold check
   * - Outputs
     - output delay 10 ns (max) and 0 ns (min), load 20 fF

EN and VDD_OK are combined into the asynchronous clear of the reset and RANGE
synchronisers, and RANGE feeds the first stage of its own synchroniser. They change at
any time, so a setup, hold, recovery or removal check against CLK has no meaning there.
Each of these paths is bounded to 10 ns instead, which keeps the wires to the synchroniser
flops short, and its hold check is removed. This was chosen over a full false path because
a bound still catches a badly placed synchroniser. Recovery and removal of the release
that PU drives into every other flop are timed as ordinary checks, because PU is itself a
flop on CLK.

The nine outputs other than READY drive sd_ls level shifters. The shifter takes up to
5 ns at the worst crossing (crossings notes), so 10 ns of the cycle is kept for it and the
transmission gate behind it. READY gets the same budget. The 20 fF load is the one that
the block testbench puts on every output. The combinational path from RANGE to READY is
timed as a path from an input at delay 0 to that output.

Parasitics
----------

The flow's final report extracts ``6_final.spef`` with OpenRCX and the platform's rules
(``IHP_rcx_patterns.rules``), which are nominal only. The kit also ships OpenRCX rule sets
for the minimum, nominal and maximum corners (``ihp-sg13g2.{min,nom,max}.magic.rules`` in
``libs.tech/librelane/openrcx``). The script reads the ratio of each corner's set to the
nominal one, entry by entry, and takes the median separately for capacitance (coupling and
ground pooled) and for resistance. It then writes one SPEF for each corner, the flow's
SPEF with its ``*C_UNIT`` and ``*R_UNIT`` lines scaled, so that every value is scaled.

.. list-table:: What each timing run reads
   :header-rows: 1

   * - Corner
     - Liberty
     - SPEF
     - Capacitance
     - Resistance
   * - slow
     - ``slow_1p08V_125C``
     - ``build/flow/6_final_max.spef``
     - x 1.1193
     - x 1.1705
   * - fast
     - ``fast_1p32V_m40C``
     - ``build/flow/6_final_min.spef``
     - x 0.8679
     - x 0.8295

We scale the flow's nominal extraction rather than extract with the kit's magic sets,
because those sets differ from the platform's rules at the nominal corner too, and the
flow repairs timing against the platform's. The resistance spread is applied as well, so
the corners are maximum and minimum RC, not capacitance alone.

Every driver with a net must be annotated. ``report_parasitic_annotation
-report_unannotated`` lists the unannotated and the partly annotated drivers, and the
timing script lists every output pin that has no net at all. A listed driver that is not
such an unconnected output fails the run, as does a report that cannot be parsed. Today
only the outputs of the three dummy clock loads (clkload0 to clkload2) are unannotated,
and they have no net.

Results
-------

``signoff sim signoff/segue.toml seq_flow --corner tt -j 1`` ran the script on 2026-12-25,
on the RTL with READY from a flop and the core at 30% utilisation (the tt corner is only the
row's label, the script times its two corners itself). The figures below are from that run.

.. list-table:: seq_flow
   :header-rows: 1

   * - Figure
     - Slow (1.08 V, 125 C, max RC)
     - Fast (1.32 V, -40 C, min RC)
     - Printed
   * - Setup slack, clocked paths
     - 38.395 ns
     - 39.233 ns
     - setup_slack_clocked_ns = 38.3951
   * - Setup slack, bound on EN, VDD_OK and RANGE
     - 9.399 ns
     - 9.753 ns
     - setup_slack_bound_ns = 9.3987
   * - Worst setup slack
     - 9.399 ns
     - 9.753 ns
     - setup_slack_ns = 9.3987
   * - Worst hold slack
     - 0.313 ns
     - 0.101 ns
     - hold_slack_ns = 0.1010
   * - Unknown outputs after reset, routed netlist
     -
     -
     - reset_unknown_outputs = 0

The worst setup slack at both corners is on the 10 ns bound from VDD_OK to the clear of
PU. The worst clocked path is range_q to READY at the slow corner. The worst hold slack
is range_sync to range_q at the fast corner, a shift path with no logic, which the flow
padded to its 0.1 ns margin with nominal parasitics. With minimum RC it keeps 0.1010 ns, so
it sits on the repair margin and not below it. Removal of the PU release has 0.194 ns at
the fast corner. check_setup is clean at both corners.

In an earlier run on the former RTL (READY from a gate, 35% utilisation), nominal
parasitics at both corners read 9.4037 ns on the bound and 38.2484 ns on the clocked paths
at the slow corner, and 0.1011 ns of hold at the fast corner. The RC corners took 3.5 ps,
19 ps and 1 ps off these.

The script printed ``violations = 0`` and ``density_markers = 15``. The detailed router
ended with 0 violations (16 after its first pass), and the platform's minimal KLayout deck
(``sg13g2_minimal.lydrc``) found 0 markers other than density on the final GDS.

Density is met by the chip's fill over the whole die, and a 98 um block cannot meet a
global density on its own, so violations leaves it out. The deck runs twice, with
``densityRules`` true and false. The density rules are the 16 rules that only the first
run names, and their markers are counted as density_markers. The other rules must report
the same markers in both runs, or the script fails. The 15 markers are all global or
windowed density rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to
M5Fil.h/k, TM1.c/d, TM2.c/d). With the flow's metal fill (USE_FILL = 1) 13 of them
remained, so the fill is not used.

The reset test (``benches/seq/seq_reset.sh``) runs on ``6_final.v`` unchanged. The flow
writes that netlist without its physical-only cells, so it holds no fill, tap, antenna or
decap cell, and nothing is stripped. The kit's Verilog models would accept the fill cells
anyway, since they have no ports.

The platform's maximal deck (``sg13g2_maximal.lydrc``), run by hand with ``klayout -zz``
on the same GDS with the density rules off, also found 0 markers. It took 34 to 47 s of
CPU against 2 s for the minimal one, so the script runs the minimal deck.

.. list-table:: Cells of the routed block
   :header-rows: 1

   * - Kind
     - Count
   * - Flops (sg13g2_dfrbpq_1)
     - 17
   * - Logic gates, inverters and the tie cell
     - 37
   * - Port buffers (3 inputs, 10 outputs)
     - 13
   * - Repair buffer on the PU net
     - 1
   * - Clock tree buffers (5) and dummy clock loads (3)
     - 8
   * - Hold cells (sg13g2_dlygate4sd3_1)
     - 2
   * - Total, with 536 fill cells besides
     - 78

The signoff run above took 69 s of wall time and 73 s of CPU (user and system, one
thread). The OpenROAD steps account for about 20 s of CPU, the detailed router 7 s of it,
each KLayout run 2 s, each timing run 0.2 s and the reset test 0.2 s. Most of the rest is
the start-up of the flow's many short processes.

Traps
-----

Met in this work:

- With READY from a flop the flow's synthesis gave 53 cells in place of 56, and at 35%
  utilisation the core came out 52.9 um wide. The power grid's two TopMetal2 straps of
  20 um at a 13.6 um offset need about 54 um, so the floorplan stopped with PDN-0185. The
  block is now placed at 30% utilisation.

- KLayout wrote ``.klayout`` and ``.local`` into HOME, and OpenROAD's image step of the
  final report made ``/tmp/runtime-root`` when XDG_RUNTIME_DIR was unset. The script now
  points both below ``build/flow``.
- The platform's KLayout deck reports the global density rules on the bare block (see
  Results). They are switched off with the deck's own ``densityRules`` variable.
- The flow unsets SDC_FILE before the clock tree step, so ``flow/post_cts.tcl`` reads the
  SDC from SEQ_SDC, a variable of our own. The SDC sets propagated clocks only when
  ``clock_tree_built`` is set, because a fresh ``create_clock`` makes the clock ideal again.
- OpenSTA's ``check_setup`` returns 1 when the constraints are clean and prints nothing,
  so the timing script prints that result, and the script refuses an incomplete SDC.
- The dummy clock loads' outputs have no net, and report_parasitic_annotation lists them
  as unannotated drivers. The timing script lists the outputs without a net, and only those
  are excused.
- In the timing script, ``get_nets -of_objects`` on an unconnected pin returns the string
  NULL, and ``get_ports -filter`` on direction crashed OpenROAD (signal 11), so the script
  tests pins only.

Known for ihp-sg13g2 and applied from the start, without a run of the stock settings to
compare:

- CTS_CLUSTER_SIZE of 8 and a CTS_BUF_DISTANCE, so that the clock tree keeps the Liberty
  fanout limit of 8. The tree has two levels and five buffers.
- Our own MAKE_TRACKS on the cells' grid and a layer adjustment of 0.3 in FASTROUTE_TCL,
  in place of the platform's files.
- Plain fill cells only, because decap cells inserted after routing can break M1.b.
- TMPDIR is ``/tmp`` for the flow, as the Makefile gives it to the project's own
  synthesis, because abc can hang with a long TMPDIR. Nothing of abc's stays there.
