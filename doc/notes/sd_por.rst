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

Open points
-----------

- LOST rises late when VDDD falls slowly. The sense node is discharged by the nA sink alone,
  so on a 100 us ramp LOST rises only as VDDD nears 0 V. A fast drop gives LOST high within
  the 500 us window of the testbench.
- The thresholds were read from ramps (1 ms for VDD, 100 us for VDDD), not from a static
  sweep, and the VDD_OK threshold at slow_cold (2.90 V) is above the 2.3 to 2.7 V aim.
- There is no hysteresis yet.
