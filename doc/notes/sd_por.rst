sd_por design notes
===================

Design
------

sd_por compares VDD and VDDD with a bandgap-style reference built on the kit's pnpMPA. Both
trip points are ratios of resistors and of pnp areas, so they move little with process, and
the resistors are sized so that the sum of Vbe and the scaled delta-Vbe is nearly flat with
temperature.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Domain
     - Function
   * - VDD, VSS
     - 3.0 to 3.6 V
     - supply of every part except the VDD_OK output gate
   * - VDDD
     - 1.2 V
     - sensed on a gate only, and supply of the VDD_OK output gate
   * - LOST
     - VDD
     - high while VDDD is below its threshold, to the FORCE inputs of the shifters and sd_pwr
   * - VDD_OK
     - VDDD
     - high while VDD is above its threshold and LOST is low, to sd_seq

The block has six parts:

- Reference. M1 to M4 force equal currents into a unit pnp (Q1) and into R1 over eight units
  (Q2), so each branch carries Vt ln 8 / R1. R1 is 18 MOhm, which gives 2.8 nA a branch at
  tt, 1.5 nA at slow_cold and 5.1 nA at fast_hot. C1 holds pg to VDD, and C2 couples ng
  to ea.
- Bandgap string. M8 feeds four times the branch current through R2 to R5 into a third unit
  pnp (Q3). The tap tf sits near 1.22 V, which is Vbe plus about 11 times delta-Vbe, and
  moves by 46 mV over the four corners. The top of the string is 0.1 V (at tt) above tf. The
  taps llo and lhi, 25 to 40 mV apart, sit near 0.90 and 0.93 V at tt. They are mostly Vbe,
  so they fall by about 0.8 mV/K.
- Matching. The string multiplies an offset in the loop about 13 times into the top tap, and
  a mismatch of M8 against M2 scales the whole PTAT part of every tap. M1 and M2 are
  therefore 7.5/25 um and M8 is 30/25 um, the same W/L as before at 6.25 times the area,
  which gives a sigma of 18 to 19 mV on the top tap and 9 mV on lhi (mismatch run below).
  The other mirrors of pg keep their small sizes, so the gate area on pg grows from about
  260 to 1200 um2 and not more.
- VDD divider. Two identical hv PMOS of 0.3/1280 um (M9, M10), each with its gate at its
  lower end and in its own well, divide VDD by two whatever their current. The divider draws
  1 to 5 nA.
- VDD_OK window. Two PMOS-input comparators compare VDD/2 with tf (M11 to M17) and with the
  top of the string (M18 to M24). Their outputs above_f and above_r drive a latch of hv NAND
  gates (M25 to M36) in which a low above_f wins. VDD_OK therefore rises near twice the top
  and falls near twice tf.
- LOST window. Two more comparators compare VDDD with llo (M37 to M46, output lost_n) and
  with lhi (M47 to M53, output below_h). A second latch (M56 to M67) sets LOST while lost_n is
  high and clears it once below_h falls, and the set wins. VDDD drives only gates, so the
  block draws no static current from VDDD. The pull-down of lost_n is limited to about 2 nA
  by M44, so the fast path below can override it.
- Outputs. LOST drives the FORCE inputs from M68 and M69. The VDDD-domain gate of the first
  cut (M70 to M77, C8) makes VDD_OK from good and NOT LOST, and M75 and M77 hold VDD_OK low
  while LOST is high.

The comparators run from mirrors of pg at 0.5 to 2 nA, and each latch sees only full-swing
signals, so no analog node lies inside a feedback loop. An earlier version that switched the
comparator's reference between two taps did not reach an operating point (see the attempts
below).

The fast path of the previous design is kept with a weaker restore. A VDDD drop pulls kick
down through C7 (12 x 12 um MIM), and M55 raises lost_n within ns. M54 restores kick with 3 nA
(tt), so kick stays down for about 100 us after a drop of 100 ns or of 1 us, and the
comparator has taken over by then. On a 1 ms ramp the restore current exceeds the current
through C7, so kick stays at VDD and the comparators alone set the thresholds. The LOST
comparators' input pairs are 2/2 um, which keeps their offset near 3 mV, and their loads are
small, so their outputs trail a 1 ms ramp by about 20 mV.

The resistors are rhigh of 0.5 um width, 25.8 mm in all (R1 6156 um, R2 2725 um, R3 8256
um, R4 900 um, R5 7744 um), about 76 MOhm at the typical sheet resistance. Drawn as
serpentines at the PCell's 0.18 um spacing they take about 0.017 mm2. The layout of sd_por
is not drawn.

Results
-------

Each figure comes from ``signoff sim signoff/segue.toml por_block --corner C`` on the
schematic. VDD_OK is read on VDD ramps of 0.25 V/ms, LOST on VDDD ramps over 1 ms, and the
delays count from VDDD passing 0.9 V on a drop from its corner value to 0 in 100 ns or 1 us.

.. list-table:: por_block
   :header-rows: 1

   * - Corner
     - VDD_OK falls
     - VDD_OK rises
     - Hysteresis
     - LOST rises (VDDD)
     - LOST falls (VDDD)
     - Delay, 100 ns drop
     - Delay, 1 us drop
     - Idle current
   * - tt
     - 2.422 V
     - 2.706 V
     - 0.284 V
     - 0.871 V
     - 0.943 V
     - 44 ns
     - 305 ns
     - 27.7 nA
   * - slow_cold
     - 2.379 V
     - 2.629 V
     - 0.250 V
     - 0.919 V
     - 0.995 V
     - 70 ns
     - 569 ns
     - 16.0 nA
   * - slow_hot
     - 2.430 V
     - 2.763 V
     - 0.333 V
     - 0.813 V
     - 0.890 V
     - 59 ns
     - 430 ns
     - 27.7 nA
   * - fast_hot
     - 2.469 V
     - 2.778 V
     - 0.309 V
     - 0.835 V
     - 0.905 V
     - 23 ns
     - 88 ns
     - 48.7 nA

Every aim is met at the four corners: VDD_OK falls within 2.3 to 2.7 V and rises at most at
2.95 V with a hysteresis of 0.25 V or more, and VDDD is read lost below 0.81 to 0.92 V and good
from 0.89 to 1.00 V, inside 0.80 to 1.08 V. The hysteresis at slow_cold is 0.2503 V, on the
aim. LOST trails the taps by about 20 mV on the 1 ms ramp, which is the comparator's delay.
The idle current is read from 23.5 to 24 ms. At slow_cold the window the bench also prints,
0.5 to 0.7 ms after the 1 ms start-up ramp, reads 29.1 nA, because above_f is then still
crossing the latch's threshold (start-up below).

The bench also prints figures on faster ramps, which are not aims. On the 1 ms VDD ramp of
the start-up VDD_OK rises at 3.14 V of VDD at fast_hot, before the ramp ends at 3.6 V. At tt
and at the slow corners it rises only after the ramp has ended, because above_f is charged
by 0.5 nA into C4, so the bench reads VDD's final value (3.3 V, 3.0 V) and does not time the
rise. On the 100 us VDDD ramps LOST rises at 0.69 to 0.74 V and falls at 0.93 to 1.07 V.
After a VDDD return within 1 us VDD_OK stays low through the ramp and rises 4.2 to 10.0 us
later, once LOST has fallen.

Start-up and special cases
--------------------------

- Start-up. M5 feeds ng from VDD while start is low. M6, a tenth of a branch, charges C3
  (6 x 6 um) in about 0.5 ms at slow_cold. While start is low, M7 also holds the top of the
  string at VDD, so neither VDD_OK comparator can see VDD/2 above its tap before the string
  carries its current.
- VDD dips. When VDD falls, start follows it down through the drain junction of M6, so on
  the way up M5 and M7 act again until the loop runs.
- VDD below about 2 V. C4 holds above_f low while the comparator has no bias, and a low
  above_f sets the VDD_OK latch to bad.
- Shallow dips. After a dip to about 1 V start stays near the dip's floor, so M7 cannot hold
  the string until VDD is about 0.75 V above it (slow_cold). The reference then starts by
  itself from about 1.4 V, and for a while the comparators have bias while the string is
  still low. C4 (8 x 8 um) makes above_f take about C4 times 1 V over a sixth of a branch
  to rise, which is longer than the string takes to come up: after the dip of por_block at
  slow_cold above_f peaked at 0.57 V, against the latch's threshold of 0.88 V, before the
  string was up at 1.77 V. Without it VDD_OK rose at 1.69 V (attempts below). On a power-up
  the slow rise of above_f holds VDD_OK low after VDD is up, and the latch input draws up
  to about 30 uA while it crosses the threshold. No bench times that delay: the startup row
  shows that VDD_OK is high by 2.8 ms from the start of a 10 us or 1 ms VDD ramp.
- VDDD absent at power-up. kick starts at 0 V and M55 holds LOST high until M54 has raised
  kick, a few hundred us into the ramp. C5 and C6 keep lost_n and below_h at VDD until the
  comparators are biased. Both are the safe state.
- Fast VDDD ramps. C8 still carries ok_b up with VDDD, and M75 and M77 hold VDD_OK low while
  LOST is high. VDD_OK rises once LOST has fallen, 4 to 10 us after a VDDD return within
  1 us.
- Operating point. The whole-circuit benches start from DC with both supplies up, where each
  latch has a single solution. The operating point of sd_por alone converged at the four
  corners, with and without the whole-circuit solver options. In ipd at fast_hot it is
  sensitive to small changes of the netlist (see the attempts), and C2 is in because with
  it the operating point converged there.

The startup bench (row startup) ramps VDD over 10 us and over 1 ms with VDDD present and reads
the state from 2.8 to 3.0 ms. It prints 1 only if VDD_OK is high, LOST is low and the
reference's NMOS diode M3 carries 0.3 to 15 nA on both copies. The range follows the new
reference, which carries 1.5 (slow_cold) to 5.1 nA (fast_hot) a branch. A reference that did
not start reads leakage alone, far below the range. The deck keeps chgtol = 1e-15 and
backward Euler.

.. list-table:: ``signoff sim signoff/segue.toml startup --corner C``
   :header-rows: 1

   * - Corner
     - started
     - Branch current
   * - tt
     - 1
     - 2.77 nA
   * - slow_cold
     - 1
     - 1.47 nA
   * - slow_hot
     - 1
     - 3.02 nA
   * - fast_hot
     - 1
     - 5.09 nA

Over mismatch
-------------

The row detector_at_minimum runs 30 fixed-seed mismatch samples at ff with bcs passives, at
85 C and at -40 C, with VDD and VDDD ramped together from 0 V in 10 us to 3.0 V and 1.08 V and
held. It reads 1 only if VDD_OK is high, LOST is low and M3 carries 0.3 to 15 nA from 2.9 to
3.01 ms. Every one of the 60 runs reads 1 (``signoff sim signoff/segue.toml por_minimum``).
The deck also prints how far VDD/2 lies above the top tap, doubled to VDD, and VDDD above lhi.
These margins leave out the comparators' offsets.

.. list-table:: ``signoff sim signoff/segue.toml por_minimum``, 30 samples each
   :header-rows: 1

   * - Condition
     - VDD/2 above top, in VDD
     - Sigma
     - VDDD above lhi
     - Sigma
   * - ff, 85 C
     - 193 to 353 mV
     - 37.5 mV
     - 172 to 205 mV
     - 8.5 mV
   * - ff, -40 C
     - 328 to 490 mV
     - 39.1 mV
     - 72 to 106 mV
     - 8.9 mV

The thresholds over the same samples come from ``make por-spread``, which runs
benches/por_spread/thresholds.sp outside CI: both supplies up as in the row, then VDD down to
2.0 V and back at 0.25 V/ms, then VDDD down to 0.6 V and back at the block bench's 1 ms ramp
rate (1.08 V/ms). It ran at ff and ss, each at 85 C and -40 C, 30 samples each, and every
one of the 120 runs measured all four thresholds. Each cell gives the least and greatest
value and the sigma.

.. list-table:: ``signoff sim benches/por_spread/por_spread.toml por_thresholds``
   :header-rows: 1

   * - Condition
     - VDD_OK rises
     - VDD_OK falls
     - LOST falls (VDDD good)
     - LOST rises (VDDD lost)
   * - ff, 85 C
     - 2.701 to 2.874 V, 40 mV
     - 2.403 to 2.538 V, 32 mV
     - 0.875 to 0.931 V, 13 mV
     - 0.814 to 0.862 V, 14 mV
   * - ff, -40 C
     - 2.554 to 2.737 V, 41 mV
     - 2.346 to 2.483 V, 33 mV
     - 0.976 to 1.033 V, 13 mV
     - 0.918 to 0.971 V, 16 mV
   * - ss, 85 C
     - 2.685 to 2.860 V, 40 mV
     - 2.366 to 2.499 V, 32 mV
     - 0.865 to 0.921 V, 13 mV
     - 0.791 to 0.839 V, 14 mV
   * - ss, -40 C
     - 2.547 to 2.730 V, 41 mV
     - 2.316 to 2.451 V, 33 mV
     - 0.970 to 1.026 V, 13 mV
     - 0.893 to 0.949 V, 16 mV

The highest rising threshold, 2.874 V, leaves 126 mV to the 3.0 V minimum, and the highest
VDDD-good threshold, 1.033 V, leaves 47 mV to 1.08 V. Both are read on ramps, so they hold
the comparators' lag as well as their offset. Over mismatch the hysteresis of VDD_OK falls
to 0.191 V (ff, -40 C) against the 0.25 V aim of the corners, and that of LOST to 33 mV. In
7 of the 30 samples at ss and 85 C LOST rises below the 0.80 V aim, at 0.791 V at least.

In the CI run of 013fab6 every row met with this design. power_down reads 63.69 nA at
fast_hot (63.22 nA before), and the wake and function rows moved by at most 0.003 of their
envelopes.

Failed attempts
---------------

The specific-current design
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The previous sd_por ran from a resistorless specific-current reference: a moderate-inversion
NMOS pair of ratio 8 and two long NMOS in series on the diode's gate. VDD_OK tripped one
PMOS drop above a lift diode on VDDD, and LOST compared VDDD through a stack of 20 hv PMOS with
the reference sink. The gate node of the reference (about 3 pF) discharged through the diode
alone after start-up, so the current fell roughly as 1/t for tens of ms (0.31 nA at 3 ms,
0.07 nA at 20 ms at tt), and both trip points followed it. On the block bench VDD_OK rose at
2.15 to 2.65 V and fell at 1.16 to 1.53 V on slow ramps, and LOST rose at 0 to 0.17 V and fell
at 0.60 to 0.77 V of VDDD on 1 ms ramps. Its fast path (the coupled PMOS kept here) made LOST
rise 45 to 100 ns after a 100 ns drop, but its restore of four 0.3/10 um PMOS with grounded
gates discharged the coupling capacitor within a 1 us drop, so LOST stayed low for 49 us at tt
and slow_cold.
In the whole circuit that design never woke at the crossing fast_hot_low (ff, 85 C, VDD
3.0 V, VDDD 1.08 V): LOST rose within 200 ns of the start with VDDD present, while the same
deck with the design before the fast path woke (crossings notes). The bandgap detector wakes
there in 1.18 us.

Three problems were solved on the way to that design.

We first biased the comparators from diode stacks across VDD. The current of such a stack
falls by about four decades from fast_hot to slow_cold. At 85 C the current had to be near
1 nA to meet the budget, so at -40 C it fell to a few fA. The nodes then took seconds to
move, and leakage set them. The specific-current reference fixed this, because its current
changes by less than a factor of ten over the corners.

The first reference had one long NMOS as its degeneration device and a large MOS capacitor
from VDD to its gate node as the start-up. The ramp of VDD pushed the gate so high that the
loop locked into a second state of about 6 uA. With the degeneration beta at half the
diode beta, that state no longer exists. The capacitor was replaced by a PMOS that feeds
the gate node until a mirror charges a small MIM capacitor, so the start-up draws no
current once it is done.

VDD_OK briefly followed VDDD on a 1 us VDDD ramp at slow_cold. Its hv pull-up PMOS are off
below about 0.7 V of VDDD, so the input of the output inverter stayed low. A MIM capacitor
from that input to VDDD now carries it up with the ramp, and the lv PMOS of the output
inverter is kept weak.

The eight attempts below were made on that design, and device names in them refer to its
schematic.

The first four were made on sd_por alone, on slow ramps:

- M37 with its bulk on its source, and an lv PMOS as the lift. The lv device dropped only
  0.13 V at tt, and neither moved the falling threshold above 1.8 V.
- Two stacked lift diodes. The rising threshold went to 2.43 to 2.86 V but did not rise at
  slow_cold within 3.0 V, and the falling threshold stayed at 1.8 to 2.1 V.
- An hv NMOS diode as the lift (body effect from the substrate). VDD_OK fell at 2.25 V at
  slow_cold and 1.83 V at fast_hot, and not above 1.8 V at tt and slow_hot.
- A switched PMOS beside M38 for hysteresis. It made no useful difference while the
  comparator itself is set by the reference's decay.

The next four looked for a reference and a divider that do not follow the reference's
current. Each was run at the four corners in decks of our own with the kit's corner models:

- A long hv PMOS diode near its zero-temperature-coefficient current as the reference. A
  0.3/10 um diode at a fixed 100 nA gave 1.091 V (tt), 1.145 V (slow_cold), 1.148 V
  (slow_hot) and 1.029 V (fast_hot), so temperature cancels but process moves it by 0.12 V.
  Near that current its voltage moves by about 0.2 V for each factor e of current, so the
  trip would also need a bias current held within about 10 %, which nothing in the block
  provides. At a budget of a few nA the diode would need W/L of about 1/500.
- The present specific-current reference scaled to 1/4 um NMOS (M4 eight times wider) and
  2/4 um PMOS, to settle faster. After a 10 us VDD ramp its diode current fell from 39 to
  77 pA at 0.2 ms to 4.5 pA (tt), 15 pA (slow_cold), 6.3 pA (slow_hot) and 35 pA (fast_hot)
  at 2 ms. At these sizes the loop has no started state and the current decays toward
  leakage, which suggests that the present reference's slow decay has the same cause.
- A stack of identical PMOS diodes as a VDD divider, which divides exactly whatever its
  current. One lv PMOS of 1/1 um at 0.12 V carries 0.30 pA (slow_cold), 93 pA (tt), 0.26 nA
  (slow_hot) and 3.8 nA (fast_hot). A divider of about 18 elements against a 1.1 V reference
  that keeps within the fast_hot budget settles in tens of ms at slow_cold, slower than the
  0.25 V/ms ramp. A resistor divider in rhigh (1360 Ohm/sq) would need hundreds of MOhm.
- Two PMOS stacks from VDD whose currents cross at the trip (two long diodes over an NMOS
  mirror against three wide diodes), so that the threshold voltages cancel. In a DC sweep
  from 1.2 to 3.6 V the long stack won throughout at tt, slow_cold and fast_hot, and the
  output never crossed.

The kit's pnpMPA is the tightest element found: at 1 nA its emitter-base voltage is 0.402 V
(fast_hot) and 0.405 V (slow_hot), so process moves it by 3 mV. It falls by about 2.3 mV/K,
and the PTAT term that a bandgap trip needs takes either a resistor of tens of MOhm at nA
(about 20 000 squares of rhigh for 27 MOhm) or a chain of MOS delta-Vgs stages. The present
design takes the resistor.

Attempts on the bandgap design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each was run at the four corners in decks of our own with the kit's corner models, and the
later ones also in por_block, startup and ipd.

- The first LOST comparator pulled lost_n down through a 2/2 um NMOS on its output. It
  overpowered the coupled PMOS, so LOST rose 12 us after a 100 ns drop and 15 us after a 1 us
  drop (tt). M44 now limits the pull-down to a few nA.
- kick was first restored by a 0.3/10 um mirror (0.28 nA at tt). At power-up kick needed more
  than 0.5 ms to reach VDD, so LOST stayed high until 1.4 ms, and lost_n crossed mid-rail so
  slowly that the output inverter drew 3.3 uA in the idle window. A 3/10 um restore fixed
  this, but when VDDD returned it pushed kick above VDD, its gate charge moved pg, and the
  transient stopped with 'timestep too small' on Q1 at tt. M54 is now 1/3.3 um with the same
  current, and C1 holds pg.
- The LOST comparator first had 2/4 um inputs, 1/10 um loads and a 1 nA tail. Its output
  took about 60 us to slew, so LOST rose at 0.83 V of a 1 ms VDDD ramp with its tap at 0.90 V
  (tt). The smaller devices and the 2 nA tail bring the lag to 20 to 35 mV.
- VDD_OK rose early while the string was not yet up. Without M7 it rose at 1.1 V of the 1 ms
  VDD ramp at fast_hot. With M7 at 0.3/1 um on start, and M6 as wide as a branch, it rose at
  2.24 V after VDD had dipped to 1 V at slow_cold, because start stayed charged and the loop
  sat in its zero-current state until about 2.2 V. With M6 at a tenth of a branch it still
  rose at 1.92 V, because M7 had only 0.7 V of gate drive. M7 is now 4/0.5 um.
- The first hysteresis switched each comparator's reference between two taps with a pass
  device driven from its own output. It met every threshold aim (VDD_OK falling at 2.41 to
  2.55 V, rising at 2.66 to 2.85 V), but the operating point failed: sd_por alone did not
  converge at slow_cold (and at tt after small changes), with the trouble reported on Q1,
  and ipd at fast_hot stopped before its transient. Without the switches sd_por converged at
  every corner, so the loops through the nA comparators were the cause. The window
  comparators and latches replaced them.
- The divider was first two halves of eight 0.3/160 um PMOS in series with common gates.
  On the 10 us ramp of the startup bench at slow_cold their inner nodes were left floating
  (one at -0.83 V), and the run stopped with 'timestep too small' 18 to 27 us into the
  ramp. Capacitors on ng and ea only moved the stop. One long device per half has no inner
  node, and the run finishes at every corner.
- With the window comparators, VDD_OK rose to 0.54 V at slow_cold while VDDD returned within
  1 us with LOST still high. C8 had carried ok_b to -0.27 V on the drop, and the output
  gate's weak pull-up ran ahead of it on the return. M75 and M77 now hold VDD_OK low
  from LOST.
- With M75 and M77 and the long divider devices, the operating point of ipd at fast_hot
  failed again, with the trouble on Q1, although sd_por alone converged. Adding C2, which
  has no effect on the operating point itself, let it converge in 13 s. The failure follows
  the ordering of the netlist rather than a fault of the circuit, so it stays a risk for
  the other whole-circuit benches.

Thresholds over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~

The first bandgap design had no mismatch run. On it the row detector_at_minimum failed in 2
of its 60 runs (``signoff sim signoff/segue.toml por_minimum``): sample 13 kept VDD_OK low at
85 C, with its top tap at 1.4988 V against 1.4978 V at mid, and kept LOST high at -40 C, with
lhi at 1.068 V. Over the 30 samples the top tap had a sigma of 34 to 36 mV and lhi of 17 to
18 mV. The thresholds then sat at 2.86 V (VDD_OK rising, fast_hot) and 1.02 V (VDDD good,
cold), 140 and 60 mV inside the supply minimums, which is two to four sigma.

A gate offset of 1 mV, in a run at ff and 85 C, moved the top tap by -16.7 mV (M1), +34.3 mV
(M2), +10.8 mV (M4) and -17.2 mV (M8). With the kit's mismatch (4.5 mV um for the hv PMOS,
7 mV um for the hv NMOS) these account for the whole sigma, most of it from M2, whose offset
moves both M1 and M8 against it. So the mirror was made larger and the taps were moved, in
these steps, each run through por_block at the four corners and the mismatch run:

- Strong inversion. M1 and M2 at 1/100 um, M8 at 4/100 um, M3 and M4 at 12/20 um, and every
  other mirror of pg rescaled to the same ratios (L up to 300 um). The top tap's sigma fell
  to 10 mV. The gate node of pg grew by about five times, and the reference needed about
  0.2 V more headroom. After the dip of por_block at slow_cold VDD_OK rose at 1.76 V: M6, at
  0.3/300 um, charged start up with VDD from the few pA that the stalled reference still
  carried, so M7 never held the string. With M6 at 0.3/30 um (a whole branch) VDD_OK rose
  at 2.02 V on the 1 ms start-up ramp at fast_hot, because start charged before the slower
  reference had brought the string up.
- The former W/L at 6.25 times the area for M1, M2 and M8, M3 and M4 at 12/20 um, and R2 to
  R5 set for the new taps. The top tap's sigma was 14 mV. After the dip at slow_cold the
  reference stayed near zero current up to 2.8 V, with start following VDD, and VDD_OK rose
  at 2.80 V with the string still down.
- M3 and M4 back at 6/10 um. After the dip the reference now started by itself from about
  1.4 V, slowly, and start charged with it, so VDD_OK rose at 1.69 V and fell again 0.27 ms
  later, when the string came up. A four times larger C3 kept start low, but with start at
  the dip's floor M7 still could not act below about 1.75 V, and VDD_OK rose at 1.69 V again.
- C4 at 8 x 8 um with C3 at its former size, the design kept (shallow dips above).

With a 20 us maximum step the mismatch deck stopped once in 60 runs with 'timestep too small'
on node bad (-40 C, sample 18), and the threshold deck once in 120 at a 2 us step (slow_cold,
-40 C, sample 22), each while above_f crossed the latch's threshold. Both decks now hold the
step to 1 us, as the startup deck does, and those samples finish.

Open points
-----------

- The rising threshold of VDD_OK (2.63 to 2.78 V on the slow ramps) is below the 2.85 to
  2.95 V that the supply review (P3) asked for. A rising threshold that high would sit within
  three sigma of the 3.0 V minimum over mismatch, which is the fault that detector_at_minimum
  now holds.
- The hysteresis of VDD_OK is 0.250 V at slow_cold, on its aim, and 0.226 V at the crossing
  slow_fast_passives, below it (crossings notes).
- The mismatch runs cover ff and ss at 85 C and -40 C with VDD at 3.0 V. No mismatch run was
  made at the other crossings.
- On a power-up the latch input draws up to about 30 uA for a few hundred us while above_f
  crosses its threshold. A Schmitt stage on above_f would remove it and was not tried.
