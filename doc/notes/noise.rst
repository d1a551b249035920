Output noise estimate
=====================

ngspice has no periodic noise analysis, so the noise row is an estimate from two .noise runs
of the noise bench at x4. The amplify term is the noise at OUT with the plates on VIN, from
100 Hz to 1 GHz. The reset term is the noise, with the reset switch and cx closed, of the
charge that release leaves on FG, divided by Co. The two are summed in power.

The charge on FG is

   Q / Co = (Ctot/Co) v(FG) - v(FB) - v(plate_a) - v(plate_b) - 2 v(plate_c)

in units of Cu, with the FG shield and the input pair's gate capacitance left out. Ctot/Co
is read from an AC run, from VCM to the output with every plate on VIN.

Margin before layout
--------------------

The drawn FG adds capacitance and so raises the noise gain, and we wanted the schematic's
worst corner at 0.54 mV or less before drawing. With the first probe, (Ctot/Co) v(FG) - v(FB),
fast_hot read 0.582 mV (amplify 0.316 mV, reset 0.489 mV).

Runs of the noise bench at fast_hot, one at a time with `signoff sim`:

.. list-table::
   :header-rows: 1

   * - Change
     - Reset term
     - Total
   * - none (first probe)
     - 0.489 mV
     - 0.582 mV
   * - cx capacitors 1.5 times larger (first probe)
     -
     - 0.565 mV
   * - cx capacitors 2 times larger (first probe)
     - 0.458 mV
     - 0.557 mV
   * - probe with the plate voltages, cx as drawn
     - 0.385 mV
     - 0.498 mV

Doubling cx halves the amplifier's share of the reset term, so the part that did not move
(about 0.42 mV) came from elsewhere. Its spectrum held 12 nV/rtHz at 300 MHz, far above the
reset loop. That is the thermal noise of the plate switches. It moves the plates, and FG
follows through the input units, but no charge reaches FG that way, because FG's only
conductive path is the reset switch. The first probe read v(FG) alone and counted that
motion as charge. The term that was cut is therefore the plate switches' noise, which the
first probe counted and the charge does not hold. The circuit is unchanged and cx keeps its
3 pF.

The fast_hot figure is now 0.498 mV and slow_hot 0.453 mV. The leftover error of the probe
is the FG shield (60 fF of about 2.1 pF), which makes the reset term read about 3% low.
