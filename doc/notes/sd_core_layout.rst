sd_core layout
==============

The core is drawn by ``layout/sd_core.py``, which ``make layout`` runs with
KLayout's Python. It places the kit's PCells (``nmosHV``, ``pmosHV``,
``cmim``, ``ntap1``, ``ptap1`` and ``via_stack`` from SG13_dev) one at a time
and draws every wire itself. Device sizes and terminal nets are read from the
LVS netlist, so the layout cannot drift from the schematic in a size. The GDS
goes to ``build/layout/sd_core.gds`` and is not committed.
``doc/sd_core_layout.png`` is written from it by ``make layout-png``.

.. image:: ../sd_core_layout.png

Floorplan
---------

From the bottom up the core holds:

- the four MIM capacitors of sd_ab in two rows,
- the NMOS and the PMOS devices of sd_capnet, one row each,
- the NMOS and the PMOS devices of sd_ab and sd_bias, one row each,
- the folded-cascode sinks and cascodes (NMOS), then the top sources,
  cascodes and tail source (PMOS),
- the input pair in an n-well of its own on the tail, inside a guard ring of
  well ties on the same net,
- CS1, the 12.7 fF supply compensation from FG to VDD (amplifier notes), so that its
  top plate joins the array's FG track,
- the 5 x 5 array of sd_capnet's unit capacitors.

Every device row has a channel of Metal3 tracks below it for sources and
drains and one above it for gates and its tie strip. Each terminal drops
straight down or up on Metal2 to its own net's track, and a net that appears
in more than one channel is joined by a Metal4 spine to the right of the rows.
Tracks are at a 1.2 um pitch. Every signal spine lies between two spines of
VSS or VDD, which run the full height. The port labels sit on the spines. Wiring is therefore fixed by the
placement and needs no search. Wells and the thick-gate oxide are drawn as one
shape per row and one shape over all rows. A p+ ring runs round all devices
and is joined on Metal1 to the tie strip of every NMOS row, which are in turn
wired to VSS.

Matching
--------

- The capacitor array has Co in the centre, A and B left and right of it, and
  the two C units below and above it. Every other site holds a dummy, so no
  active unit lies at the edge of the array. Dummies have both plates at VCM.
- FG is a cross of TopMetal1 over the five units. It leaves the array below
  the lower C unit and runs down on Metal4 under the dummy below it, whose
  bottom plate is at VCM. On the tracks and the spine FG lies between two VCM
  lines, one empty pitch away on each side.
- Each strap crossing a bottom-plate edge couples FG to that plate. Co is
  crossed on all four sides and every input unit on one or two, so every input
  unit gets short dead-end straps to bring it to four crossings as well. This
  keeps that coupling in the ratio of the units.
- Bottom plates leave through a Metal5 tab near a corner into a side gap and
  run down that gap on Metal4. The FB line has a Metal5 roof at VCM, tied to
  the dummies, because coupling between FB and FG adds to Co.
- The input pair is split into four parts each, in the order ABBAABBA along
  one row with a dummy at each end, so the two devices share one centroid.
  Each part has the tail on its outer strips, which leaves 1.9 um2 of drain
  diffusion a finger on f1 and f2 against 3.4 um2. The dummies share the pair's
  well and have all four terminals on the tail.
  The sinks and the top sources are split in two and placed ABBA with dummies,
  and the cascodes are placed ABBA or AB next to them. LVS merges the parts.
- In sd_capnet's rows the reset switch is placed last, next to the spines,
  with its FB terminal outwards. Its FB drop steps 3 um away from the FG drop
  before it goes down, and FB's track is the one next to the row, so the drop
  crosses no FG track. The reset drivers sit just before the switch, and
  5 um separate them from the plate drivers.

Coupling of the units to FG
---------------------------

The gain is (Cin + cin)/(Co + co), where cin and co are each group's extracted
coupling to FG, so co must equal one input unit's coupling and C's must be
twice it. The MIM's own perimeter gives every unit about 2.0 fF. Co carries
more, because FB also reaches FG through the reset switch and its wiring. We
found where by extracting a copy of the layout with FB's vias left out and
each piece labelled (Magic, flat, with the kit's extraction rules). On the
layout of the CI run of fbcfe66, in fF:

===========================================  ======  ==========
FB piece                                     Before  After
===========================================  ======  ==========
Co's bottom plate, tab and Metal4 line       2.06    2.10
reset switch strips (NMOS 1.6 um, PMOS 3.6)  0.29    0.29
FB drops at the reset switch                 0.31    0.09
FB tracks                                    0.12    0.16
FB in all                                    2.78    2.65
===========================================  ======  ==========

The drops crossed the FG track of their channel on their way to FB's track,
the farthest one. FB's track now lies next to the row, and the drop steps
3 um out, which left FB at 2.61 fF. The switch's own strips and the tracks
that reach FB's spine cannot be routed away, so each input unit's dead-end
straps are widened until its coupling equals Co's. Each micrometre of width
adds about 0.021 fF a strap. The widths found by extraction are 11.7 um (A),
12.7 um (B) and 12.0 um (C), against 2 um before. They add 0.04 fF to Co's
line, where the lower C unit's strap lies beside it.

=====  ===========  ==========
Group  Before (fF)  After (fF)
=====  ===========  ==========
Co     2.78         2.652
A      2.00         2.663
B      1.93         2.658
C      4.10         5.326
=====  ===========  ==========

These come from ``signoff extract signoff/sd_core.toml sd_core`` on the
final layout. The widths must be found again after any change to FB's
route or the reset switch.

FG shields
----------

The reset holds FG's charge, so after a reset OUT - VCM moves by C/(2 Co)
per volt of VDD for every capacitance C from FG to a node held against VSS,
and by the same amount with the opposite sign for one on VDD. FG's own
neighbours must therefore be VCM, or nodes that follow FG:

- the pair's well is on the tail, which follows FG, so the gate-bulk
  capacitance and the gate wiring over the well no longer reach VDD,
- Metal1 on VCM lies under every FG track, from its first drop to the
  spines, with a gap at the p+ ring,
- Metal2 on VCM lies under the FG spine and the VCM spines beside it,
- a Metal3 mesh on VCM lies under every gap of the capacitor array and in a
  lane below it, where the top plates' edges saw the substrate.

The extraction gives FG 0.6 fF to VDD (10.9 fF before) and 6.8 fF to VSS
(19.5 fF before). Most of what remains to VSS is a perimeter term of the
MIM top plates, which the kit's Magic extraction assigns to the substrate.
A lone 16.28 um unit, flattened and extracted the same way, gives 2.35 fF
from its top plate to the substrate, and still 1.30 fF with a Metal3 plate
under the whole unit. The top plate lies over its own bottom plate, which
extends 0.6 um beyond it, so this coupling should not exist on
silicon, but every extracted bench carries it. The amplifier notes give its
effect on the held output.

Checks
------

DRC is the kit's KLayout deck, run by ``signoff``. LVS extracts the flat
layout with Magic and matches it with netgen against ``build/lvs/sd_core.spice``,
which the Makefile writes from the four leaves and the SPICE levels above them
without the ``cparasitic`` wire loads. The extracted netlist with its wiring
capacitance is what ``core_gain`` and every bench of ``signoff/segue.toml``
simulate in place of the four leaves.

``tools/kit_rules.py`` reads the GDS with KLayout's Python and measures the
two rules of the segue-drive specification, section 13. For LU.b it takes N+
areas as Activ outside pSD and NWell, substrate ties as Activ inside pSD and
outside NWell, and counts the N+ parts that lie more than 20 um from every
tie. For the wide-metal rules it finds the parts of each metal wider than the
rule's width and counts edge pairs closer than the rule's space over a
parallel run above the rule's length, where one edge belongs to a wide part.
It reads Activ (1/0), pSD (14/0), NWell (31/0), Metal1 to Metal5 and
TopMetal2. ``make kit-rules`` runs it on the built layout.

Results
-------

``signoff run signoff/sd_core.toml`` ends SIGNOFF PASS: DRC clean, LVS
matched, the planted layout fault caught by LVS, and core_gain within its
row at every corner. The core measures 117,812 um2 by signoff's figure.
``tools/kit_rules.py`` counts no violation of any rule.

The core_gain row, on the extracted core alone (``signoff sim
signoff/sd_core.toml core_gain``), with the units' couplings matched and
before:

=========  =========  =========  =============  =============
Corner     x1 (%)     x4 (%)     x1 before (%)  x4 before (%)
=========  =========  =========  =============  =============
tt         -0.052     -0.060     -0.264         -0.269
slow_cold  -0.036     -0.044     -0.229         -0.234
slow_hot   -0.072     -0.080     -0.265         -0.270
fast_hot   -0.151     -0.160     -0.385         -0.391
=========  =========  =========  =============  =============

The figures before come from the deck of that time, which ran 6 us at a
1 ns step with rshunt = 1e12. The error that remains is the amplifier's
finite loop gain and FG's loading (amplifier notes, "Gain error"). The
extraction gives FG about 106 fF of wiring capacitance before the straps were
widened, 67 fF of it to VCM and 13 fF to the tail. Before the pair's well
moved to the tail and FG got its shields the row read -0.242 % at tt and
-0.349 % at fast_hot (x4).

Single benches of ``signoff/segue.toml`` were run on the extracted core with
``signoff sim``, before the supply compensation CS1 was added (the datasheet gives the
figures of the core with it):

==========================  ================  ==========================
Bench                       Corner            Result
==========================  ================  ==========================
gain, 30 samples            all four corners  -0.282 to +0.111 %
loop                        all four corners  66.3 to 72.8 deg
loop_reset                  all four corners  57.7 to 61.8 deg
noise                       all four corners  0.363 to 0.493 mV
step                        all four corners  117 to 223 ns
swing                       all four corners  -0.179 to -0.035 %
offset, 30 samples          all four corners  -2.26 to +1.79 mV
==========================  ================  ==========================

These come from the core with the matched couplings and the core benches' solver floor
(bench notes). The amplifier notes list the other benches and the gain over its
samples. With the pair's well on the tail and the FG shields, and before the couplings were
matched, offset read -2.01 to +2.03 mV over 30 samples at all four corners, and -2.48 to
+1.81 mV before that change.

The offset row first missed by one sample at slow_hot (-4.33 mV) with the
sinks at 16/4 um and the top sources at 16/2 um. They are now 32/8 um and
32/4 um, and the amplifier notes give the analysis, the attempts and the other
benches. The kit draws width and length mismatch once per device, so the split
input pair, sinks and top sources take other samples than the schematic. The
whole of ``signoff/segue.toml`` has not been run on the drawn core.

Failures met
------------

- Over 30 mismatch samples a corner, the gain row missed by one sample of each range at
  fast_hot (-0.532 % at x1, -0.509 % at x4), because Co coupled 0.78 fF more to FG than an
  input unit. The FB drops crossed an FG track, and the reset switch's own strips couple FB
  to FG. FB's track order, a longer FB step and wider dead-end straps on the input units
  fixed it (Coupling of the units to FG).
- The first extraction found 313 nets against 60. The source and drain strips
  had no via to their Metal2 drops. A via stack now sits at the foot of every
  strip.
- The top plates of sd_ab's 20 um and 44.6 um capacitors stayed open. The
  PCell insets their TopMetal1 by 0.55 um and 0.25 um from the MIM edge, and
  the tab began at the edge. The tab now overlaps the plate by 2 um.
- The Metal5 bottom plates of neighbouring capacitors in the sd_ab row touched
  at a 1 um gap, because each plate extends 0.6 um beyond the MIM. The gap is
  now 4 um.
- DRC found ThickGateOx spacing (TGO.e) between devices, Metal1 area (M1.d)
  on the gate contacts and NWell enclosure of the well ties (NW.e1, 0.62 um).
  One ThickGateOx shape now covers all rows, each gate contact has a
  0.29 x 0.32 um Metal1 pad, and the NWell extends 0.8 um past the ties.
- A Metal2 width error (M2.a) came from coordinates a nanometre off the grid
  where the FB step met its drop. Every shape and placement is now snapped to
  5 nm, and the step runs past the drop.
- Metal1 notches (M1.b) appeared where tie strips meet in a ring, because each
  strip's Metal1 stops short of its ends. The vertical strips get Metal1 over
  their whole length.
- With VCM tracks directly beside FG, FG carried 226 fF to VCM. One empty
  pitch on each side brought it to about 47 fF.
- The first matched layout read a gain error of -0.30 % at tt (x1) on the
  extracted core, against -0.005 % for the netlist without wire loads. FG
  coupled 3.2 fF to FB and 1.8 fF to each input plate. Splitting FB into
  pieces located the excess: 1.0 fF at the reset switch drops, 0.3 fF at Co's
  straps and 0.2 fF along the FB line in the array. The track order, the FB
  step, the dead-end straps and the roof above took the excess to 0.67 fF, and
  it is 0.78 fF with the wider track pitch.
- The first offset run on the extracted core read +3.9 to +8.3 mV at
  slow_hot, with a nominal +6.9 mV against -0.44 mV without wire loads.
  Removing capacitors from a copy of the extracted netlist located it: the
  couplings of gn_rst, gp_rst and b_rst to other signals, chiefly 66 fF
  between the complementary gn_rst and gp_rst tracks, which ran side by side
  at 0.6 um from the drivers at one end of the row to the spines. They changed
  how the reset switch's charge divided between FG and FB. With tracks at
  1.2 um, shielded spines and the drivers beside the switch, the nominal
  offset is -0.43 mV.
- The p+ ring's sides, one PCell each, got contacts closer than Cnt.b allows
  once they passed about 200 um. They are now drawn in pieces of at most
  40 um.
- In the first CI run with two planted faults that rebuild the layout, one build stopped
  in the kit's PCell library with a missing /tmp/pnpMPA_code_pre.py. The library writes
  and removes that fixed name in the temporary folder, so two layouts built at once race
  on it. ``make layout`` now gives the script a temporary folder under build/layout.
