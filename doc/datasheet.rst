segue-drive datasheet
=====================

segue-drive is a duty-cycled driver for the input of a microcontroller's 10-bit SAR ADC, in
IHP SG13G2 on 3.3 V sg13_hv devices. It is an inverting amplifier about VCM with a gain of 1
or 4, selected by a pin. The gain is set by MIM unit capacitors summed on the floating gate
(FG) of a PMOS input pair, and a class-AB output stage drives 5 pF in parallel with 10 kOhm.
The gate is reset to the output on every wake and range change, so no bleed resistor sets
it and the amplifier's offset appears at the output unamplified. A sequencer clocked at
20 MHz runs the reset and the input switches and raises READY when the output may be
sampled. From EN the output settles within 0.1% in 1.16 to 1.37 us over the corners, and
READY follows after a fixed count of clock edges (Pin timing).

Every figure names the run that made it and whether it comes from the core extracted from
its layout, from schematics (xschem leaves with estimated wire loads) or from the
real-number model.

Block diagram
-------------

::

              VDD 3.0 to 3.6 V                                 VDDD 1.08 to 1.32 V
    IREF --> sd_bias --bias--+                   EN -----+
    (10 uA)   (pu)           |                   RANGE --+--> sd_seq (sg13g2_stdcell) --> READY
                             v                   CLK ----+      |
    VIN --+-[A: 1 Cu]--+   +------------ sd_core -----------+   | pu rst cx, six plate switches
          +-[B: 1 Cu]--+   | FG  sd_fc     --> sd_ab        |   v
          +-[C: 2 Cu]--+---+->(-) folded       class-AB     |  9 x sd_ls (1.2 V to 3.3 V)
    VCM --(plates)     |   |  (+)<-VCM cascode  Monticelli  +--> OUT --+-- 5 pF
                       +---+--[Co: 1 Cu]<---------------------+        +-- 10 kOhm to VCM
                           |  [reset switch FG to OUT]      |
                           |  [CS1: 12.7 fF FG to VDD]      |
                           +--------------------------------+
    sd_por: VDD good and VDDD lost detectors     sd_pwr: the sequencer's switched rail

Cu is 400 fF. x1 connects group A to VIN and x4 groups A, B and C. The other groups stay on
the gate with their plates at VCM, so the feedback factor is about 0.17 on both ranges and
the loop is the same at x1 and x4. CS1 takes back the pull of FG's couplings to nodes that
stay still while VCM follows the supply.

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
     - input, driven through 1 kOhm or less. x1: 0.15 V to VDD - 0.15 V. x4: VCM +- (VDD - 0.3)/8
   * - VCM
     - analog
     - mid-supply reference, also the return of the load
   * - OUT
     - analog
     - VCM - G (VIN - VCM), G = 1 or 4
   * - IREF
     - analog
     - 10 uA sunk into a diode-connected NMOS
   * - EN
     - VDDD logic
     - enable, asynchronous
   * - RANGE
     - VDDD logic
     - 0 selects x1, 1 selects x4
   * - CLK
     - VDDD logic
     - 20 MHz sequencer clock
   * - READY
     - VDDD logic
     - high while OUT may be sampled

Operation
---------

EN rising starts a wake. Two rising CLK edges synchronise it, and the second turns the bias
on. From the third edge the gate is held at the output for 16 cycles with every input plate
at VCM and extra Miller capacitance switched in (cx). The reset switch opens at edge 19. At
edge 20 cx is removed and the selected plates leave VCM, and at edge 21 they join VIN, so a
plate is never connected to VIN and VCM at once. READY rises at edge 33 at x1. A wake at x4
takes one cycle more (edge 34), because the sequencer starts from the x1 range and restarts
once.

A change of RANGE drops READY at once, with or without a clock. At the third edge after the
change the selected plates leave VIN, the reset switch closes and cx is switched in, and at
the fourth edge every plate joins VCM. From there the wake's sequence repeats, and READY
rises again 34 edges after the change. A RANGE pulse that no edge sees drops READY only while
it lasts.
EN low, VDD below its threshold or VDDD lost force the off state at once: every plate switch
open, the reset switch closed, the bias and the output stage off, and READY low. The load
then returns OUT to VCM.

::

    edge     0  1  2  3                 19 20 21                 33
    CLK     _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_|‾|_|‾|_ ... _|‾|_|‾|_
    EN      __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    PU      ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    RST_N   ________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
    plates  --------- all at VCM ------------| open |-- selected at VIN --
    READY   ____________________________________________________/‾‾‾‾‾
            <------ 2 ----><--- 16 reset ---><1><1><-- 12 settling -->

    RANGE   ‾‾‾‾‾‾\_______________________________________________________
    READY   ‾‾‾‾‾‾\__________________________________________________/‾‾‾‾
                  <---------------------- 34 edges ----------------->

Pin timing
~~~~~~~~~~

Edges are rising CLK edges, counted from the first one that sees the event as edge 1. The
counts follow from the RTL and are checked exactly by the sequencer's bench around the model
(seq_tb) at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Parameter
     - Value
     - Rests on
   * - EN high to READY
     - 33 edges at x1, 34 at x4, counted from the sequencer's own enable. The electrical
       table gives the time (row ready_after_enable) with the first CLK edge 25 ns after EN.
       Over the EN phase the longest is 1.74 us (slow_cold, x4), when the sequencer's enable
       rises just after an edge.
     - two synchroniser edges, 16 of reset, one of release, one with the plates open and 12
       of settling. A wake at x4 restarts once from x1. The sequencer's enable follows EN
       through sd_pwr by 12 to 35 ns over the corners (wake runs), and the longest time is
       that delay plus 34 cycles.
   * - RANGE change to READY
     - READY low at once, high again after 34 edges
     - two synchroniser edges and the restart edge, then the wake's sequence
   * - RANGE pulse that no edge sees
     - READY low while the pulse lasts, no restart
     - READY's term from the RANGE pin, which can only pull READY low
   * - RANGE pulse that k edges see
     - a full restart, READY high again after 34 + k edges
     - READY is low while the pulse lasts and from the second edge on. When one edge sees
       the pulse, READY is high from its end to the next edge, with OUT still valid.
   * - VIN valid
     - from the edge where the selected plates join VIN: edge 21 at x1 and edge 22 at x4
       (19 and 20 edges after PU rises), edge 22 after a range change
     - the 12 edges of settling before READY start there
   * - EN low time
     - at least 100 ns
     - The RTL needs only its asynchronous clear, which takes no clock. The 100 ns lets the
       sequencer's rail clamp to 0 V and RAIL_OK fall (tens of ns, sd_pwr notes), so that the
       next wake waits for the rail detector. No run has swept the EN low time.
   * - CLK after READY
     - may stop at either level, READY and OUT hold
     - no flop changes once the count has reached its end
   * - CLK for a wake or a range change
     - must run
     - the sequence moves only on CLK edges. With CLK stopped, a RANGE change drops READY
       at once and the restart waits for CLK.

Electrical characteristics
--------------------------

The electrical table is written by ``make datasheet-table`` (tools/datasheet_table.py) from
the whole sign-off run of ``.ci/run`` on a clean clone of commit 013fab6 (8 cores, empty
HOME), which ended SIGNOFF PASS on ``signoff/segue.toml`` and on ``signoff/sd_core.toml``. The
corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDD
     - Temperature
   * - tt
     - typical
     - 3.3 V
     - 1.2 V
     - 27 C
   * - slow_cold
     - ss, passives wcs
     - 3.0 V
     - 1.08 V
     - -40 C
   * - slow_hot
     - ss, passives wcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - fast_hot
     - ff, passives bcs
     - 3.6 V
     - 1.32 V
     - 85 C

Each figure is the worst at that corner over the mismatch samples and conditions of its
row. Gain and offset take 30 fixed-seed mismatch samples at every corner. The noise row is
an estimate from .noise, because ngspice has no periodic noise analysis: the amplify-phase
noise at OUT and the noise of the charge on FG with the reset switch and cx closed, added in
power. The hold row runs at 85 C at every corner.

.. include:: electrical_table.rst

The Source column names the sequencer's form where a row simulates it. wake and function run
sd_seq's synthesised netlist event-driven in Icarus, inside a shell of kit cells that meets
the analog blocks, and function_long, power_down and iq run it as kit-cell transistors. At tt
the two forms give the same wake settling and READY times within 0.1 ns (rows wake_pair_settle
and wake_pair_ready).

In amplify at tt, with OUT at VCM, the iq run of the same CI run draws 147.8 uA from VDD and
7.26 uA from VDDD. The VDDD current is mostly the sequencer's clock, which runs through
amplify, and is not a row.

Model
-----

model/segue_drive.sv is a timed real-number model of the analog part, driven by the
sequencer's outputs. It covers gain with the finite loop gain, two poles with the second one
moving with the output level, a delay for the loop's remaining phase, slew, clipping,
offset, the bias start and the reset's settling (model notes). Its parameters come from
block simulations of the extracted core at each corner by the model bench, which also
compares the model's 1 V step at x4 with the transistors'. The parameters below come from
``make model-params`` on the drawn core with its supply compensation, and the files it
writes (model/params) are the ones the sequencer's bench reads.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - a0, amplifier DC gain
     - 7528
     - 9980
     - 5797
     - 2951
   * - c_a, group A over Co
     - 1.00025
     - 1.00022
     - 1.00025
     - 1.00041
   * - c_b + c_c, groups B and C over Co
     - 3.00039
     - 3.00037
     - 3.00043
     - 3.00086
   * - c_par, FG parasitic over Co
     - 0.577
     - 0.529
     - 0.518
     - 0.639
   * - gbw_hz, amplify (MHz)
     - 26.9
     - 28.3
     - 20.6
     - 26.5
   * - gbw_cx_hz, cx in (MHz)
     - 4.64
     - 4.86
     - 3.56
     - 4.58
   * - second pole at OUT = VCM - 0.5 V, VCM, VCM + 0.5 V (MHz)
     - 21.5, 15.8, 17.1
     - 27.1, 17.9, 19.0
     - 20.9, 15.2, 16.4
     - 17.5, 13.7, 14.8
   * - delay (ns)
     - 2.7
     - 2.6
     - 2.9
     - 2.7
   * - slew, rising and falling (V/us)
     - 28.2, 28.7
     - 25.8, 26.3
     - 24.5, 24.8
     - 31.0, 31.3
   * - clipping, low and high (V)
     - 0.047, 3.265
     - 0.037, 2.970
     - 0.059, 2.957
     - 0.056, 3.560
   * - vos, output offset after release (mV)
     - -0.41
     - -0.28
     - -0.58
     - -0.48
   * - tau_bias, bias start (ns)
     - 157
     - 154
     - 169
     - 160
   * - 1 V step at x4, model (ns)
     - 164.1
     - 152.4
     - 203.6
     - 173.1
   * - 1 V step at x4, extracted transistors (ns)
     - 158.3
     - 162.2
     - 226.2
     - 168.7
   * - model against transistors
     - +3.7%
     - -6.0%
     - -10.0%
     - +2.6%

The step times are the slower of the two edges. vos is the nominal core's; the offset over
mismatch is in the electrical table.

Conditions of use
-----------------

- CLK is stopped and the IREF source is off while EN is low. Both start at the EN edge.
- CLK runs at 20 MHz at most. The reset and settling counts are sized for the bias start and
  the settling at 20 MHz. A slower clock lengthens both and delays READY in proportion. Every
  bench runs CLK at 20 MHz, and no slower clock was simulated.
- The IREF pin, its wiring and the source must not exceed 2 pF, because the bias settles
  from the reference current itself.
- The VCM source impedance must stay at or below 10 Ohm with 100 pF at the pin. The load
  current returns through VCM, so a source impedance R moves the pin by R (OUT - VCM) / 10 kOhm.
  The gain and swing figures are referred to the VCM pin, because every bench takes the ideal
  output from v(VCM) at the pin. Against the VCM source the gain reads larger by about
  (1 + G) R / 10 kOhm, which is 0.5% at x4 and 0.2% at x1 with 10 Ohm. With the electrical
  table's worst gain error, 0.315% in magnitude, the gain against the source stays within 0.5%
  for R up to about 3.7 Ohm at x4 and 9 Ohm at x1. These two values are derived, not
  simulated.
- VIN must be driven through 1 kOhm or less, the source of every bench, and every wake, READY
  and step figure assumes it. At x4 the selected plates (four 400 fF units with their
  parasitics) join VIN 12 cycles before READY and charge from the source, so a source of tens
  of kOhm delays OUT's settling past READY.
- The gate holds its charge only between resets, and OUT drifts by leakage into FG. A new
  wake or range change must follow the last one within the time below. It comes from the
  hold bench at 85 C with OUT near each end of its swing (the CI run named under Electrical
  characteristics, every corner, extracted core), taking the worse end and a drift linear in
  time. The slow corners differ
  only in temperature, so at 85 C they give one figure.

  =========================  ===============  ====================  =======================
  Corner                     Drift in 1 ms    OUT within 1 mV       OUT within VDD/2048
  =========================  ===============  ====================  =======================
  tt                         -2.62 mV         0.38 ms               0.61 ms
  slow_cold, slow_hot        -1.96 mV         0.51 ms               0.75 ms
  fast_hot                   -4.68 mV         0.21 ms               0.38 ms
  =========================  ===============  ====================  =======================

  Below 85 C the leakage, and so the drift, is smaller.
- EN is ignored while VDD is low or VDDD is absent. The thresholds below are read on slow
  ramps (VDD at 0.25 V/ms, VDDD over 1 ms from its corner value), at the four corners on
  nominal devices (por_block) and over 30 mismatch samples at ff and at ss, each at 85 C and
  -40 C, with VDD at 3.0 V and VDDD at 1.08 V (``make por-spread``). Every sample of the row
  detector_at_minimum wakes when both supplies rise together to 3.0 V and 1.08 V.

  ==========================  ==================  =========================  ============
  Threshold                   Four corners        Over mismatch              Sigma
  ==========================  ==================  =========================  ============
  VDD good (VDD_OK rises)     2.63 to 2.78 V      2.55 to 2.87 V             40 to 41 mV
  VDD bad (VDD_OK falls)      2.38 to 2.47 V      2.32 to 2.54 V             32 to 33 mV
  VDDD good (LOST falls)      0.89 to 1.00 V      0.87 to 1.03 V             13 mV
  VDDD lost (LOST rises)      0.81 to 0.92 V      0.79 to 0.97 V             14 to 16 mV
  ==========================  ==================  =========================  ============

  While VDDD is lost, READY is held low from the VDD domain, and it rises again only after a
  full reset. After a power-up with VDDD absent, the detector holds LOST for a few hundred us
  once VDDD arrives. After a power-up with VDDD present VDD_OK is high by 2.8 ms from the
  start of a 10 us or 1 ms VDD ramp (startup, four corners). No bench times its rise, which
  at tt and the slow corners comes only after a 1 ms ramp has ended (por_block), and EN is
  ignored until then.
- A change of VDD within 3.0 to 3.6 V while READY is high moves OUT by at most 2.2 mV
  (core_supply_block, fast_hot, extracted core). A wake or range change after the supply
  has settled removes it.

Curves
------

All curves are made by ``make datasheet-plots`` at tt on the extracted core with its supply
compensation, with sd_ls, sd_por, sd_pwr and the sequencer's kit cells from their
schematics. The wake curve was made before the wake bench ran the sequencer event-driven,
and was not made again. Its settling differs from the event-driven run by under 1 ns.

Wake from EN at x1 and x4, with the 0.1% band and READY (wake bench):

.. image:: wake_tt.png

The 1 V output step at x4, both edges, with the 1 mV band (step bench):

.. image:: step_tt.png

Loop gain and phase in amplify at x1 and x4, with the phase margin (loop bench):

.. image:: loop_tt.png

Output noise density at x4 in amplify (noise bench, .noise):

.. image:: noise_tt.png

The held output over 1 ms at 85 C, with OUT near each end of the swing (hold bench):

.. image:: hold_tt.png

The drawn core, sd_core (``make layout-png``), with the capacitor array and its dummy ring
at the top, and the routed sequencer through OpenROAD (``make flow-png``):

.. image:: sd_core_layout.png

.. image:: sd_seq_routed.png
