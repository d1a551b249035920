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
