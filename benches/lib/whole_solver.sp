* Solver settings of the whole-circuit benches

* A node that floats in power-down stalls the operating point, so every node gets 1e12 Ohm to
* ground. It adds about 2 pA a node at mid-supply, a few nA at most to the supply currents.
.option rshunt=1e12

* Near the middle of a rising CLK edge the Newton iteration in the sequencer's flops can fail
* at every step size, and the run stops with 'timestep too small'. The gate tunnelling current
* of the lv NMOS is needed for it. The default chgtol (10 fC) is above the gate charge of a
* minimum device (about 1 fC), so those charges escape the step control. At 1e-16 they are
* held, and the edge is crossed in shorter steps. 1e-15 and a larger trtol each brought the
* stop back in some runs.
.option chgtol=1e-16
* (Integration note, to be dropped at the merge: gear with chgtol = 1e-16 finished the two
* runs that stopped with the switched rail, ipd at fast_hot past 275 ns and wake at slow_cold
* past 650.9 ns, while maxord = 1 stopped ipd at fast_hot at 275 ns. Main keeps this file.)
