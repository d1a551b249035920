Real-number model
=================

Design
------

model/segue_drive.sv (module segue_drive_analog) models the analog part of segue-drive in
real numbers on a fixed time step of 0.1 ns. It is driven by the sequencer's outputs (pu,
rst_n, cx_n and the six plate switches) as the transistors are, and takes VIN and VCM as
reals. One short block a step covers each effect:

- Bias start. pu low clears the bias at once, and pu high lets it rise to 1 with the time
  constant tau_bias. GBW, slew and the output stage's drive scale with it, and with no bias
  the load returns OUT to VCM in 50 ns.
- Plates. A plate follows VIN or VCM through its closed switch and keeps its voltage while
  both are open.
- Floating gate. While rst_n is low FG equals OUT and its charge is set. Once the switch
  opens the charge is kept, and FG is the charge-weighted sum of the plates, OUT and the
  parasitic to VCM, in units of Co.
- Excess phase. The amplifier sees FG - VCM - vos through a delay, which stands for the loop's
  phase beyond its second pole.
- First stage. An integrator at the unity-gain frequency gbw_hz with a DC gain a0, limited
  to the slew rates. With cx switched in the GBW is gbw_cx_hz and the slew falls in the same
  ratio.
- Clipping at out_low and out_high.
- Output stage. The second pole follows OUT, at f2_hz with OUT at VCM and at f2_low_hz and
  f2_high_hz 0.5 V below and above it, interpolated between and held beyond. The class-AB
  stage's current grows with the load current, and its pole with it. This stage moves by
  its exact exponential, because a pole far above the crossing would make a forward Euler
  step unstable.

After a reset and release OUT settles to VCM + vos - G (VIN - VCM) with G = c_a at x1 and
c_a + c_b + c_c at x4, reduced by the loop gain a0 / (1 + c_a + c_b + c_c + c_par). The
offset vos is taken after release, so it contains the reset's charge injection.

The model reads its 17 parameters from the file named by the plusarg +model_params and stops
on a missing, unknown or unreadable one, and on a time constant too short for the step.

Parameters
----------

The command bench ``model`` (benches/model/model_bench.py) lists sd_core and sd_ls as its
cells and simulates, at the corner it is run at, with signoff's models and netlist:

.. list-table::
   :header-rows: 1

   * - Deck
     - Parameters
   * - model_loop.sp (AC, x4, Tian probe between AO and FB)
     - a0 from the loop gain at 10 Hz over the feedback factor at 100 kHz; gbw_hz, f2_hz and
       delay by a least-squares fit of log magnitude and phase from a third to three times
       the crossing; f2_low_hz and f2_high_hz by the same fit with OUT held 0.5 V below and
       above VCM (a DC source in series with the 1 TH DC element), searched from a tenth to
       ten times f2_hz and held at the top where the pole lies beyond it; gbw_cx_hz from the
       crossing with cx in
   * - gain.sp at x1 and x4
     - c_a and c_a + c_b + c_c, from the closed-loop gains with the loop gain taken off; B and C
       are split 1 to 2 as drawn, since they always switch together
   * - model_slew.sp (x1)
     - slew_rise and slew_fall, the steepest 10 ns of a 0.3 V to VDD - 0.3 V swing; out_low and
       out_high with VIN at VDD and at 0 V
   * - model_start.sp (x4, VIN = VCM)
     - tau_bias from the time after pu at which I(VDD) stays within 5% of its final value,
       over three; vos from OUT - VCM after release
   * - step.sp
     - the transistors' 1 V step at x4

It writes the parameters to model_params.txt, runs the model in Icarus on the step bench's
pattern (benches/model/step_tb.sv), measures both edges of both steps with the step bench's
band and windows, and prints ``settle_ns`` (the model's slower edge) and ``settle_err_pct``,
the model's slower edge against the transistors' slower edge. Row model_agreement holds it
within 15%, and the project's row model_step holds ``settle_ns`` to the step limit of 500 ns.
Both edges of both are printed as well. A failed simulation, a missing output file or a fit
that ends at the edge of its search stops the bench with an error.

``make model-params`` runs the bench at the four corners and copies each parameter file to
model/params/CORNER.txt, where the sequencer's bench reads it. The files in the repository
come from that target on the drawn core with its supply compensation (extracted sd_core,
sd_ls from its schematic), and the datasheet's Model section gives their values and the
settling figures. The transistors' edges from that run, OUT falling and then rising, are
141.1 and 158.3 ns (tt), 162.2 and 119.7 ns (slow_cold), 226.2 and 201.5 ns (slow_hot) and
158.0 and 168.7 ns (fast_hot). The model's are 134.9 and 164.1, 130.1 and 152.4, 203.6 and
174.3, and 165.5 and 173.1 ns.

The rows compare the slower edges, as the step row's worst and the datasheet's settling time
do. Edge by edge the model agrees within 13.5% except at slow_cold. There the transistors'
rising edge settles in 119.7 ns, because its overshoot peaks just inside the 1 mV band, and
their falling edge in 162.2 ns, while the model reads +27.3% and -19.8% on the two edges. A settling time to 0.1% jumps
when an overshoot of about 1 mV crosses the band, so edge by edge agreement would ask the
model for the transistors' overshoot to within a few tenths of a millivolt.

Each run of the bench takes about 2.2 CPU-minutes, most of it the transistor step (50 s) and
the two gain decks.

Fits that missed
----------------

Three fits of the loop were tried, each run with ``signoff sim signoff/segue.toml model``
at the four corners on the drawn core before the supply compensation:

1. Two poles, the second set from the phase margin at the crossing (f2 = fc tan PM). The
   model overshot by about 1.5%, where the transistors' step barely overshoots, and read
   +27% (tt, OUT falling) and +41.5% (slow_cold, OUT rising) edge by edge. The measured loop
   has more phase than one pole gives above the crossing and less magnitude loss, so a pole
   fitted to the phase lies too low. The step computed from the measured loop gain alone
   (an inverse transform of T/(1 + T)) settled in 150 ns at tt against 168 ns for the
   two-pole fit.
2. Two poles and a delay, fitted over a third to three times the crossing. tt, slow_cold
   and fast_hot agreed within 5% on the slower edge, but
   slow_hot read -31% (153.5 ns against 223.1 ns). The slow_hot transistors settle with a
   clean exponential tail, slower than their own small-signal loop at OUT = VCM predicts.
3. The same fit with OUT held 0.5 V either side of VCM, where the step's edges settle. There
   the second pole lies 6 to 50% higher, because the class-AB stage carries the 50 uA of
   the load, and the linear step from those loops (175 and 199 ns at slow_hot) explains most
   of the slow tail. The model interpolates the pole on OUT, and all four corners agree
   within 10.3% on the slower edge. This is the fit in use.

The planted fault miller_cap_copied (Miller capacitors five times too large) put the second
pole 27 to 43 times above its crossing and the delay at 10.8 to 14.1 ns. The search was
widened to 100 times the crossing and 20 ns of delay for it. In the first CI run with the
fault, the pole with OUT 0.5 V below VCM left every range at slow_cold and slow_hot, so the
bench stopped there with an error, which signoff counts as no catch. The side poles are now
searched about f2_hz and held at ten times it, and the output stage moves by its exact
exponential, since such a pole (407 MHz) is too fast for a forward Euler step of 0.1 ns.

Planted fault
-------------

tests/faults/miller_cap_copied.patch draws the two Miller capacitors of sd_ab at the size of
the cx capacitors beside them (3 pF in place of 0.6 pF). With ``signoff sim`` at tt on the
patched and rebuilt copy the loop stays stable (84 degrees), gbw_hz falls to 5.6 MHz and the
slew to 5.7 V/us. Fitted again on the fault's runs from the first CI run, the model settles
in 1016, 971, 1303 and 1029 ns at tt, slow_cold, slow_hot and fast_hot, within 0.75% of the
transistors (1022, 979, 1307 and 1036 ns). model_agreement still holds and model_step fails
at every corner, so the model carries the fault.
