Supply order
============

Bench
-----

The supply-order decks run the controls alone: sd_control (sd_por, sd_pwr and the eleven
shifters) with sd_seq beside it as kit transistors, 20 fF on every core control and the pins
behind 50 Ohm and 0.5 pF. The core is left out because the checks read only the controls, and a deck with it
costs about five times as much. ``make supply-order`` runs every deck through
``signoff sim`` at the corners in ORDER_CORNERS (tt, slow_cold and fast_hot by default), two
at a time, outside CI. ORDER_OUT moves the run folders out of build/.

The logic pins follow VDDD, as they would from a microcontroller on the same supply. EN is
high whenever VDDD is, except in en_toggle and preset_amplify.

Clock bursts
~~~~~~~~~~~~

Every CLK edge is expensive. With the whole-circuit solver settings (bench notes) the
sequencer takes about 200 time points a cycle, so one wake of 36 cycles costs 6 to 8 minutes
of CPU at tt, against a few seconds for 100 us with no clock. The decks therefore run CLK in
bursts, each a pulse source with a pulse count, and leave it stopped in between. Without
edges the time step grows to the deck's maximum (100 ns, 1 us on the ramps).

The bursts are placed where the sequencer can act:

- a wake of 36 cycles wherever READY must rise, which is 3 cycles more than a wake needs;
- 10 cycles after a dropout's return, which is enough for a sequencer that came back
  unreset to raise READY, and too few for a full reset (16 cycles);
- nothing while LOST is high or VDDD is down, because the sequencer is then held or unpowered.

After a power-up the bandgap reference takes about 0.5 ms to start at slow_cold, and with VDDD
absent at power-up LOST is held for a few hundred us (sd_por notes), so vdd_first and
vddd_first wake at 3 ms, with a 1 us maximum step before it.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Required
   * - early_ready
     - READY rises with no full reset before it (PU and RST high together for 0.76 us, with
       EN and VDDD high from its start to the rise)
     - 0
   * - joined
     - samples at which one group's in and cm controls are both above VDD/2
     - 0
   * - ready_edges
     - READY rises seen, which must be at least one where the deck ends enabled and ready
     - 1 or more
   * - ready_ahead
     - READY rises at which the core is not yet in amplify (PU high, RST low and PA_IN high
       at the shifter outputs)
     - 0
   * - core_missing
     - READY rises after which the core never reaches amplify within the run (also counted
       in ready_ahead)
     - 0
   * - core_lead_us
     - the shortest time from the core reaching amplify to a READY rise, negative where
       READY comes first
     - above 0
   * - ready_at_drop
     - dropouts that begin with READY high (dropout decks only)
     - one per dropout
   * - unforced_returns
     - returns at which EN_SEQ is not low or FORCE_ALL is not high when VDDD comes back
       through 0.85 V (dropout decks only)
     - 0

A dropout is VDDD below 0.1 V. The return level of 0.85 V lies below the 0.90 to 0.95 V at
which the redesigned detector is to release, and above the 0.70 V where the sequencer
already runs at tt.

Decks
-----

.. list-table::
   :header-rows: 1

   * - Deck
     - Sequence
   * - vdd_first
     - VDD over 1 us with VDDD absent, then VDDD and EN 1.5 us later, one wake at 3 ms
   * - vddd_first
     - VDDD and EN first, CLK for 36 cycles while VDD ramps over 3 us, then one wake at
       3 ms
   * - vddd_lost
     - enabled and ready, then VDDD and the pins lost for 1 us with 0.2 us edges, 10 cycles
       after the return
   * - dropout_2us, dropout_6us, dropout_20us, dropout_200us
     - enabled and ready, then VDDD and the pins fall over 1 us, stay at 0 V for 2, 6, 20
       or 200 us and return over 1 us, 10 cycles from 0.5 us after the return
   * - ramp_0v6, ramp_0v7, ramp_0v8, ramp_0v9, ramp_1v0
     - VDDD and EN ramped at 0.6 V/ms to 0.6, 0.7, 0.8, 0.9 or 1.0 V and held, one wake
       5 us later with CLK at the same level
   * - en_toggle
     - EN pulses of 5, 10 and 20 ns and a fall 3 ns after a rise, then EN high
   * - preset_amplify
     - the shifter latches start in the x4 amplify pattern with VDDD absent, then VDDD
       returns with EN low

Each dropout has a deck of its own so that it begins enabled and ready, and each deck holds
a single wake.

Slow VDDD ramp
~~~~~~~~~~~~~~

A 2 ms VDDD ramp with CLK running would take about 40000 cycles, far beyond any run. The
ramp decks keep the ramp's slope (0.6 V/ms, 2 ms to 1.2 V) up to one level and run a single
wake there. The slope matters, because LOST is set by nA currents and releases later on a
fast ramp (0.98 V at slow_cold on a 100 us ramp against 0.79 V on a 2 ms one).

On the real ramp the sequencer starts as soon as EN_SEQ rises, and VDDD moves only about
1 mV during the 1.7 us of a wake. So the ramp behaves as the deck would at the level where
EN_SEQ rises. Levels 0.1 V apart cover
the range where today's LOST releases (0.56 to 0.79 V) and the planned threshold (0.90 to
0.95 V). A release between two levels is taken at the next level up, where the shifters are
faster, so the decks can miss a READY that leads the core by a small margin just above the
release.

Results with the bandgap detector and the LOST clamps
-----------------------------------------------------

sd_por compares VDDD and VDD with taps of a bandgap string (sd_por notes), and sd_pwr clamps
READY and EN_SEQ while LOST is high (sd_pwr notes). Every figure below comes from ``signoff
sim benches/supply_order/supply_order.toml BENCH --corner C -j 1`` on that design, after the
detector's mirror was enlarged and its taps moved for the row detector_at_minimum (sd_por
notes). All 42 runs were made again on that design, seven at a time, and took 11574 s of CPU
in all (12.5 to 499 s a run). A pass means early_ready = 0, joined = 0, ready_ahead = 0 and
core_missing = 0, unforced_returns = 0 where the deck prints it, and a READY rise where the
deck ends enabled above LOST's threshold, in every case with the core in amplify 0.600 to
0.602 us before READY.

.. list-table::
   :header-rows: 1

   * - Deck
     - tt
     - slow_cold
     - fast_hot
   * - dropout_2us, dropout_6us, dropout_20us
     - pass
     - pass
     - pass
   * - dropout_200us
     - pass
     - pass
     - pass
   * - vddd_lost
     - pass
     - pass
     - pass
   * - en_toggle, preset_amplify
     - pass
     - pass
     - pass
   * - ramp_0v6 to ramp_0v9
     - pass, READY held low
     - pass, READY held low
     - pass, READY held low
   * - ramp_1v0
     - pass, one READY rise
     - pass, one READY rise (LOST releases at 0.995 V)
     - pass, one READY rise
   * - vdd_first (abstol = 1e-16, vntol = 1e-9)
     - pass (stop at 17.7 us without)
     - pass
     - pass (stop at 190.8 us without)
   * - vddd_first (abstol = 1e-16, vntol = 1e-9)
     - pass
     - pass
     - pass

No switch joined VIN to VCM in any run. Before the clamps, dropout_2us, dropout_6us,
dropout_20us and vddd_lost failed at slow_cold with early_ready = 1: READY rose for about
20 ns as VDDD came back, while LOST was high and the core forced off (design review O1,
sd_pwr notes). The same decks passed at tt and fast_hot, and dropout_200us passed at
slow_cold, because the gates on VDDD switch before READY reaches half of VDDD there.

With the bandgap detector the reference takes about 0.5 ms to start at slow_cold, so
vdd_first and vddd_first now wake at 3 ms. With the whole-circuit solver settings alone every
run of them stopped with 'timestep too small' on a node of sd_por (ng, of, good) or on LOST,
where the reference starts or a latch of the detector releases, at a time that moved with the
maximum step. With abstol = 1e-16 and vntol = 1e-9 both decks pass at tt and fast_hot, and
vddd_first at slow_cold too, so both decks now set them. vdd_first stopped at slow_cold
while VDD rose (below) until the detector's mirror was enlarged, and now passes there. The
runs of the ramp decks
pass through LOST's release at 0.6 V/ms with the 100 ns step.

Tighter tolerances on the power-up decks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

sd_por runs at 1 to 5 nA a branch, close to ngspice's floor (abstol 1 pA, gmin 1 pS). The
design review found that the floating gate's hold on the extracted core needs gmin = 1e-15 S,
or abstol = 1e-16 A with vntol = 1e-9 V, so we tried both settings on the power-up decks.
Each run added one ``.option`` line to the deck that ``signoff sim
benches/supply_order/supply_order.toml BENCH --corner C -j 1`` wrote, on the schematic
netlists. The runs marked ngspice used a copy of that run.sp with the run's start-up, and
their figures come from ``python3 benches/measure.py supply_order`` with SIGNOFF_DIR set to
the copy. The runs marked signoff sim carried the line in the deck, and the two slow_cold
runs of vdd_first in ngspice used that deck with the line replaced or taken out. The CPU time
is user and system time of ngspice, or of the whole signoff sim run. The repeats with the
defaults at tt were not timed.

.. list-table::
   :header-rows: 1

   * - Deck
     - Setting
     - Corner
     - Run
     - Result
     - CPU
   * - vdd_first
     - defaults (repeat)
     - tt
     - signoff sim
     - stop at 17.658 us on ng
     - ``-``
   * - vdd_first
     - gmin = 1e-15
     - tt
     - ngspice
     - stop at 17.664 us on good
     - 25 s
   * - vdd_first
     - abstol = 1e-16, vntol = 1e-9
     - tt
     - ngspice
     - pass, core_lead_us 0.600
     - 494 s
   * - vdd_first
     - defaults
     - slow_cold
     - ngspice
     - stop at 171.5 ns on df
     - 10 s
   * - vdd_first
     - gmin = 1e-15
     - slow_cold
     - ngspice
     - stop at 171.5 ns on of
     - 10 s
   * - vdd_first
     - abstol = 1e-16, vntol = 1e-9
     - slow_cold
     - signoff sim
     - stop at 151.1 ns on Q1
     - 10 s
   * - vdd_first
     - abstol = 1e-16, vntol = 1e-9
     - fast_hot
     - signoff sim
     - pass, core_lead_us 0.600
     - 427 s
   * - vddd_first
     - defaults (repeat)
     - tt
     - signoff sim
     - stop at 191.99 us on good
     - ``-``
   * - vddd_first
     - gmin = 1e-15
     - tt
     - ngspice
     - stop at 191.99 us on good
     - 173 s
   * - vddd_first
     - abstol = 1e-16, vntol = 1e-9
     - tt
     - ngspice
     - pass, core_lead_us 0.600
     - 528 s
   * - vddd_first
     - abstol = 1e-16, vntol = 1e-9
     - tt
     - signoff sim
     - pass, core_lead_us 0.600
     - 630 s
   * - vddd_first
     - abstol = 1e-16, vntol = 1e-9
     - slow_cold
     - signoff sim
     - pass, core_lead_us 0.601
     - 513 s
   * - vddd_first
     - abstol = 1e-16, vntol = 1e-9
     - fast_hot
     - signoff sim
     - pass, core_lead_us 0.600
     - 590 s

Every pass has early_ready = 0, joined = 0, ready_ahead = 0, core_missing = 0 and one READY
rise. The runs that finished cost about as much as a deck with one wake (8 to 12 minutes).

- gmin alone moved neither stop at tt, and only the node named changed. The benches'
  rshunt of 1e12 Ohm still puts 1 pS on every node, so this setting lowers only the devices'
  own gmin and not the conductance on sd_por's nodes.
- abstol with vntol carried both decks through at tt. With the defaults vdd_first came to
  its stop in steps of 210 to 280 ns, and with the tighter tolerances the steps near that
  point were 50 to 130 ns and fell to 0.1 ns through the transition at 18.06 us. vddd_first
  showed the same at 192.2 us. abstol enters the truncation-error tolerance of every
  capacitor current, so at 1 pA the currents that charge sd_por's nodes seem to escape the
  step control, as the flops' gate charges did before chgtol = 1e-16 (bench notes).
- vdd_first at slow_cold stops within 0.2 us of the start with every setting, with VDD at
  0.45 to 0.51 V and VDDD absent, on the reference's Q1 or on the VDD_OK comparator (df, of).
  That is a different point from the tt stops, before the reference can start, and neither
  floor setting reaches it. The deck keeps abstol and vntol, which give it figures at tt
  and fast_hot, and vdd_first at slow_cold stays open. With the line in the deck, ``signoff
  sim benches/supply_order/supply_order.toml order_vdd_first`` passed at tt (core_lead_us
  0.600) and stopped at slow_cold at 151.1 ns on the pnp xq1 of sd_por. With the larger
  mirror of M1, M2 and M8 (sd_por notes) the same deck runs through at slow_cold
  (core_lead_us 0.601). Why the stop went away was not studied. The larger devices change
  the nodes' capacitances, on which the stop depended, so it may come back with another
  change of sd_por.

Results with the first detector
-------------------------------

These runs were made before the bandgap detector and the LOST clamps. Each figure comes
from ``signoff sim benches/supply_order/supply_order.toml BENCH --corner C -j 1`` on the
schematic netlists. The tt rows were run by ``make supply-order
ORDER_OUT=/tmp/order/make``, which was stopped after tt because of its run time (below).
The ramp decks after the change of step, and the few runs at slow_cold and fast_hot, were
started one at a time with the same command. The time is each run's elapsed time, which on
this shared machine is close to its CPU time, and includes the model load of about 12 s. A dash
means that the deck does not print the figure.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - early_ready
     - joined
     - ready_edges
     - ready_ahead
     - core_lead_us
     - ready_at_drop
     - unforced_returns
     - Time
   * - vdd_first
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - ``-``
     - ``-``
     - 8.1 min
   * - vddd_first
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - ``-``
     - ``-``
     - 11.7 min
   * - vddd_lost
     - tt
     - 1
     - 0
     - 2
     - 0
     - 0.600
     - 1
     - 1
     - 10.1 min
   * - dropout_2us
     - tt
     - 1
     - 0
     - 2
     - 0
     - 0.600
     - 1
     - 1
     - 10.0 min
   * - dropout_2us
     - fast_hot
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 10.4 min
   * - dropout_6us
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 10.1 min
   * - dropout_6us
     - slow_cold
     - 1
     - 0
     - 2
     - 0
     - 0.601
     - 1
     - 1
     - 8.3 min
   * - dropout_6us
     - fast_hot
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 8.9 min
   * - dropout_20us
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 10.3 min
   * - dropout_20us
     - slow_cold
     - 1
     - 0
     - 2
     - 0
     - 0.601
     - 1
     - 1
     - 8.3 min
   * - dropout_20us
     - fast_hot
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 9.5 min
   * - dropout_200us
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - 1
     - 1
     - 9.9 min
   * - ramp_0v6
     - tt
     - 0
     - 0
     - 0
     - 0
     - ``-``
     - ``-``
     - ``-``
     - 1.6 min
   * - ramp_0v6
     - fast_hot
     - 0
     - 0
     - 1
     - 0
     - 0.128
     - ``-``
     - ``-``
     - 8.2 min
   * - ramp_0v7
     - tt
     - 1
     - 0
     - 1
     - 1
     - -1.476
     - ``-``
     - ``-``
     - 9.7 min
   * - ramp_0v8
     - slow_cold
     - 1
     - 0
     - 1
     - 1
     - -5.041
     - ``-``
     - ``-``
     - 10.7 min
   * - ramp_1v0
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.601
     - ``-``
     - ``-``
     - 11.7 min
   * - en_toggle
     - tt
     - 0
     - 0
     - 1
     - 0
     - 0.600
     - ``-``
     - ``-``
     - 8.2 min
   * - preset_amplify
     - tt
     - 0
     - 0
     - 0
     - 0
     - ``-``
     - ``-``
     - ``-``
     - 0.3 min

ramp_0v9 at slow_cold stopped with 'timestep too small' at 1.330 ms (VDDD 0.80 V) on node
lost, after 3.8 minutes, even with the 100 ns step. ramp_0v8 at slow_cold ran through the
same point, so the stop moves with the run's length, as in the bench notes. It has not been
mended, and ramp_0v9 has no figures at any corner.

ramp_0v6 at tt ran with a 1 us maximum step. At that step ramp_0v7 to ramp_1v0 stopped at
tt with 'timestep too small' at 1.087 ms (VDDD 0.65 V), on the nodes ok_b and lost of
sd_por where LOST falls, so the ramp decks now hold the step to 100 ns. The rows above
come from that setting.

The decks not run are ramp_0v8 and ramp_0v9 at tt, ramp_0v6, ramp_0v7 and ramp_1v0 at slow_cold,
ramp_0v7, ramp_0v8 and ramp_1v0 at fast_hot, and at both slow_cold and fast_hot vdd_first,
vddd_first, vddd_lost, dropout_200us, en_toggle and preset_amplify, with dropout_2us at
slow_cold.

When sd_seq moved out of sd_control into the decks, en_toggle at tt was run again (``signoff
sim benches/supply_order/supply_order.toml order_en_toggle --corner tt -j 1``, 430 s of CPU).
It read the same figures as above, with the core's lead at 0.60039 us. The other decks were
not run again.

What passes
~~~~~~~~~~~

- Each supply first. With VDD first the shifters take the off pattern as soon as VDD is up,
  and EN_SEQ stays low until LOST falls, 33.6 us into the run. With VDDD first, CLK runs while
  VDD ramps and the sequencer stays in reset, so READY does not rise before VDD is up. Both
  decks then run one normal wake.
- en_toggle. The 20 ns EN pulse lets EN_SEQ through for 7 ns and FORCE_ALL falls for 10 ns,
  and no shifter output moves. No switch joins VIN to VCM, and the wake after EN settles is
  normal.
- preset_amplify. FORCE_ALL is high with VDDD absent, so the preset amplify pattern is
  cleared within 2 ns, and READY stays low when VDDD returns with EN low.
- A wake at 1.0 V after the slow ramp (tt) brings the core to amplify 0.60 us before READY,
  as at the full supply.
- No deck joined VIN to VCM (joined is 0 everywhere).

What fails
~~~~~~~~~~

Every failure of the circuit comes from LOST, which rises too late to see a dropout and falls at 0.58 to
0.80 V on a slow ramp (sd_por notes). The redesigned detector is expected to change both,
and the decks are meant to be rerun on it unchanged.

- Dropouts (P1). At tt LOST never rose, not even in 200 us at 0 V after a 1 us fall. On
  every return EN_SEQ followed VDDD up (high from 0.57 to 0.61 V at tt) and FORCE_ALL stayed
  low, so unforced_returns is 1 in every dropout deck run, at every corner. The flops of sd_seq came back at 0 in
  SPICE, and the unforced shifters carried that state to the core while VDDD was still
  rising, near 0.75 V (PU low, RST high, every plate open). On silicon the power-up state of each flop
  is set by mismatch, so the core can receive any pattern, including both plates of a
  group closed. The 200 us return showed a 37 ns FORCE_ALL pulse, 0.13 us after EN_SEQ had
  risen, which is too late to count.
- Dropouts raise READY with no reset. At tt, after 1 and 2 us, READY pulsed high for 21 ns
  and 78 ns on the return, once EN_SEQ was high and before the sequencer's outputs had
  settled, so early_ready is 1. A microcontroller that samples READY then reads a valid
  flag over a gate that was never reset. The first version of vddd_lost, with CLK running
  throughout, kept READY high straight through the return. At slow_cold the sequencer kept
  its state through 6 and 20 us at 0 V, and READY rose 0.3 to 0.4 us after the return and
  stayed high, with the core still in the amplify pattern from before the dropout. At
  fast_hot LOST did not rise within 20 us either.
- Slow ramp (P2). At tt EN_SEQ rose at 0.69 V, and the wake at 0.7 V raised READY 0.95 us
  before PU reached the core and 1.48 us before the plates did. At slow_cold EN_SEQ rose at
  0.80 V, and READY led PU by 4.5 us and the plates by 5.0 us. In both cases PA_CM never
  rose at the core, because its 0.85 us pulse did not get through the slow shifter, so the
  plates floated through the reset. At fast_hot EN_SEQ rose at 0.58 V and the wake at
  0.6 V met the rule by 0.13 us only.

Run time
~~~~~~~~

A deck with one wake takes 8 to 12 minutes at tt, of which the idle stretches are under
2 minutes. The whole target (14 decks at 3 corners) therefore needs about 6 hours of CPU, or
3 hours on 2 cores, against the 45 minutes aimed at. The only way to shorten it without
losing a case is a cheaper clock edge, which waits on the solver stop described in the
bench notes.
