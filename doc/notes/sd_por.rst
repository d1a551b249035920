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

VDD_OK thresholds
-----------------

The ramp figures above overstate the VDD_OK threshold. good_n is held low by a 4 x 4 um MIM
and charged by nA, so on a 1 ms ramp VDD_OK rises late. On slow ramps (0.05 V/ms, after a
1 ms start ramp, in decks of our own with sd_por alone) VDD_OK stayed high down to 1.8 V at
tt, slow_hot and fast_hot, and on a 0.5 V/ms ramp down to 1.4 V it fell at 1.40 to 1.56 V. The lift diode
M37 and the comparator M38 both run deep in weak inversion at the decaying reference current,
so their two drops add up to 0.4 to 0.6 V above VDDD near the trip.

We tried, on sd_por alone and on slow ramps:

- M37 with its bulk on its source, and an lv PMOS as the lift. The lv device dropped only
  0.13 V at tt, and neither moved the falling threshold above 1.8 V.
- Two stacked lift diodes. The rising threshold went to 2.43 to 2.86 V but did not rise at
  slow_cold within 3.0 V, and the falling threshold stayed at 1.8 to 2.1 V.
- An hv NMOS diode as the lift (body effect from the substrate). VDD_OK fell at 2.25 V at
  slow_cold and 1.83 V at fast_hot, and not above 1.8 V at tt and slow_hot.
- A switched PMOS beside M38 for hysteresis. It made no useful difference while the
  comparator itself is set by the reference's decay.

The review of the supply plan moved the aim to a rising threshold near 2.85 to 2.95 V and a
falling threshold within 2.3 to 2.7 V at every corner. Neither aim is met. A threshold from
two threshold voltages above VDDD spreads by about 0.35 V between slow_cold and slow_hot
alone, so the detector needs a reference that has settled and a comparator whose trip does
not follow the reference's current.

The block bench now also ramps VDD down to 1 V and up again at 0.25 V/ms and prints
vdd_ok_fall_v, vdd_ok_rise_slow_v and vdd_ok_hyst_v. ``signoff sim signoff/segue.toml
por_block --corner C`` gave these on the unchanged sd_por (slow_hot and fast_hot not run):

.. list-table::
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
     - 1.33 V
     - 1.32 V

Open points
-----------

- LOST rises late when VDDD falls slowly. The sense node is discharged by the nA sink alone,
  so on a 100 us ramp LOST rises only as VDDD nears 0 V. A fast drop gives LOST high within
  the 500 us window of the testbench.
- The VDD_OK thresholds miss their aim (see above), and the reference keeps decaying for
  tens of ms after start-up.
- LOST is too slow and too low for the sequencer's switched rail (sd_pwr notes, P1 and P2).
