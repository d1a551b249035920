sd_capnet reset switch
======================

The reset switch first relied on its N and P halves alone to cancel their
channel charge and overlap feedthrough. In a reduced deck (switch, drivers and
ideal capacitors) the output-referred injection with N 1.5/0.45 um and
P 3.0/0.4 um spread from -0.65 mV at slow_cold to +0.49 mV at fast_hot. No P
width brought every corner inside 0.6 mV with margin, because the two
thresholds, both raised by body effect at VCM, do not track, so the ratio of
the two channel charges moves with supply and process.

Half-size dummies on FG, each gated by the opposite phase, now take back the
FG share of each device's charge. With N 1.6/0.45 um, P 3.6/0.4 um and dummies
of 0.8 um and 1.6 um the block bench reads -0.21 mV to +0.20 mV over the four
corners.

Two further points came out of the same work:

- The N width was first set for 3 kOhm at slow_cold, but slow_hot has the
  highest resistance (3.5 kOhm with N 1.3 um). N is now 1.6 um, which gives
  2.8 kOhm at slow_hot.
- The plate switches change how the released charge divides between FG and
  FB. With the plates tied straight to VCM the injection read about 0.28 mV
  more positive at tt, so the P width is set in the block bench, which keeps
  the plate switches and their loads.
