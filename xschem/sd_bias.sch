v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=IREF}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=PU}
C {ipin.sym} -300 -320 0 0 {name=p4 lab=PU_B}
C {opin.sym} -300 -300 0 0 {name=p5 lab=VBNC}
C {opin.sym} -300 -280 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -260 0 0 {name=p7 lab=VBPC}
T {REFERENCE AND LEGS} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l11 lab=VSS}
T {10 uA reference diode, L as the sinks} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MN1 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l12 lab=VBP}
C {lab_pin.sym} 240 0 0 0 {name=l13 lab=IREF}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l15 lab=VSS}
T {5 uA leg for VBP} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=MN2 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l16 lab=VBPC}
C {lab_pin.sym} 500 0 0 0 {name=l17 lab=IREF}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l19 lab=VSS}
T {5 uA leg for VBPC} 560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 0 0 0 {name=MP2 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 30 0 1 {name=l20 lab=VBNC}
C {lab_pin.sym} 760 0 0 0 {name=l21 lab=VBP}
C {lab_pin.sym} 800 -30 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l23 lab=VDD}
T {5 uA leg for VBNC} 820 40 0 0 0.2 0.2 {}
T {BIAS DIODES} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MP0 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=VBP}
C {lab_pin.sym} -20 260 0 0 {name=l25 lab=VBP}
C {lab_pin.sym} 20 230 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 20 260 0 1 {name=l27 lab=VDD}
T {tail and feed mirror, 5 uA} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 260 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l28 lab=VBPC}
C {lab_pin.sym} 240 260 0 0 {name=l29 lab=VBPC}
C {lab_pin.sym} 280 230 0 1 {name=l30 lab=VDD}
C {lab_pin.sym} 280 260 0 1 {name=l31 lab=VDD}
T {W/L 0.5 puts VBPC 1.45 V below VDD} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=MN3 l=8u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l32 lab=VBNC}
C {lab_pin.sym} 500 260 0 0 {name=l33 lab=VBNC}
C {lab_pin.sym} 540 290 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 540 260 0 1 {name=l35 lab=VSS}
T {VBNC near 1.46 V keeps the sinks in saturation} 560 300 0 0 0.2 0.2 {}
T {POWER-DOWN PULLS} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MN4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l36 lab=IREF}
C {lab_pin.sym} -20 520 0 0 {name=l37 lab=PU_B}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l39 lab=VSS}
T {takes every NMOS mirror off} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 520 0 0 {name=MN5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l40 lab=VBNC}
C {lab_pin.sym} 240 520 0 0 {name=l41 lab=PU_B}
C {lab_pin.sym} 280 550 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 280 520 0 1 {name=l43 lab=VSS}
T {cascodes off} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MP3 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l44 lab=VBP}
C {lab_pin.sym} 500 520 0 0 {name=l45 lab=PU}
C {lab_pin.sym} 540 490 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 540 520 0 1 {name=l47 lab=VDD}
T {tail and stack feeds off} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=MP4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l48 lab=VBPC}
C {lab_pin.sym} 760 520 0 0 {name=l49 lab=PU}
C {lab_pin.sym} 800 490 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 800 520 0 1 {name=l51 lab=VDD}
T {cascodes off} 820 560 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l52 lab=IREF}
C {lab_pin.sym} 0 810 0 1 {name=l53 lab=VSS}
T {pin to mirror gates} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l54 lab=VBP}
C {lab_pin.sym} 260 810 0 1 {name=l55 lab=VDD}
T {est. routing} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 780 0 0 {name=CW3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l56 lab=VBNC}
C {lab_pin.sym} 520 810 0 1 {name=l57 lab=VSS}
T {est. routing} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 780 0 0 {name=CW4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l58 lab=VBPC}
C {lab_pin.sym} 780 810 0 1 {name=l59 lab=VDD}
T {est. routing} 820 820 0 0 0.2 0.2 {}
