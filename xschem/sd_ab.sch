v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=PG}
C {iopin.sym} -300 -340 0 0 {name=p3 lab=NG}
C {opin.sym} -300 -320 0 0 {name=p4 lab=AO}
C {ipin.sym} -300 -300 0 0 {name=p5 lab=VBN}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=VBP}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=PU}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=PU_B}
C {ipin.sym} -300 -220 0 0 {name=p9 lab=CX}
C {ipin.sym} -300 -200 0 0 {name=p10 lab=CX_B}
T {OUTPUT PAIR} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPO l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=AO}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=PG}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VDD}
T {sources 170 uA at VDD-0.15 V, slow_cold} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 0 0 0 {name=MNO l=0.5u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l15 lab=AO}
C {lab_pin.sym} 240 0 0 0 {name=l16 lab=NG}
C {lab_pin.sym} 280 30 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l18 lab=VSS}
T {sinks 170 uA at 0.15 V, slow_cold} 300 40 0 0 0.2 0.2 {}
T {FLOATING CLASS-AB SOURCE} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=MAP l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l19 lab=NG}
C {lab_pin.sym} -20 260 0 0 {name=l20 lab=VABP}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=PG}
C {lab_pin.sym} 20 260 0 1 {name=l22 lab=VDD}
T {half the branch current} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=MAN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l23 lab=PG}
C {lab_pin.sym} 240 260 0 0 {name=l24 lab=VABN}
C {lab_pin.sym} 280 290 0 1 {name=l25 lab=NG}
C {lab_pin.sym} 280 260 0 1 {name=l26 lab=VSS}
T {half the branch current} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 260 0 0 {name=MSNF l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l27 lab=VABN}
C {lab_pin.sym} 500 260 0 0 {name=l28 lab=VBP}
C {lab_pin.sym} 540 230 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 540 260 0 1 {name=l30 lab=VDD}
T {5 uA into the N stack} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=MSPF l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l31 lab=VABP}
C {lab_pin.sym} 760 260 0 0 {name=l32 lab=VBN}
C {lab_pin.sym} 800 290 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 800 260 0 1 {name=l34 lab=VSS}
T {5 uA out of the P stack} 820 300 0 0 0.2 0.2 {}
T {TRANSLINEAR STACKS} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MSN1 l=0.5u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=sn1}
C {lab_pin.sym} -20 520 0 0 {name=l36 lab=sn1}
C {lab_pin.sym} 20 550 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 520 0 1 {name=l38 lab=VSS}
T {MNO/16.7 sets 50 uA quiescent} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 520 0 0 {name=MSN2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 490 0 1 {name=l39 lab=VABN}
C {lab_pin.sym} 240 520 0 0 {name=l40 lab=VABN}
C {lab_pin.sym} 280 550 0 1 {name=l41 lab=sn1}
C {lab_pin.sym} 280 520 0 1 {name=l42 lab=VSS}
T {MAN's current density} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=MSP1 l=0.5u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l43 lab=sp1}
C {lab_pin.sym} 500 520 0 0 {name=l44 lab=sp1}
C {lab_pin.sym} 540 490 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 540 520 0 1 {name=l46 lab=VDD}
T {MPO/16.7} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=MSP2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l47 lab=VABP}
C {lab_pin.sym} 760 520 0 0 {name=l48 lab=VABP}
C {lab_pin.sym} 800 490 0 1 {name=l49 lab=sp1}
C {lab_pin.sym} 800 520 0 1 {name=l50 lab=VDD}
T {MAP's current density} 820 560 0 0 0.2 0.2 {}
T {MILLER CAPACITORS} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 780 0 0 {name=CM1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l51 lab=PG}
C {lab_pin.sym} 0 810 0 1 {name=l52 lab=AO}
T {0.6 pF, about 25 MHz GBW} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 780 0 0 {name=CM2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l53 lab=NG}
C {lab_pin.sym} 260 810 0 1 {name=l54 lab=AO}
T {0.6 pF} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 780 0 0 {name=CX1 model=cap_cmim w=44.6u l=44.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l55 lab=PX}
C {lab_pin.sym} 520 810 0 1 {name=l56 lab=AO}
T {3 pF, GBW near 5 MHz while cx} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 780 0 0 {name=CX2 model=cap_cmim w=44.6u l=44.6u m=1 spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l57 lab=NX}
C {lab_pin.sym} 780 810 0 1 {name=l58 lab=AO}
T {3 pF} 820 820 0 0 0.2 0.2 {}
T {CX SWITCHES} 0 950 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1040 0 0 {name=SX1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l59 lab=PX}
C {lab_pin.sym} -20 1040 0 0 {name=l60 lab=CX}
C {lab_pin.sym} 20 1070 0 1 {name=l61 lab=PG}
C {lab_pin.sym} 20 1040 0 1 {name=l62 lab=VSS}
T {closed with the reset switch} 40 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1040 0 0 {name=SX2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1070 0 1 {name=l63 lab=PG}
C {lab_pin.sym} 240 1040 0 0 {name=l64 lab=CX_B}
C {lab_pin.sym} 280 1010 0 1 {name=l65 lab=PX}
C {lab_pin.sym} 280 1040 0 1 {name=l66 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1040 0 0 {name=SX3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1010 0 1 {name=l67 lab=NX}
C {lab_pin.sym} 500 1040 0 0 {name=l68 lab=CX}
C {lab_pin.sym} 540 1070 0 1 {name=l69 lab=NG}
C {lab_pin.sym} 540 1040 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1040 0 0 {name=SX4 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1070 0 1 {name=l71 lab=NG}
C {lab_pin.sym} 760 1040 0 0 {name=l72 lab=CX_B}
C {lab_pin.sym} 800 1010 0 1 {name=l73 lab=NX}
C {lab_pin.sym} 800 1040 0 1 {name=l74 lab=VDD}
T {CX PLATES HELD AT AO WHILE CX IS OFF} 0 1210 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1300 0 0 {name=SH1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l75 lab=PX}
C {lab_pin.sym} -20 1300 0 0 {name=l76 lab=CX_B}
C {lab_pin.sym} 20 1330 0 1 {name=l77 lab=AO}
C {lab_pin.sym} 20 1300 0 1 {name=l78 lab=VSS}
T {DC path for the idle plate} 40 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1300 0 0 {name=SH2 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 1 {name=l79 lab=AO}
C {lab_pin.sym} 240 1300 0 0 {name=l80 lab=CX}
C {lab_pin.sym} 280 1270 0 1 {name=l81 lab=PX}
C {lab_pin.sym} 280 1300 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1300 0 0 {name=SH3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1270 0 1 {name=l83 lab=NX}
C {lab_pin.sym} 500 1300 0 0 {name=l84 lab=CX_B}
C {lab_pin.sym} 540 1330 0 1 {name=l85 lab=AO}
C {lab_pin.sym} 540 1300 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1300 0 0 {name=SH4 l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 1 {name=l87 lab=AO}
C {lab_pin.sym} 760 1300 0 0 {name=l88 lab=CX}
C {lab_pin.sym} 800 1270 0 1 {name=l89 lab=NX}
C {lab_pin.sym} 800 1300 0 1 {name=l90 lab=VDD}
T {POWER-DOWN CLAMPS} 0 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1560 0 0 {name=MCP l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1590 0 1 {name=l91 lab=PG}
C {lab_pin.sym} -20 1560 0 0 {name=l92 lab=PU}
C {lab_pin.sym} 20 1530 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 20 1560 0 1 {name=l94 lab=VDD}
T {PMOS output off in power-down} 40 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1560 0 0 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1530 0 1 {name=l95 lab=NG}
C {lab_pin.sym} 240 1560 0 0 {name=l96 lab=PU_B}
C {lab_pin.sym} 280 1590 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 280 1560 0 1 {name=l98 lab=VSS}
T {NMOS output off in power-down} 300 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1560 0 0 {name=MCA l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1530 0 1 {name=l99 lab=VABN}
C {lab_pin.sym} 500 1560 0 0 {name=l100 lab=PU_B}
C {lab_pin.sym} 540 1590 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 540 1560 0 1 {name=l102 lab=VSS}
T {floating pair off, or it conducts between the clamps} 560 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1560 0 0 {name=MCB l=0.4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1590 0 1 {name=l103 lab=VABP}
C {lab_pin.sym} 760 1560 0 0 {name=l104 lab=PU}
C {lab_pin.sym} 800 1530 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 800 1560 0 1 {name=l106 lab=VDD}
T {floating pair off} 820 1600 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 1730 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 1820 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 0 1790 0 1 {name=l107 lab=AO}
C {lab_pin.sym} 0 1850 0 1 {name=l108 lab=VSS}
T {est. output routing} 40 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1820 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 1790 0 1 {name=l109 lab=VABN}
C {lab_pin.sym} 260 1850 0 1 {name=l110 lab=VSS}
T {est. routing} 300 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1820 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 1790 0 1 {name=l111 lab=VABP}
C {lab_pin.sym} 520 1850 0 1 {name=l112 lab=VDD}
T {est. routing} 560 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1820 0 0 {name=CW4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 780 1790 0 1 {name=l113 lab=PX}
C {lab_pin.sym} 780 1850 0 1 {name=l114 lab=VSS}
T {bottom plate} 820 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1820 0 0 {name=CW5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l115 lab=NX}
C {lab_pin.sym} 1040 1850 0 1 {name=l116 lab=VSS}
T {bottom plate} 1080 1860 0 0 0.2 0.2 {}
