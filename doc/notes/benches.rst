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

Whole-circuit transients stopped with 'timestep too small' at rising CLK edges, where the
sequencer's flops switch, at times that moved with small edits. The operating point in
power-down also failed until every node had 1e12 Ohm to ground (rshunt). Each failure came
about 0.7 ns into a clock edge, with every node inside its rails, so it is the solver and not
the circuit. Slower clock edges (5 ns), reltol = 1e-3, trtol = 1, maxord = 2, a larger gmin or
itl4, cshunt and the KLU solver each let some runs finish and not others. A maximum step of
0.2 ns let the function run finish under gear and under trap, so every whole-circuit deck now
holds the step to 0.2 ns, at about 160 s of CPU a simulated microsecond.
