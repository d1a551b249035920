segue-drive datasheet
=====================

segue-drive drives the input of a 10-bit SAR ADC from a 3.3 V supply in IHP SG13G2. It is
an inverting amplifier about VCM with a gain of 1 or 4, set by MIM unit capacitors summed on
the floating gate of a PMOS input pair. The gate is reset to the output on every wake and
range change, so the amplifier needs no bleed resistor and its offset appears at the output
unamplified. A sequencer clocked at 20 MHz runs the reset, the input switches and READY.

Every figure here names the run that made it, and whether it comes from the core extracted
from its layout or from schematics (leaf netlists from xschem with estimated wire loads).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Domain
     - Function
   * - VDD, VSS
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - 1.08 to 1.32 V
     - sequencer and level-shifter inputs
   * - VIN
     - analog
     - input. x1: 0.15 V to VDD - 0.15 V. x4: VCM +- (VDD - 0.3)/8
   * - VCM
     - analog
     - mid-supply reference, also the return of the load
   * - OUT
     - analog
     - VCM - G (VIN - VCM), G = 1 or 4, into 5 pF parallel 10 kOhm to VCM
   * - IREF
     - analog
     - 10 uA into a diode-connected NMOS
   * - EN, RANGE, CLK
     - VDDD logic
     - enable (asynchronous), range (0 = x1, 1 = x4), 20 MHz clock
   * - READY
     - VDDD logic
     - high while OUT may be sampled

Operation
---------

EN rising starts a wake. After two clock edges of synchronisation the bias turns on and the
gate is held at the output for 16 cycles with every input plate at VCM. The reset switch
then opens, and one cycle later the extra Miller capacitance is removed and the selected
plates leave VCM. They join VIN one cycle after that (break before make), and READY rises 12
cycles later, about 33 cycles after EN. A change of RANGE drops READY at once, with or
without a clock, and the wake sequence repeats with the new range. EN low, or a supply out
of range, opens every plate switch, turns the bias off and holds the reset switch closed.

Conditions of use
-----------------

- CLK is stopped and the IREF source is off while EN is low. Both start at the EN edge.
- The IREF pin, its wiring and the source must not exceed 2 pF, because the bias settles from
  the reference current itself.
- The VCM source impedance must stay at or below 10 Ohm with 100 pF at the pin. The load
  current returns through VCM.
- The gate holds its charge only between resets, and OUT falls by leakage into FG. A new
  wake or range change must follow the last one within the time below, at 85 C. It comes
  from the hold bench at both ends of the output swing on the extracted core (``signoff sim
  signoff/segue.toml hold``, every corner at 85 C), at the worse end:

  =========  ===============  ====================  =======================
  Corner     Drift in 1 ms    OUT within 1 mV       OUT within VDD/2048
  =========  ===============  ====================  =======================
  tt         -2.67 mV         0.38 ms               0.60 ms
  slow       -1.99 mV         0.51 ms               0.74 ms
  fast_hot   -4.76 mV         0.21 ms               0.37 ms
  =========  ===============  ====================  =======================

  The hold bench runs at 85 C at every corner, so slow_cold and slow_hot give one figure.
  Below 85 C the leakage, and so the drift, is smaller.
- EN is ignored while VDD is low or VDDD is absent. VDD is read good above 2.66 to 2.86 V
  and bad below 2.41 to 2.55 V, and VDDD is read lost below 0.85 to 0.94 V and good again
  above 0.95 to 1.03 V, over the four corners on slow ramps (por_block). While VDDD is lost,
  READY is held low from the VDD domain, also while VDDD ramps back through the levels at
  which its own gates cannot switch, and it rises again only after a full reset. After a
  power-up with VDDD absent, the detector holds LOST for a few hundred us once VDDD arrives.

Characteristics
---------------

The table of results with the runs that made them is in the README, and the sign-off
tables are written to build/signoff/segue/spec/table.md by ``make check``. The main curve
is OUT and READY through a wake at x1 and a range change to x4 (func_tt.png).

.. image:: func_tt.png
