Amplifier design notes
======================

The amplifier is a PMOS-input folded cascode (sd_fc) into a Monticelli class-AB output
(sd_ab), biased from IREF by sd_bias. The figures below come from scratch decks at tt
unless a bench is named.

Input pair in strong inversion
------------------------------

With the input devices at 40/2 um (80 um2) and 20 uA each, gm was 137 uS (gm/Id of 7), so
the amplify loop crossed at 1.5 MHz against the 4 MHz planned. The hv PMOS is still in
strong inversion at W/L = 20. We kept the 80 um2 for matching and reshaped it to
80/1 um, which gave 244 uS. The Miller capacitors then came down to 0.6 pF each, and the
loop crossed at 4.4 MHz.

PMOS cascode in triode at rest
------------------------------

With the top sources at 16/4 um and VBPC from a 1/8 um diode, the source of the output-side
cascode sat at 2.60 V while PG rested at 2.55 V, so that cascode had 50 mV across it.
The top sources now use L = 2 um, VBPC comes from a 1/2 um diode (1.45 V below VDD), and
the output NMOS is 10 um wide so that NG rests at 0.81 V. Every cascode then keeps 0.3 V
or more at rest.

Floating cx plates
------------------

The plates of the cx capacitors on the switch side had no DC path while cx was open, so the
operating point of every amplify bench failed and ngspice fell back to a transient
operating point with the loop's DC inductor open. Small transmission gates now hold those
plates at AO while cx is open. This also leaves no charge on the capacitors before they
are switched in.

Floating class-AB pair in power-down
------------------------------------

The first ipd run at tt and 85 C read 12 uA, decaying slowly. In power-down PG is clamped to
VDD and NG to VSS, but the gates of the floating class-AB pair were only left to discharge
through their diode stacks, so the pair conducted from one clamp to the other. Both gates
are now pulled to their off rails by pu.

Offset
------

The reset leaves the amplifier's offset at the output, so the offset row sees the input-referred
offset of sd_fc plus the reset switch's injection. With the sinks at 16/4 um and the top sources
at 16/2 um, the extracted core read -4.24 to +2.01 mV at slow_hot (sigma 1.43 mV, sample 5
outside the 4 mV limit).

The folded cascode's currents give

   Vos = dVth(M1, M2) + (gm3/gm1) dVth(M3, M4) + (gm7/gm1) dVth(M7, M8)

plus smaller current-factor and length terms. The operating point at slow_hot gives
gm1 = 211 uS, gm3 = 152 uS and gm7 = 81 uS, and the ratios stay within 0.70 to 0.73 and
0.37 to 0.38 at every corner. With the kit's delvto sigma (7 mV um for NMOS and 4.5 mV um
for PMOS, over sqrt(W L)) the pair gives 0.71 mV, the sinks 0.89 mV and the top sources
0.43 mV. A Vth term of a current source referred to the input falls as 1/L at a fixed W/L and
current, because gm stays and sqrt(W L) grows with L.

We checked the split with the 30 draws of the offset bench at slow_hot, rerun from a copy of
the extracted netlist in which the kit's `mm_ok=0` instance parameter held every device but one
group at its nominal. Held off this way the draws are not the same as in the full run, so only
the spreads compare:

=====================================  ===============
Group with mismatch                    sigma (mV)
=====================================  ===============
input pair (M1, M2)                    0.80
sinks (M3, M4)                         0.91
top sources (M7, M8)                   0.45
every other device and capacitor       0.08
=====================================  ===============

The pair's figure includes the term of the 3 nm length draw, which the layout makes smaller by
drawing every finger as its own device. The sinks dominate, and the pair cannot grow without
adding to the FG capacitance, so both current sources were lengthened at the same W/L, which
keeps their saturation voltages and the headroom at slow_cold.

Attempts, each on the extracted core with
`signoff sim signoff/segue.toml offset --corner C`, 30 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Sinks (W/L, um)
     - Top sources (W/L, um)
     - Offset range (mV), sigma
     - Phase margin, loop and loop_reset (deg)
   * - 16/4
     - 16/2
     - slow_hot -4.24 to +2.01, sigma 1.43
     - 72.4 (fast_hot, x1), 63.1 (slow_cold)
   * - 32/8
     - 32/4
     - tt -2.31 to +1.73 (0.85), slow_cold -2.17 to +1.81 (0.83), slow_hot -2.48 to +1.49
       (0.84), fast_hot -2.38 to +1.75 (0.86)
     - 66.2 (fast_hot, x1), 58.1 (slow_cold)
   * - 32/8
     - 24/3
     - tt -2.26 to +1.88 (1.05), slow_cold -2.22 to +1.90 (1.03), slow_hot -2.46 to +1.71
       (1.05), fast_hot -2.24 to +1.93 (1.07)
     - 69.5 (fast_hot, x1), 60.7 (slow_cold)

Both resized attempts meet the row at every corner with the same worst sample, near
-2.5 mV. The gate area of the top sources at 32/4 um is four times the first, and the pole of
the mirror at X took 6 degrees of phase margin in amplify and 5 in reset, where lengthening the
sinks alone to 32/8 um costs 0.3 degrees. Top sources of 24/3 um give back half of that phase,
but their draws spread wider (sigma 1.03 to 1.07 mV against the 0.86 mV that the hand figures
predict). A sigma from 30 samples is known to about 13 %, and every device of the extracted core
takes its own draws, so a new layout changes the sample set. We kept 32/8 um sinks and 32/4 um
top sources. Over the four corners the phase margin is 66.2 degrees or more in amplify
(limit 55) and 57.0 degrees or more in reset (limit 45). At tt the loop lost 8 degrees
(76.0 to 67.7 at x1).

Sinks of 48/12 um with the top sources left at 16/2 um were tried as a way to cut the offset
without the mirror pole (71.4 and 62.2 degrees). They widen their row, so every track to the
spines grows, and FG carried 103 fF of wiring against 90 fF, which adds to the gain error and
the noise gain. We did not run the offset bench on them.

The phase margins above come from `signoff sim signoff/segue.toml loop --corner
fast_hot,slow_cold` and `loop_reset --corner slow_cold` on each extracted core. At slow_cold
the sinks keep 0.46 V across them against a saturation voltage of 0.34 V, as before, and the
sink current moves from 40.1 to 40.4 uA because the mirror's diode (4/4 um) is now shorter than
the sinks.

Single benches on the extracted core with the sizes kept, each run with `signoff sim
signoff/segue.toml BENCH --corner C`:

==========  ===========  ===============================
Bench       Corner       Result
==========  ===========  ===============================
gain        tt           -0.255 % (x1), -0.263 % (x4)
gain        slow_cold    -0.221 % (x1), -0.227 % (x4)
gain        slow_hot     -0.250 % (x1), -0.256 % (x4)
gain        fast_hot     -0.372 % (x1), -0.389 % (x4)
swing       tt           -0.261 % worst (x4)
swing       slow_cold    -0.235 % worst (x4)
swing       slow_hot     -0.261 % worst (x4)
swing       fast_hot     -0.356 % worst (x4)
step        tt           136 and 158 ns
step        slow_cold    120 and 160 ns
step        slow_hot     195 and 218 ns
step        fast_hot     162 and 165 ns
loop        tt           67.7 deg (x1), 69.3 deg (x4)
loop        slow_cold    68.4 deg (x1), 70.3 deg (x4)
loop        slow_hot     71.2 deg (x1), 72.7 deg (x4)
loop        fast_hot     66.2 deg (x1), 67.6 deg (x4)
loop_reset  tt           58.3 deg
loop_reset  slow_cold    58.1 deg
loop_reset  slow_hot     61.3 deg
loop_reset  fast_hot     57.0 deg
noise       tt           0.438 mV
noise       slow_cold    0.372 mV
noise       slow_hot     0.454 mV
noise       fast_hot     0.503 mV
iq          tt           147.7 uA
==========  ===========  ===============================

The noise fell from 0.567 mV, most likely because the larger current sources add less flicker
noise.
`signoff run signoff/sd_core.toml` ends SIGNOFF PASS, with core_gain from -0.191 % to
-0.349 % (fast_hot, x4), against -0.382 % before, since the longer devices raise the gain.

Held output against VDD
-----------------------

After a reset FG keeps its charge, so the held output follows every capacitance from FG to a
node that does not move with VCM. With VCM at VDD/2, a capacitance C from FG to a node held
against VSS moves OUT - VCM by +C/(2 Co) per volt of VDD, and one to a node on VDD moves it by
the same amount with the opposite sign. The input pair's n-well was on VDD. At tt its gate-bulk
capacitance (6.2 fF a 10 um finger, 49 fF for M1) coupled FG to VDD, and the body effect made
the tail, and with it the gate-source capacitance, move by 0.64 V per volt of VDD against 0.5 V
for VCM. Together they moved OUT by about -0.09 V per volt of VDD. M1 and M2 now have their
bulk on the tail, in a well of their own, and the tail follows FG. Moving the well also took
FG's wiring over it from VDD to the tail, which left 19.5 fF from FG to the substrate
unbalanced, so FG now has VCM shields under its tracks, its spine and the gaps of the capacitor
array (layout notes).

The block bench core_supply_block resets and releases the core at one VDD with VIN = VCM =
VDD/2, ramps VDD to another within 2 us, and prints the change of OUT - VCM. Shifts in mV on
the extracted core, each from `signoff sim signoff/segue.toml core_supply_block --corner C`,
x4 (x1 is within 0.03 mV of it in every case):

==========================  =======  =======  ========
Core, corner                3.0 to   3.6 to   2.7 to
                            3.6 V    3.0 V    3.0 V
==========================  =======  =======  ========
well on VDD, tt             -55.5    +56.2    -28.8
well on tail, tt            +9.9     -9.2     +5.0
well on tail, slow_cold     +9.0     -8.4     +4.5
well on tail, slow_hot      +8.9     -8.3     +4.5
well on tail, fast_hot      +11.0    -10.3    +5.6
==========================  =======  =======  ========

With the bulk and the shields alone the shift reached 11.0 mV (fast_hot) against the 4 mV aim. A
scratch AC deck at tt, with FG held for the operating point by 1 TH to FB, gives the slope of
the held output as +15.9 mV per volt of VDD, made up as follows:

- FG to VSS in the extraction, 6.8 fF, about +8.5 mV/V. Most of it is the MIM top plates'
  perimeter term, which the extraction gives to the substrate even with metal beneath (layout
  notes). With that capacitor removed from the netlist the slope is +7.5 mV/V.
- The pair's gate-drain capacitance to f1, which the NMOS cascode holds against VSS: 0.52 fF of
  overlap a finger (4.2 fF for M1) and 2.4 fF of contact and poly fringe in the extraction,
  about +8 mV/V.
- Small couplings to the bias lines, PG, the reset drives and VDD, about -0.5 mV/V in all.

The schematic core without wire loads (`signoff sim signoff/segue.toml core_supply_block
--corner tt --schematic`) reads +9.4 mV, -9.1 mV and +4.7 mV for the three cases at x4. There
the models run with their pre-layout estimate, which gives M1 13.6 fF of gate-drain overlap
against 4.2 fF for the extracted fingers, and the same AC deck gives +15.5 mV/V. Without the
reset switch it gives +15.9 mV/V, and 13.6 fF to f1 alone accounts for about +16.5 mV/V.

The pair's own gate-drain term is therefore worth 5 to 10 mV over 3.0 to 3.6 V, depending on
which estimate of its capacitance holds, and the aim needs a change beyond the bulk and the
shields.

Both terms tie FG to nodes that stay still while VCM follows VDD/2, so a capacitor from FG to
VDD of the same size pulls the other way, and it does so at every frequency where the terms
are capacitive. With +15.9 mV/V the equivalent capacitance is 2 x 0.0159 x 400 fF = 12.7 fF.
An ideal 12.7 fF added to the bench (scratch deck, x4, 3.0 to 3.6 V) brought the shift to
+0.17 mV at tt and +0.24 mV at fast_hot. sd_capnet now has CS1, a 2.86 um square cap_cmim
from FG to VDD (12.7 fF), drawn as the last row of sd_core, where its top plate joins the
array's FG track. DRC and LVS pass. Shifts in mV on the extracted core with CS1, each from
`signoff sim signoff/segue.toml core_supply_block --corner C`:

==========  =======  =======  ========
Corner      3.0 to   3.6 to   2.7 to
            3.6 V    3.0 V    3.0 V
==========  =======  =======  ========
tt          +0.99    -0.98    +0.43
slow_cold   +0.02    -0.02    -0.06
slow_hot    -0.07    +0.05    -0.13
fast_hot    +2.17    -2.20    +1.01
==========  =======  =======  ========

x1 is within 0.01 mV of x4. The worst, 2.2 mV at fast_hot, is within the 4 mV aim, and the
rest at fast_hot comes from the MIM's own spread (cap corner bcs) and the new FG wiring. The
gain at fast_hot, x1, reads -0.150% as before (`signoff sim signoff/segue.toml gain --corner
fast_hot --samples 0 --at x4=0`).

With the bulk tie and the shields the other rows still hold on the extracted core (each with
`signoff sim signoff/segue.toml BENCH --corner C`):

==========  ===========  ===============================
Bench       Corner       Result
==========  ===========  ===============================
gain        tt           -0.280 % (x1), -0.286 % (x4)
gain        fast_hot     -0.403 % (x1), -0.408 % (x4)
swing       tt           -0.301 % worst (x4)
swing       fast_hot     -0.382 % worst (x4)
step        tt           135 and 157 ns
step        slow_hot     199 and 220 ns
loop        tt           67.6 deg (x1), 69.2 deg (x4)
loop        fast_hot     66.3 deg (x1), 67.7 deg (x4)
loop_reset  tt           58.7 deg
loop_reset  fast_hot     57.7 deg
noise       tt           0.428 mV
noise       fast_hot     0.492 mV
offset      tt           -1.76 to +1.98 mV, 30 samples
offset      slow_cold    -1.63 to +2.03 mV, 30 samples
offset      slow_hot     -2.01 to +1.77 mV, 30 samples
offset      fast_hot     -1.79 to +2.00 mV, 30 samples
iq          tt           147.8 uA
==========  ===========  ===============================

Gain error
----------

The gain row takes 30 fixed-seed samples at every corner, because the gain is a capacitor
ratio. On the extracted core with the units' couplings to FG matched (sd_core layout notes),
``signoff sim signoff/segue.toml gain`` reads, in %:

=========  ===================================  ===================================
Corner     x1, 30 samples (sigma)               x4, 30 samples (sigma)
=========  ===================================  ===================================
tt         -0.166 to +0.095 (0.067)             -0.154 to +0.042 (0.055)
slow_cold  -0.149 to +0.111 (0.067)             -0.136 to +0.060 (0.055)
slow_hot   -0.190 to +0.076 (0.068)             -0.175 to +0.024 (0.057)
fast_hot   -0.282 to -0.000 (0.073)             -0.262 to -0.039 (0.064)
=========  ===================================  ===================================

The nominal core reads -0.052 % at tt and -0.152 % at fast_hot (x1). Before the couplings
were matched the worst samples were -0.532 % (x1) and -0.509 % (x4) at fast_hot. The spread
is the MIM mismatch of the kit, about 0.06 % a unit, and does not change with the layout.

With the supply compensation CS1 in the core, the CI run of 0a86f47 reads -0.315 to +0.253 %
over the same 30 samples a corner, with a sigma of 0.097 % at x1 and 0.073 % at x4 at every
corner, and nominal means of -0.036 % (tt) and -0.138 % (fast_hot) at x1. The new device
changes which random draws go to which unit, so the samples are a new set. The kit's 0.061 %
a unit gives 0.086 % for the x1 ratio of two units and 0.068 % at x4, so the first set's
0.067 % and 0.055 % were the low ones.

We split the nominal error at x1 by editing the extracted netlist of the layout before the
match, in the same gain deck:

=============================================  =========  ==========
Extracted netlist                              tt (%)     fast_hot (%)
=============================================  =========  ==========
as extracted                                   -0.250     -0.371
FB to FG set to 2.0 fF, an input unit's        -0.058     -0.158
every coupling on FG removed                   -0.017     -0.109
schematic (``--schematic``)                    -0.015     -0.107
=============================================  =========  ==========

Co's excess coupling cost 0.19 % at every corner. FG's other couplings, chiefly 67 fF to
VCM, cost about 0.04 % through the lower feedback factor. The rest is the amplifier's own
finite loop gain, which falls at fast_hot: the loop bench on the schematic reads a loop gain
of 3395 at 1 kHz at tt and 765 at fast_hot. On the extracted core the same bench reads 1311
and 528, lower than the gain deck implies. FG couples to AO (0.09 fF) and to nodes inside
sd_ab (0.12 fF each to vabn and vabp), and these close loops that the probe between AO and FB
does not break. Without every coupling on FG the extracted bench reads 3415 at tt, and
without the one to AO alone 1795. From 10 kHz up the extracted and schematic loop gains agree
within 10 %, so the phase margin, read near 4 MHz, is not affected.

Hold drift on the extracted core
--------------------------------

Between resets FG floats, so a net current I into FG makes OUT fall at I/Cf. The hold bench
keeps the input constant, releases the reset at 1 us with x1 selected and holds for 1 ms at
85 C, once with the input at VDD - 0.15 V (OUT near 0.15 V) and once at 0.15 V (OUT near
VDD - 0.15 V). It prints the change of OUT - VCM from 2.5 us to 1.0025 ms for each. Results
on the extracted core, each from `signoff sim signoff/segue.toml hold --corner C` with
gmin = 1e-15 (the row forces 85 C, so slow_cold runs the same deck as slow_hot):

==========  ==============  ===============  ==========
Corner      OUT low (mV)    OUT high (mV)    Worst (mV)
==========  ==============  ===============  ==========
tt          -2.238          -2.610           -2.610
slow_cold   -1.830          -1.941           -1.941
slow_hot    -1.830          -1.941           -1.941
fast_hot    -3.054          -4.574           -4.574
==========  ==============  ===============  ==========

OUT falls at both extremes and at every corner, so the net current flows into FG. The drift is
steady over the hold, within 3 % of a straight line at fast_hot. The row drift (0.5 mV, stretch)
is missed by 4 to 9 times.

Solver floor
~~~~~~~~~~~~

The first version of the bench held OUT at VCM - 0.3 V with ngspice's default gmin and read
+65.5 mV at fast_hot on the extracted core and -5.04 mV with ``--schematic``. The extracted
areas of the reset switch's dummies set to the schematic's, a maximum step of 0.5 us in place of
5 us, reltol = 1e-6, trapezoidal integration and the removal of all 1148 extracted wire
capacitors each left that figure unchanged. Zero-volt sources at FG read 1.8 pA into each of
the eight pair fingers and into each MIM unit, with no matching change of voltage.

The cause is ngspice's source stepping. When the operating point of a tran run is reached by
source stepping (after both gmin stepping methods fail), ngspice 45 leaves a conductance of
gmin from every node to ground for the rest of that analysis. At the default 1e-12 S a node
near 1.8 V loses 1.8 pA through it, the current that the sources read, and the nodes on FG
together lose more than FG's real leakage. Whether an operating point needs source stepping
changes with small edits to the deck (the input level, or abstol and vntol, in the runs below),
so the error came and went with changes that have nothing to do with leakage. The bench now
sets gmin = 1e-15, which puts that shunt three orders below FG's leakage.

We ran the deck that signoff wrote at fast_hot (run.sp, with signoff's start-up file) by hand
with other solver options in place of gmin = 1e-15. Drift in mV, with the way each operating
point was reached:

==========================================  ==========================  ==========================
Options                                     OUT low                     OUT high
==========================================  ==========================  ==========================
gmin = 1e-15 (the bench)                    -3.054, gmin stepping       -4.574, gmin stepping
gmin = 1e-18                                -3.054, gmin stepping       -4.575, gmin stepping
default gmin                                -3.055, gmin stepping       +62.19, source stepping
default gmin, abstol = 1e-16, vntol = 1e-9  +65.78, source stepping     +62.19, source stepping
default gmin, gminsteps = 0                 +65.78, source stepping     +62.19, source stepping
gmin = 1e-15, gminsteps = 0                 -3.023, source stepping     -4.527, source stepping
gmin = 1e-15, gshunt = 1e-12                +65.78, gmin stepping       +62.20, gmin stepping
==========================================  ==========================  ==========================

The default gmin reads the same as gmin = 1e-15 whenever gmin stepping succeeds, and a
1e-12 S shunt on every node reproduces the error even then. Tightening abstol and vntol is
therefore no check of this floor. With the input of the first version (OUT at VCM - 0.3 V) the
same options read -3.658 mV at fast_hot, because that operating point was found by gmin
stepping, while here both operating points needed source stepping. With gmin = 1e-15 a forced
source stepping moves the reading by +0.03 and +0.05 mV. At tt the default gmin reads -2.226
and -2.607 mV, both with gmin stepping. In all four bench runs above every operating point was
found by gmin stepping.

Where the charge comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~

We put zero-volt sources in series with the FG terminals of the four reset devices and their
bulk terminals in a copy of the fast_hot deck (which then read -3.12 and -4.64 mV). Mean
currents into FG over 0.5 to 1 ms, in pA:

=======================================  =========  ==========
Device on FG                             OUT low    OUT high
=======================================  =========  ==========
reset PMOS, 3.6/0.4 um                   +0.85      +1.18
PMOS dummy                               +0.60      +0.60
reset NMOS, 1.6/0.45 um                  -0.22      -0.01
NMOS dummy                               -0.08      -0.08
input pair gates                         0.00       0.00
=======================================  =========  ==========

The dummies have both terminals on FG and carry their bulk current, so their figures are
junction leakage alone. The p+ diffusion of the PMOS dummy (0.54 um2) leaks 0.60 pA into FG
from the n-well on VDD, and the n+ diffusions of the NMOS dummy (2.41 um2) leak 0.08 pA out
of FG to the substrate. The reset NMOS's bulk carries 0.01 to 0.04 pA, so its 0.22 pA at the
low extreme flows through its channel to OUT, which is then its source at 0.15 V. The reset
PMOS's bulk carries 0.95 pA at the high extreme, an upper bound for the leakage of its FG-side
diffusion. Its current into FG rises by 0.33 pA from the low extreme to the high one, where
OUT is its source at VDD - 0.15 V.

The p+ junctions in the VDD well therefore dominate at fast_hot, and the reset devices' channels
add to the drift at the high extreme and take from it at the low one. The split of the reset
PMOS's current between its junction and its channel is bounded, not measured, and the currents
were not probed at the other corners.
