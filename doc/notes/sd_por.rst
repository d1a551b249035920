sd_por design notes
===================

Bias
----

The detectors run from a resistorless specific-current reference on VDD. Its branch
current is set by a moderate-inversion NMOS pair (ratio 8) and two long NMOS in series
with their gates on the diode. The current stays between roughly 0.1 and 0.3 nA a branch
over the four corners, so the whole block draws 0.7 to 2.3 nA.

Failed attempts
---------------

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

Start-up
--------

The bench ``startup`` (row startup) ramps VDD over 10 us and over 1 ms with VDDD present,
with one copy of sd_por on each ramp, and reads the state from 2.8 to 3.0 ms. It prints 1
only if VDD_OK is high, LOST is low and the reference's diode (M3) carries 0.01 to 3 nA on
both copies. A reference that did not start reads leakage alone, and the high-current state
of the first design read about 6 uA. The deck runs with chgtol = 1e-15 and backward Euler,
because the 10 us ramp stopped with 'timestep too small' on the reference's gate node
without them (at tt, and at slow_cold with chgtol alone).

.. list-table:: ``signoff sim signoff/segue.toml startup --corner C``
   :header-rows: 1

   * - Corner
     - started
     - Branch current, 10 us ramp
     - Branch current, 1 ms ramp
   * - tt
     - 1
     - 46 pA
     - 59 pA
   * - slow_cold
     - 1
     - 43 pA
     - 53 pA
   * - slow_hot
     - 1
     - 60 pA
     - 75 pA
   * - fast_hot
     - 1
     - 116 pA
     - 128 pA

The reference has not settled by then. After the start-up PMOS lets go, the gate node ng
(about 3 pF, most of it the 48/10 um M4) discharges through the diode alone, so the current
falls roughly as 1/t. At tt with VDD held at 2.5 V the whole block drew 0.31 nA at 3 ms,
0.11 nA at 10 ms and 0.07 nA at 20 ms. The branch current quoted above is therefore a
start-up figure, and the block's settled current is lower than the 0.1 to 0.3 nA a branch
given under Bias.

LOST
----

LOST is high while VDDD is absent. Its slow path is unchanged: a stack of 20 hv PMOS from
VDDD feeds the sense node against the reference sink M29, M30 pulls lost_n low while sense
is high, and M31 pulls it up with four times the reference current. That path alone took
110 to 120 us after a VDDD drop, because M31 charges lost_n with a fraction of a nA.

A fast path now sits beside it:

- C6 (12 x 12 um MIM, about 0.2 pF) couples VDDD onto the gate node kick of M54 (1/0.5 um).
  A fast VDDD drop pulls kick about 1 V below VDD, and M54 raises lost_n within ns.
- C7 (4 x 4 um) couples VDDD onto sense, so M30 turns off with the drop instead of waiting
  for M29's pA to discharge sense.
- Four hv PMOS of 0.3/10 um in series with their gates on VSS restore kick to VDD. They carry
  no current once kick is at VDD, and they limit the restore current. A slower drop is
  left to the slow path.

The block bench (``signoff sim signoff/segue.toml por_block --corner C``) drops VDDD from its
corner value to 0 in 100 ns and reads LOST's delay from VDDD passing 0.9 V. It also ramps VDDD
down and up over 1 ms each for LOST's thresholds on a slow ramp.

.. list-table:: LOST, ``por_block``
   :header-rows: 1

   * - Corner
     - Delay after a 100 ns drop
     - VDDD at LOST's rise, 1 ms ramp
     - VDDD at LOST's fall, 1 ms ramp
     - Idle current at 1.6 ms
     - Idle current at 24 ms
   * - tt
     - 62 ns
     - 0 V
     - 0.63 V
     - 0.95 nA
     - 0.09 nA
   * - slow_cold
     - 100 ns
     - 0 V
     - 0.77 V
     - 0.74 nA
     - 0.05 nA
   * - slow_hot
     - 74 ns
     - 0 V
     - 0.60 V
     - 1.11 nA
     - 0.10 nA
   * - fast_hot
     - 45 ns
     - 0.17 V
     - 0.62 V
     - 2.34 nA
     - 1.35 nA

The delay aim (about 1 us) is met at every corner on a fast drop. The threshold aim (LOST
rising near 0.90 V and falling near 0.95 V of VDDD) is not: on a 1 ms ramp LOST rises only as
VDDD reaches 0 to 0.17 V and falls at 0.60 to 0.77 V, because the slow path still compares
VDDD with a stack of threshold voltages at the reference's decaying current. The startup row
still reads 1 at every corner with the fast path in (``signoff sim signoff/segue.toml
startup --corner C``), with the same reference currents as before, so its expected range is
unchanged.

VDD_OK thresholds
-----------------

The VDD_OK detector is unchanged. A lift diode (M37) sits one drop above VDDD, and the
comparator M38 turns on once VDD exceeds VDDD by a further drop. Both run deep in weak
inversion at the reference's decaying current, so the two drops add up to 0.4 to 0.6 V above
VDDD near the trip and follow that current.

The block bench ramps VDD down to 1 V and up again at 0.25 V/ms.

.. list-table:: VDD_OK, ``por_block``
   :header-rows: 1

   * - Corner
     - Rising, 1 ms ramp
     - Rising, slow ramp
     - Falling, slow ramp
     - Hysteresis
   * - tt
     - 2.73 V
     - 2.39 V
     - 1.16 V
     - 1.22 V
   * - slow_cold
     - 2.90 V
     - 2.65 V
     - 1.32 V
     - 1.33 V
   * - slow_hot
     - 2.56 V
     - 2.16 V
     - 1.39 V
     - 0.77 V
   * - fast_hot
     - 2.56 V
     - 2.15 V
     - 1.53 V
     - 0.63 V

Neither aim is met (falling within 2.3 to 2.7 V, rising above it by a clear hysteresis and at
most 2.95 V). A trip within these bounds needs a reference that holds about 5 % over the four
corners, within the 30 nA that the block may draw at fast_hot.

Failed attempts
~~~~~~~~~~~~~~~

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
(about 20 000 squares of rhigh for 27 MOhm) or a chain of MOS delta-Vgs stages. Neither is
built, and the row stays open.

Open points
-----------

- The VDD_OK thresholds miss their aim (see above), and the reference keeps decaying for
  tens of ms after start-up.
- LOST is fast on a fast VDDD drop, but its threshold on a slow VDDD ramp is still set by
  the reference (0 to 0.17 V rising, 0.60 to 0.77 V falling on a 1 ms ramp), so a slow sag
  leaves the sequencer running where sd_ls takes microseconds (sd_pwr notes, P2).
- The fast path misses a drop over 1 us, one of the dropout cases of the supply review. In a
  deck of our own (sd_por alone, VDDD from its corner value to 0 in 1 us) LOST was still low
  49 us after the drop at tt and slow_cold. The restore current is too large against C6 for
  that slope, and the case is not in the block bench.
