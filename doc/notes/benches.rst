Bench notes
===========

Loop gain through the VCM pin
-----------------------------

The first loop bench placed the load on the AO side of the probe. At 1 kHz the load current
through the 10 Ohm VCM source moved VCM, and with it the amplifier's positive input, so a
second loop (AO, load, VCM, input) closed outside the break and the double injection read
a loop gain of -500. The load now sits on the FB side, so the break cuts both loops.

Port names that differ only in case
-----------------------------------

The core fixture first named its logic ports pu, rstn and so on. SPICE folds case, so pu
became the same net as the shifter output PU, and the 1.2 V source was tied to the 3.3 V
output. The logic ports now end in _l.

Timestep too small in the whole circuit
---------------------------------------

Whole-circuit transients stopped with 'timestep too small' about 1 ns into a rising CLK
edge, when CLK crosses mid-rail and the sequencer's flops switch. The step was cut by 8 after
each failed Newton solve down to 2.5e-22 s, so the iteration failed at any step size, and
the node named changed from run to run (clk, iref, vin, vcm). The first cut held the step to
0.2 ns, which let some runs finish and not others: wake at tt, x1 still stopped at 1.476 us.

We reduced it outside the benches to one sg13g2_dfrbpq_1 toggling through an inverter at ff,
85 C and 1.32 V (gear, reltol = 1e-4), which stops at 1.576 us. The flop's clock stage alone
runs clean. In copies of the kit's lv parameter file, turning off the NMOS gate-to-channel
tunnelling current (iginvlw = 0, or swigate = 0 on the NMOS) removes the stop, while the
same on the PMOS, or the overlap current alone, does not. At the stop, several fully-on NMOS
in each flop have Vds crossing zero. DC sweeps of one lv NMOS in 1 uV steps across Vds = 0
and across Vgs show that current smooth, with no jump or kink, and a larger itl4 gives the
identical stop. So the equations are continuous, and the fault is more likely an
inconsistency between the stamped current and its Jacobian in the compiled model, which we
could not confirm without an ngspice build that prints each Newton iteration.

The kit's models are used as they are. The first mend was ``chgtol = 1e-16`` in the whole-circuit
benches (``benches/lib/whole_solver.sp``). The default of 10 fC is above the gate charge of
a minimum device (about 1 fC), so the flops' charges escaped the step control, and the edge
was crossed in long steps. With the smaller value the edge is taken in short steps, and the
failing state is not reached. It is a cure of the path, not of the defect, so a new bench can
still meet it. The reduction decks show the difference:

.. list-table::
   :header-rows: 1

   * - Deck (ff, 85 C, 1.32 V)
     - Default options
     - chgtol = 1e-16
     - maxord = 1
   * - one flop, 10 us
     - stop at 1.576 us
     - finished, 48 s CPU
     - finished, 57 s CPU
   * - 17 flops in a ring, 10 us
     - stop at 576 ns
     - finished, 804 s CPU
     - finished, 963 s CPU

rshunt and cshunt only moved the stop. Backward Euler (maxord = 1) also cures it but costs
more. On the wake bench with the 0.2 ns step, ``signoff sim`` at tt gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Default options
     - chgtol = 1e-16
   * - tt, x1
     - stop at 1.476 us
     - 1.220 us (544 s wall time)
   * - tt, x4
     - 1.28064 us
     - 1.28064 us (615 s wall time)
   * - fast_hot, x1
     - stop at 650.976 ns
     - 1.218 us
   * - fast_hot, x4
     - stop
     - 1.277 us

The x4 run at tt reads the same figure to six digits, so the smaller chgtol costs no
accuracy. With the 0.2 ns clamp kept it cost about 70% more CPU (tt, x4: 615 s against
367 s), and func_long then passed the 30 minute run limit of the sign-off run. The clamp
was only there to dodge the stop, so the whole-circuit benches now run with a 10 ns maximum
step and the step control alone. Every run of wake, func, func_long, iq and ipd finished at
every corner that way (``signoff sim``, one bench at a time, ipd and iq alongside the CI
run), and the figures moved by under 1 ns or under 1%:

.. list-table::
   :header-rows: 1

   * - Run
     - 0.2 ns clamp
     - 10 ns maximum step
   * - wake, tt, x1
     - 1.22034 us
     - 1.21989 us
   * - wake, tt, x4
     - 1.28064 us
     - 1.28018 us
   * - func, fast_hot
     - 0.2604
     - 0.2607
   * - func, slow_hot
     - 0.1105
     - 0.1106

To bring CI closer to its 30 minutes we tried larger steps. We ran the deck that
``signoff sim`` wrote for wake at tt, x1 directly in ngspice, several at once on a loaded
machine, with other step settings:

.. list-table::
   :header-rows: 1

   * - Options (reltol = 1e-4, gear)
     - Timepoints
     - Wall time
     - Wake
   * - chgtol = 1e-16 (reference)
     - 24280
     - 722 s
     - 1.21989 us
   * - chgtol = 1e-16, vntol = 1e-5
     - 24263
     - 725 s
     - 1.21987 us
   * - chgtol = 1e-16, abstol = 1e-10
     - 23427
     - 684 s
     - 1.21945 us
   * - chgtol = 1e-15
     - 15278
     - 550 s
     - 1.21976 us
   * - chgtol = 1e-15, trtol = 15
     - 11839
     - 325 s (lighter load)
     - 1.21951 us
   * - chgtol = 1e-15, trtol = 30
     - 9257
     - 321 s (lighter load)
     - 1.21931 us

Each figure stays within 0.6 ns of the reference, but the larger steps bring the stop back.
With trtol = 30, wake at fast_hot, x4 stopped at 700.7 ns on vin, and func at fast_hot at
1.476 us on clk. With chgtol = 1e-15 alone those two finished (wake 1.2177 and 1.2761 us,
func 0.2605), but the shortened func_long stopped at tt at 1.8257 us on clk. The same
func_long deck finished at chgtol = 1e-16 (envelope 0.08557) and at 3e-16 (0.08559). So the
whole-circuit benches stay at chgtol = 1e-16 with the default trtol, and the cost of the
whole circuit, about 3 to 4 minutes of CPU a simulated microsecond, sets the CI time.

With the sequencer on its switched rail the stop came back at 1e-15: ipd at fast_hot
stopped at 275 ns (the second CLK edge) and wake at slow_cold, x4 at 650.9 ns. At 1e-16 both
decks ran past those points (to 450 ns and 1.2 us, direct ngspice runs of the decks that
``signoff sim`` wrote). Two other ideas did not hold up. Backward Euler (maxord = 1) stopped
the same ipd deck at 275 ns. A CLK made without breakpoints, a tanh of a sine with the same
edges, still stopped func_long at tt (895 ns) and wake at fast_hot with trtol = 30
(500.9 ns), so the source's corners are not the trigger. Trapezoidal integration at 1e-15
finished the ipd deck, but stopped func at fast_hot in the first cut.

Gain deck and the core benches' solver floor
--------------------------------------------

The gain row runs 240 times in a check (30 samples, four corners, two ranges), so its deck
was cut from 6 us at a 1 ns maximum step to 3 us with a maximum step of 20 ns. The PWL edges
of the controls and the input still force short steps where something moves. The second
input level now starts at 2 us, and the windows are 1.8 to 2.0 us and 2.8 to 3.0 us.

The earlier deck also gave every node 1e12 Ohm to ground (rshunt) for the operating point.
Like the default gmin, that conductance is as large as FG's own leakage (amplifier notes,
"Solver floor"), and OUT drifted by 66 uV/us at fast_hot in the gain deck. The core benches
(gain, core_gain, offset, swing, step and core_supply_block) now include
``benches/lib/core_solver.sp``, which sets rshunt to 1e14 Ohm and gmin to 1e-15 S. With
rshunt at 1e15 Ohm, 35 of the 240 gain runs and 9 of the 120 offset runs in the CI run of
f4426bb reached their operating point only by ngspice's transient fallback, which signoff
notes. At 1e14 Ohm each of those 44 decks converged by gmin stepping, and its figure moved by
at most 0.0007 % or 6 uV. The whole-circuit benches keep rshunt = 1e12 in
``whole_solver.sp``, because power-down leaves nodes that need it. Its drift is below their
resolution (a 4 mV envelope, a 0.1% band).

The gain decks also set reltol = 1e-5, because the Newton tolerance lets charge onto FG
through the switching edges. One fast_hot sample at x4, run by hand in ngspice (the 1e-15
floor is rshunt = 1e15 Ohm with gmin = 1e-15 S):

===============================================  ========  =======
Deck                                             err_pct   CPU
===============================================  ========  =======
6 us, 1 ns step, rshunt 1e12, reltol 1e-4        -0.4508   18.8 s
the same with a 20 ns step                       -0.4381   4.6 s
6 us, 20 ns step, rshunt 1e12, reltol 1e-5       -0.4347   7.2 s
6 us, 1 ns step, rshunt 1e12, reltol 1e-5        -0.4343   19.5 s
6 us, 20 ns step, 1e-15 floor, reltol 1e-5       -0.4189   7.9 s
3 us, 20 ns step, 1e-15 floor, reltol 1e-4       -0.4229   4.1 s
3 us, 20 ns step, 1e-15 floor, reltol 3e-5       -0.4204   5.2 s
3 us, 20 ns step, 1e-15 floor, reltol 1e-5       -0.4194   8.2 s
3 us, 20 ns step, 1e-15 floor, reltol 1e-6       -0.4184   11.1 s
===============================================  ========  =======

The last four rows are the deck now in use with the tolerance changed. Releasing the reset
at 0.3 us in place of 1 us read -0.388 %, because the bias has not settled by then, and at
0.5 us it saved no CPU. The 240 runs of the gain row took 34.7 min of CPU (8.7 s a run,
with signoff's model load) and 8.9 min on four cores (``signoff sim signoff/segue.toml
gain -j 4``), against about 22 s a run before.

CI time
-------

The check runs its benches in the order of the specification's rows, eight at a time. In
the CI run of ae488a5 the runs took 15870 s of CPU in all, which is 1984 s on eight cores at
best. The whole circuit took 87% of it: wake (8 runs of about 610 s), func (4 of about
1030 s), ipd (4 of about 560 s), iq (589 s) and func_long (1470 s). func_long belongs to the
second-to-last row, so it started only at 1467 s, and the run ended at 2937 s. A run costs
roughly in proportion to its timepoints. The sequencer's clock costs about 4400 timepoints a
microsecond in amplify, where nothing else moves, and the matrix load (the PSP devices)
takes about 80% of the time.

The decks then simulated more than their figures need. wake ran to 3.2 us for a final value
read from 2.7 to 3.2 us, while the latest READY comes 1.93 us after time zero. Reading that
final value from 2.0 to 2.3 us moved no wake figure of that CI run by more than 1.1 ns, and
iq read 147.71 uA from 2.0 to 2.3 us as from 2.5 to 3.0 us. So wake and iq now end at
2.3 us, ipd disables at 2.0 us in place of 2.5 us with its window kept 1.2 to 1.7 us after
the disable, func changes range at 2.1 us in place of 2.6 us and ends at 4.25 us, and
func_long ends at 7.55 us. By the timepoints of that run this removes about 11% of the CPU,
and a model of the eight-way queue with the measured run times gives about 2740 s for the
spec check in place of 2930 s.

Other settings were tried on decks that ``signoff sim`` wrote, one ngspice thread each:

.. list-table::
   :header-rows: 1

   * - Setting (with reltol = 1e-4, gear)
     - Deck
     - Result
   * - chgtol = 1e-16 (in use)
     - wake, tt, x1, to 0.8 us
     - 183 s CPU, 5073 accepted and 1902 rejected timepoints
   * - the same with KLU
     - wake, tt, x1, to 0.8 us
     - 174 s CPU, 5% less
   * - chgtol = 1e-15
     - wake, tt, x1, to 0.8 us
     - 128 s CPU, 31% less, 3134 accepted timepoints
   * - newtrunc, default chgtol
     - wake, tt, x1, to 0.8 us
     - reached 0.275 us in the time that 1e-15 reached 0.79 us, and was stopped
   * - chgtol = 1e-15
     - ipd, fast_hot, to 4.2 us
     - stopped at 975 ns
   * - chgtol = 1e-15, abstol = 1e-11 or 1e-10
     - ipd, fast_hot, to 1.3 us
     - stopped at 253 ns

A larger abstol was tried because a gate current whose derivative disagrees with its value
would fail Newton's current test at any step. The stop came earlier, so that is not the
mechanism. ngspice goes on with the control block after a stop, so a deck could rerun itself
at 1e-16 after a stop at 1e-15, but the check voids any run with an ngspice error. The whole
circuit therefore stays at chgtol = 1e-16, and the CI time stays above its 30 minute aim
until a run of the whole circuit costs about half as much.

The CI run of cd82f7a, with the shorter decks, the bandgap supply detector and the input
pair's bulk on its tail, took 3475 s. wake took 599 to 648 s a run for 2.3 us, as long as the
3.2 us runs before, with the same timepoints for the same stretch. The detector's pnp
devices, rhigh resistors and comparators cost time at every timepoint: the wake deck at tt
run to 0.5 us took 140 s with the new sd_por against 125 s with the earlier one, on the same
12100 iterations. func_long started 1605 s into the check and ended it.

Where the whole circuit's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We ran the wake deck of that CI run (tt, x1) to 0.6 us in ngspice with ``rusage all``. It
has 1162 PSP devices: 749 in sd_seq (17 flops of 32 transistors each make 544 of them), 154
in the eleven shifters, 82 in sd_por, 34 in sd_pwr and 143 in the drawn core. With their
internal nodes the matrix has 5681 equations. The run took 4945 timepoints, of which 1363
were rejected by the truncation error test, and 15144 Newton iterations, about three a
timepoint. Loading the devices took 73% of the 120 s and factoring 17%. No timepoint needed
more than five iterations: itl4 = 5 and 30 gave the same counts.

In the CI run's wake output at tt, x1 a clock cycle costs about 220 timepoints in amplify and
370 while the counter runs, and nearly all of them fall inside the 2 ns CLK edges. With the
edges at 1 ns or 0.5 ns (the benches' 2 ns edges are set by the architecture, so this was a
diagnostic only) the same deck stopped with 'timestep too small' exactly at a CLK edge, at
275 ns and 375 ns.

So the cost is set by the sequencer's transistors at each clock edge, and the fixed rule that
the whole-circuit rows run sd_seq as kit cells leaves no large saving in the circuit. Gating
the clock of the counter and output flops in amplify would remove their internal edges, but
amplify is only about an eighth of the simulated time of wake and func, and the device count,
which sets the cost of each timepoint, would not change.

Gain and offset decks
~~~~~~~~~~~~~~~~~~~~~

The gain and offset rows run 360 times in a check. The earlier estimate that loading the
kit's models took 12 s of an offset run's 17 s was wrong: in ngspice's own count the offset
transient took 12.4 s of the 13.1 s run, at a 1 ns maximum step over 3 us (3597
timepoints). In the gain deck the bias start from IREF took about 480 of its 1968
timepoints, and the release and the plate edges about 800.

- The offset deck now ends at 2 us with a 20 ns maximum step, and averages OUT - VCM from
  1.6 to 2.0 us in place of 2.5 to 3.0 us. The release is at 1 us as before, so the bias and
  the reset's charge injection are those of the former deck.
- The gain deck starts from an operating point with the bias on and every plate at VCM
  (``awake = 1`` of ctl_seq), releases at 0.3 us, and reads the same two windows 0.8 and
  1.8 us after the release, so it ends at 2.3 us. Its figure is a ratio of two DC levels,
  which the bias start does not touch. reltol stays at 1e-5.

One run of each deck, run alone in ngspice from the decks that ``signoff sim`` wrote (tt
sample 1 for offset, fast_hot, x1, sample 1 for gain):

.. list-table::
   :header-rows: 1

   * - Deck
     - Timepoints
     - CPU
   * - offset, 3 us at a 1 ns step (former)
     - 3597
     - 12.1 s
   * - offset, 2 us at a 20 ns step
     - 725
     - 5.1 s
   * - gain, bias from IREF, release at 1 us (former)
     - 1968
     - 8.7 s
   * - gain, bias on from the operating point, release at 0.3 us
     - 1342
     - 6.8 s

``signoff sim signoff/segue.toml offset --corner tt,slow_cold,slow_hot,fast_hot --samples 3``
with each deck gave the same 12 figures within 3.4 uV (worst 1.1099 against 1.1091 mV at
slow_cold, sample 1), and the same command for gain the same 24 figures within 0.0004 %
(tt, x4, sample 1: -0.1206 against -0.1202 %). A reltol of 3e-5 in the gain deck would have
cut another quarter of its timepoints, but moved the figure by up to 0.0016 %, so it was
not taken. Together the two decks save about 1300 s of CPU in a check (240 x 1.9 s and
120 x 7 s).

Event-driven sequencer
~~~~~~~~~~~~~~~~~~~~~~

wake and func now run sd_seq event-driven in Icarus, inside its shell of kit cells
(sequencer notes, "Event-driven form"). function_long, ipd and iq keep the kit cells. ngspice
lowers trtol from 7 to 1 in any deck with XSPICE devices, which would tighten the step
control of the analog part too, so the event-driven decks set ``xtrtol = 7`` and run under
the same solver settings as the kit-cell decks.

Each run below is ``signoff sim signoff/segue.toml BENCH --corner C [--at x4=N] -j 1`` under
``/usr/bin/time -v``, with four runs at once on the machine's eight cores, at commit ca00788
(the kit-cell rows on a copy of it whose wake and func decks instantiate segue_drive). The
CPU is the user time.

.. list-table::
   :header-rows: 1

   * - Run
     - Sequencer
     - Figures
     - CPU
   * - wake, tt, x1
     - kit cells
     - t_us 1.16024, t_ready_us 1.6263, final_envelope 0.0694
     - 488 s
   * - wake, tt, x1
     - event-driven
     - t_us 1.15956, t_ready_us 1.6263, final_envelope 0.0717
     - 127 s
   * - wake, tt, x4
     - event-driven
     - t_us 1.23519, t_ready_us 1.6763, final_envelope 0.0604
     - 131 s
   * - wake, slow_cold, x4
     - event-driven
     - t_us 1.2982, t_ready_us 1.7272, final_envelope 0.0492
     - 104 s
   * - func, tt
     - kit cells
     - envelope 0.11024
     - 964 s
   * - func, tt
     - event-driven
     - envelope 0.10957
     - 228 s
   * - func, fast_hot
     - event-driven
     - envelope 0.25519
     - 223 s
   * - wake_pair, tt, x1
     - both
     - settle_diff_ns 0.021, ready_diff_ns -0.044
     - 826 s
   * - wake_pair, tt, x4
     - both
     - settle_diff_ns -0.086, ready_diff_ns -0.030
     - 846 s

Every event-driven wake above read edge_error = 0. iq at tt, which keeps the kit cells, read
147.815 uA after sd_control lost its sequencer to the two top levels (469 s of CPU), as in
the CI run of 0a86f47 (147.8 uA). The CI run of 0a86f47 with kit cells read
a worst wake of 1.236 us at tt and 1.299 us at slow_cold, and a function envelope of 0.1102 at
tt and 0.2563 at fast_hot. A wake costs about a quarter and a func run a little under a
quarter of its kit-cell CPU. Scaled from the CI run of ae488a5 (wake 8 runs of about 610 s,
func 4 of about 1030 s, eight runs at once), the 12 runs drop from about 9000 s to about
2200 s, and the two wake_pair runs add about 2100 s (826 and 846 s here, where a kit-cell wake
took 488 s), so the check should need about 4700 s less CPU. This is an estimate, since no CI
run has been made with the change.

Inside wake_pair the two forms differ by under 0.1 ns. A separate run of each form differs
by 0.7 ns in settling (1.15956 against 1.16024 us at tt, x1), because the two decks take
different time steps. With 13 kit cells on VDDS in place of the sequencer's 53, the rail
reaches 90% of its level 0.8 ns sooner in the event-driven form at tt (rail_diff_ns in
wake_pair). The review's small deck with bare bridges read 1.8 ns at slow_cold (R41).

The CI run of ab7ceb1
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of ab7ceb1 (8 cores, empty HOME) took 2606 s and 205.6 min of
user CPU, with both configurations SIGNOFF PASS. The spec check of ``signoff/segue.toml``
took 2002 s and its five planted faults 519 s. The times below are each run's wall time in
that check, from its deck to its last output file, with eight runs at once on eight cores,
so they stand for its CPU. The earlier figures are those of the CI runs of ae488a5 and
cd82f7a given above, with the sequencer as kit cells in every whole-circuit run.

.. list-table::
   :header-rows: 1

   * - Runs
     - Sequencer
     - Before, a run
     - ab7ceb1, a run
     - ab7ceb1, all runs
   * - function_long (1)
     - kit cells
     - 1470 s
     - 1562 s
     - 1562 s
   * - ipd (4)
     - kit cells
     - about 560 s
     - 463 to 474 s
     - 1874 s
   * - iq (1)
     - kit cells
     - 589 s
     - 527 s
     - 527 s
   * - func (4)
     - event-driven
     - about 1030 s
     - 190 to 220 s
     - 820 s
   * - wake (8)
     - event-driven
     - 599 to 648 s
     - 106 to 123 s
     - 920 s
   * - wake_pair (2, new)
     - both
     -
     - 803 and 829 s
     - 1632 s
   * - gain (240)
     - none
     - 8.7 s
     - 8.8 s with signoff's own work
     - 2121 s
   * - offset (120)
     - none
     - 17 s
     - 6.7 s with signoff's own work
     - 800 s

The gain row shows no saving in this table. Its earlier 8.7 s a run was taken four runs at a
time, and runs are slower eight at a time beside the whole circuit. Run alone in ngspice, the
new gain deck takes 6.8 s against 8.7 s for the former one (above).

The runs of the spec check add up to 11580 s (193 min), against 16500 s in the CI run of
fbcfe66. The whole-circuit runs took 7340 s of it. function_long, the only run over 20
minutes, starts first and ends at 1562 s. The wake_pair rows are the project's own, and
signoff starts the rows of the locked limits first, so wake_pair started at 1144 s and ended
the spec check at 2000 s. The faults then took 519 s, most of it the model fault, whose four
model runs (158 to 281 s) ran two at a time.

So the check misses the aim of 180 CPU-minutes by about 26 min and the 30 minute aim on 8
cores by 13 min. On 2 cores it would take about 105 min of the 120 allowed, from its CPU.
function_long sets the length on 8 cores. It wakes three times, and each wake is to end
about 0.7 us earlier with a faster bias start, which should bring it under 20 minutes.

The supply detector at its minimums
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row detector_at_minimum adds 60 runs of sd_por alone (bench por_minimum), each 3.01 ms
long with a 1 us maximum step and about 5700 timepoints. Before it went in, one run took
8.7 s of CPU with signoff's own work (``signoff sim signoff/segue.toml por_minimum --corner
fast_hot --at temp=-40``), so the row was priced at about 9 min. A 5 us step saved 1.5 s a
run but stopped one sample with 'timestep too small' at 20 us (sd_por notes), so the deck
keeps 1 us. In the CI run of 013fab6 the 60 runs took 6.9 to 7.7 s each, 437 s in all.

The CI run of 013fab6
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of 013fab6 (8 cores, empty HOME) took 2145 s and 176.3 min of
user CPU, with both configurations SIGNOFF PASS. The spec check took 1607 s and its five
planted faults 449 s. The times below are taken as for the CI run of ab7ceb1 above. The
only design change in these runs is sd_por, which draws nA, yet every run took about a fifth
less time, so this machine was faster than the one of the earlier run.

.. list-table::
   :header-rows: 1

   * - Runs
     - ab7ceb1, a run
     - 013fab6, a run
     - 013fab6, all runs
   * - function_long (1)
     - 1562 s
     - 1226 s
     - 1226 s
   * - ipd (4)
     - 463 to 474 s
     - 363 to 378 s
     - 1495 s
   * - iq (1)
     - 527 s
     - 385 s
     - 385 s
   * - func (4)
     - 190 to 220 s
     - 171 to 183 s
     - 708 s
   * - wake (8)
     - 106 to 123 s
     - 91 to 98 s
     - 756 s
   * - wake_pair (2)
     - 803 and 829 s
     - 648 and 657 s
     - 1305 s
   * - gain (240)
     - 8.8 s
     - 6.3 to 9.6 s
     - 1729 s
   * - offset (120)
     - 6.7 s
     - 4.6 to 6.9 s
     - 651 s
   * - por_minimum (60, new)
     -
     - 6.9 to 7.7 s
     - 437 s

The runs of the spec check add up to 9849 s. Without por_minimum they come to 9412 s,
against 11580 s in the CI run of ab7ceb1, a ratio of 1.23. At the earlier run's speed the
whole check would therefore need about 215 CPU-minutes, 10 more than then, of which the new
row is about 9.

The CI run of 3df9787
~~~~~~~~~~~~~~~~~~~~~

``.ci/run`` on a clean clone of 3df9787 (8 cores, empty HOME) took 2309 s and 190.1 min of
user CPU, with both configurations SIGNOFF PASS. 3df9787 changes documents alone, so its
netlists and decks are those of 013fab6, and every row's worst figure is the same. The spec
check took 1751 s and its five planted faults 468 s. Times are taken as above.

.. list-table::
   :header-rows: 1

   * - Runs
     - 013fab6, all runs
     - 3df9787, a run
     - 3df9787, all runs
   * - function_long (1)
     - 1226 s
     - 1363 s
     - 1363 s
   * - ipd (4)
     - 1495 s
     - 431 to 442 s
     - 1749 s
   * - iq (1)
     - 385 s
     - 428 s
     - 428 s
   * - func (4)
     - 708 s
     - 201 to 233 s
     - 844 s
   * - wake (8)
     - 756 s
     - 94 to 104 s
     - 791 s
   * - wake_pair (2)
     - 1305 s
     - 688 and 699 s
     - 1387 s
   * - gain (240)
     - 1729 s
     - 6.3 to 10.5 s
     - 1831 s
   * - offset (120)
     - 651 s
     - 4.7 to 7.2 s
     - 666 s
   * - por_minimum (60)
     - 437 s
     - 6.8 to 8.4 s
     - 441 s

The runs of the spec check add up to 10582 s, 7% more than the 9849 s of the run of
013fab6 with the same netlists, so the machine or its load differed. Without por_minimum
they come to 10141 s, against 11580 s in the CI run of ab7ceb1, a ratio of 1.14, so at that
run's speed the check would need about 217 CPU-minutes.
