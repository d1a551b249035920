v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {opin.sym} -400 90 0 0 {name=p4 lab=LOST}
C {opin.sym} -400 120 0 0 {name=p5 lab=VDD_OK}
T {REFERENCE} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=25u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {large, because every tap carries about 13 times its offset} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=25u w=7.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=pg}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=ea}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
T {sources on equal emitters, wide for weak inversion} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=eb}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/pnpMPA.sym} 1040 0 0 0 {name=Q1 model=pnpMPA spiceprefix=X w=1u l=2u m=1}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=ea}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=VSS}
T {unit pnp} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1300 0 0 0 {name=R1 w=0.5e-6 l=6156u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 0 {name=l20 lab=eb}
C {lab_pin.sym} 1300 30 0 0 {name=l21 lab=qb}
T {18 MOhm, 2.8 nA a branch at tt} 1340 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1560 0 0 0 {name=Q2 model=pnpMPA spiceprefix=X w=4u l=4u m=1}
C {lab_pin.sym} 1580 -30 0 1 {name=l22 lab=qb}
C {lab_pin.sym} 1540 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1580 30 0 1 {name=l24 lab=VSS}
T {8 units} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1820 0 0 0 {name=C1 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 1820 30 0 0 {name=l26 lab=VDD}
T {keeps pg still when kick is pushed above VDD} 1860 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C2 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l27 lab=ng}
C {lab_pin.sym} 2080 30 0 0 {name=l28 lab=ea}
T {couples ng to ea at start-up} 2120 -60 0 0 0.15 0.15 {}
T {START-UP} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l30 lab=start}
C {lab_pin.sym} 20 270 0 1 {name=l31 lab=ng}
C {lab_pin.sym} 20 240 0 1 {name=l32 lab=VDD}
T {feeds ng until start charges} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 240 240 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 280 270 0 1 {name=l35 lab=start}
C {lab_pin.sym} 280 240 0 1 {name=l36 lab=VDD}
T {a tenth of a branch, so start stays low while the loop is weak} 300 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=C3 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l37 lab=start}
C {lab_pin.sym} 520 270 0 0 {name=l38 lab=VSS}
T {about 0.5 ms to charge at slow_cold} 560 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 760 240 0 0 {name=l40 lab=start}
C {lab_pin.sym} 800 270 0 1 {name=l41 lab=top}
C {lab_pin.sym} 800 240 0 1 {name=l42 lab=VDD}
T {holds the string at VDD until start charges, so neither VDD_OK comparator can see VDD above it} 820 180 0 0 0.15 0.15 {}
T {BANDGAP STRING} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M8 l=25u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l44 lab=pg}
C {lab_pin.sym} 20 510 0 1 {name=l45 lab=top}
C {lab_pin.sym} 20 480 0 1 {name=l46 lab=VDD}
T {4x the branch current, large to match M2} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 480 0 0 {name=R2 w=0.5e-6 l=2725u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l47 lab=top}
C {lab_pin.sym} 260 510 0 0 {name=l48 lab=tf}
T {VDD_OK rising tap, 0.1 V above tf} 300 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 480 0 0 {name=R3 w=0.5e-6 l=8256u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l49 lab=tf}
C {lab_pin.sym} 520 510 0 0 {name=l50 lab=lhi}
T {tf near 1.22 V, flat within 50 mV} 560 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 480 0 0 {name=R4 w=0.5e-6 l=900u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l51 lab=lhi}
C {lab_pin.sym} 780 510 0 0 {name=l52 lab=llo}
T {LOST hysteresis, 25 to 40 mV} 820 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 480 0 0 {name=R5 w=0.5e-6 l=7744u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l53 lab=llo}
C {lab_pin.sym} 1040 510 0 0 {name=l54 lab=e3}
T {llo near 0.89 V at tt} 1080 420 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1300 480 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=2u m=1}
C {lab_pin.sym} 1320 450 0 1 {name=l55 lab=e3}
C {lab_pin.sym} 1280 480 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 510 0 1 {name=l57 lab=VSS}
T {unit pnp} 1340 420 0 0 0.15 0.15 {}
T {VDD DIVIDER} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M9 l=1280u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l59 lab=mid}
C {lab_pin.sym} 20 750 0 1 {name=l60 lab=mid}
C {lab_pin.sym} 20 720 0 1 {name=l61 lab=VDD}
T {one long gate, so the divider draws a few nA and has no inner node} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 720 0 0 {name=M10 l=1280u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l62 lab=mid}
C {lab_pin.sym} 240 720 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 280 750 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 280 720 0 1 {name=l65 lab=mid}
T {same device in its own well, so mid is VDD/2} 300 660 0 0 0.15 0.15 {}
T {VDD_OK COMPARATORS} 0 880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=M11 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -20 960 0 0 {name=l67 lab=pg}
C {lab_pin.sym} 20 990 0 1 {name=l68 lab=tail_f}
C {lab_pin.sym} 20 960 0 1 {name=l69 lab=VDD}
T {tail, 0.5 nA at tt} 40 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 960 0 0 {name=M12 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 930 0 1 {name=l70 lab=tail_f}
C {lab_pin.sym} 240 960 0 0 {name=l71 lab=tf}
C {lab_pin.sym} 280 990 0 1 {name=l72 lab=df}
C {lab_pin.sym} 280 960 0 1 {name=l73 lab=VDD}
T {mid against tf, the falling tap} 300 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 960 0 0 {name=M13 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 930 0 1 {name=l74 lab=tail_f}
C {lab_pin.sym} 500 960 0 0 {name=l75 lab=mid}
C {lab_pin.sym} 540 990 0 1 {name=l76 lab=of}
C {lab_pin.sym} 540 960 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 960 0 0 {name=M14 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 930 0 1 {name=l78 lab=df}
C {lab_pin.sym} 760 960 0 0 {name=l79 lab=df}
C {lab_pin.sym} 800 990 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} 800 960 0 1 {name=l81 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 960 0 0 {name=M15 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 930 0 1 {name=l82 lab=of}
C {lab_pin.sym} 1020 960 0 0 {name=l83 lab=df}
C {lab_pin.sym} 1060 990 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1060 960 0 1 {name=l85 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 960 0 0 {name=M16 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 930 0 1 {name=l86 lab=VDD}
C {lab_pin.sym} 1280 960 0 0 {name=l87 lab=pg}
C {lab_pin.sym} 1320 990 0 1 {name=l88 lab=above_f}
C {lab_pin.sym} 1320 960 0 1 {name=l89 lab=VDD}
T {pull-up, 0.5 nA} 1340 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 960 0 0 {name=M17 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 930 0 1 {name=l90 lab=above_f}
C {lab_pin.sym} 1540 960 0 0 {name=l91 lab=of}
C {lab_pin.sym} 1580 990 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 1580 960 0 1 {name=l93 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 960 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l94 lab=above_f}
C {lab_pin.sym} 1820 990 0 0 {name=l95 lab=VSS}
T {holds above_f low while VDD ramps, and after a dip until the string is up} 1860 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 960 0 0 {name=M18 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 930 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 2060 960 0 0 {name=l97 lab=pg}
C {lab_pin.sym} 2100 990 0 1 {name=l98 lab=tail_r}
C {lab_pin.sym} 2100 960 0 1 {name=l99 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 960 0 0 {name=M19 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 930 0 1 {name=l100 lab=tail_r}
C {lab_pin.sym} 2320 960 0 0 {name=l101 lab=top}
C {lab_pin.sym} 2360 990 0 1 {name=l102 lab=dr}
C {lab_pin.sym} 2360 960 0 1 {name=l103 lab=VDD}
T {mid against top, the rising tap} 2380 900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 960 0 0 {name=M20 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 930 0 1 {name=l104 lab=tail_r}
C {lab_pin.sym} 2580 960 0 0 {name=l105 lab=mid}
C {lab_pin.sym} 2620 990 0 1 {name=l106 lab=or}
C {lab_pin.sym} 2620 960 0 1 {name=l107 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1160 0 0 {name=M21 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l108 lab=dr}
C {lab_pin.sym} -20 1160 0 0 {name=l109 lab=dr}
C {lab_pin.sym} 20 1190 0 1 {name=l110 lab=VSS}
C {lab_pin.sym} 20 1160 0 1 {name=l111 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1160 0 0 {name=M22 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l112 lab=or}
C {lab_pin.sym} 240 1160 0 0 {name=l113 lab=dr}
C {lab_pin.sym} 280 1190 0 1 {name=l114 lab=VSS}
C {lab_pin.sym} 280 1160 0 1 {name=l115 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1160 0 0 {name=M23 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l116 lab=VDD}
C {lab_pin.sym} 500 1160 0 0 {name=l117 lab=pg}
C {lab_pin.sym} 540 1190 0 1 {name=l118 lab=above_r}
C {lab_pin.sym} 540 1160 0 1 {name=l119 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1160 0 0 {name=M24 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 1 {name=l120 lab=above_r}
C {lab_pin.sym} 760 1160 0 0 {name=l121 lab=or}
C {lab_pin.sym} 800 1190 0 1 {name=l122 lab=VSS}
C {lab_pin.sym} 800 1160 0 1 {name=l123 lab=VSS}
T {VDD_OK LATCH} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M25 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l125 lab=above_r}
C {lab_pin.sym} 20 1430 0 1 {name=l126 lab=above_rb}
C {lab_pin.sym} 20 1400 0 1 {name=l127 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1400 0 0 {name=M26 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l128 lab=above_rb}
C {lab_pin.sym} 240 1400 0 0 {name=l129 lab=above_r}
C {lab_pin.sym} 280 1430 0 1 {name=l130 lab=VSS}
C {lab_pin.sym} 280 1400 0 1 {name=l131 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1400 0 0 {name=M27 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l132 lab=VDD}
C {lab_pin.sym} 500 1400 0 0 {name=l133 lab=above_f}
C {lab_pin.sym} 540 1430 0 1 {name=l134 lab=bad}
C {lab_pin.sym} 540 1400 0 1 {name=l135 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1400 0 0 {name=M28 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l136 lab=VDD}
C {lab_pin.sym} 760 1400 0 0 {name=l137 lab=bad_b}
C {lab_pin.sym} 800 1430 0 1 {name=l138 lab=bad}
C {lab_pin.sym} 800 1400 0 1 {name=l139 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=M29 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l140 lab=bad}
C {lab_pin.sym} 1020 1400 0 0 {name=l141 lab=above_f}
C {lab_pin.sym} 1060 1430 0 1 {name=l142 lab=g1}
C {lab_pin.sym} 1060 1400 0 1 {name=l143 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1400 0 0 {name=M30 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l144 lab=g1}
C {lab_pin.sym} 1280 1400 0 0 {name=l145 lab=bad_b}
C {lab_pin.sym} 1320 1430 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1400 0 0 {name=M31 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1540 1400 0 0 {name=l149 lab=above_rb}
C {lab_pin.sym} 1580 1430 0 1 {name=l150 lab=bad_b}
C {lab_pin.sym} 1580 1400 0 1 {name=l151 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1400 0 0 {name=M32 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l152 lab=VDD}
C {lab_pin.sym} 1800 1400 0 0 {name=l153 lab=bad}
C {lab_pin.sym} 1840 1430 0 1 {name=l154 lab=bad_b}
C {lab_pin.sym} 1840 1400 0 1 {name=l155 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1400 0 0 {name=M33 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l156 lab=bad_b}
C {lab_pin.sym} 2060 1400 0 0 {name=l157 lab=above_rb}
C {lab_pin.sym} 2100 1430 0 1 {name=l158 lab=g2}
C {lab_pin.sym} 2100 1400 0 1 {name=l159 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1400 0 0 {name=M34 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 1 {name=l160 lab=g2}
C {lab_pin.sym} 2320 1400 0 0 {name=l161 lab=bad}
C {lab_pin.sym} 2360 1430 0 1 {name=l162 lab=VSS}
C {lab_pin.sym} 2360 1400 0 1 {name=l163 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1400 0 0 {name=M35 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l164 lab=VDD}
C {lab_pin.sym} 2580 1400 0 0 {name=l165 lab=bad}
C {lab_pin.sym} 2620 1430 0 1 {name=l166 lab=good}
C {lab_pin.sym} 2620 1400 0 1 {name=l167 lab=VDD}
T {bad wins while VDD is below tf} 2640 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M36 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l168 lab=good}
C {lab_pin.sym} -20 1600 0 0 {name=l169 lab=bad}
C {lab_pin.sym} 20 1630 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l171 lab=VSS}
T {LOST COMPARATORS} 0 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1840 0 0 {name=M37 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1810 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} -20 1840 0 0 {name=l173 lab=pg}
C {lab_pin.sym} 20 1870 0 1 {name=l174 lab=tail_l}
C {lab_pin.sym} 20 1840 0 1 {name=l175 lab=VDD}
T {tail, 2 nA at tt} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1840 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1810 0 1 {name=l176 lab=tail_l}
C {lab_pin.sym} 240 1840 0 0 {name=l177 lab=VDDD}
C {lab_pin.sym} 280 1870 0 1 {name=l178 lab=d_l}
C {lab_pin.sym} 280 1840 0 1 {name=l179 lab=VDD}
T {2/2 um, so the offset stays near 3 mV and the output still follows a 1 ms ramp} 300 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1840 0 0 {name=M39 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l180 lab=tail_l}
C {lab_pin.sym} 500 1840 0 0 {name=l181 lab=llo}
C {lab_pin.sym} 540 1870 0 1 {name=l182 lab=o_l}
C {lab_pin.sym} 540 1840 0 1 {name=l183 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1840 0 0 {name=M40 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1810 0 1 {name=l184 lab=d_l}
C {lab_pin.sym} 760 1840 0 0 {name=l185 lab=d_l}
C {lab_pin.sym} 800 1870 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 800 1840 0 1 {name=l187 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1840 0 0 {name=M41 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1810 0 1 {name=l188 lab=o_l}
C {lab_pin.sym} 1020 1840 0 0 {name=l189 lab=d_l}
C {lab_pin.sym} 1060 1870 0 1 {name=l190 lab=VSS}
C {lab_pin.sym} 1060 1840 0 1 {name=l191 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1840 0 0 {name=M42 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1810 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 1280 1840 0 0 {name=l193 lab=pg}
C {lab_pin.sym} 1320 1870 0 1 {name=l194 lab=lost_n}
C {lab_pin.sym} 1320 1840 0 1 {name=l195 lab=VDD}
T {pull-up, 1 nA} 1340 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1840 0 0 {name=M43 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1810 0 1 {name=l196 lab=lost_n}
C {lab_pin.sym} 1540 1840 0 0 {name=l197 lab=o_l}
C {lab_pin.sym} 1580 1870 0 1 {name=l198 lab=lim}
C {lab_pin.sym} 1580 1840 0 1 {name=l199 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1840 0 0 {name=M44 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1810 0 1 {name=l200 lab=lim}
C {lab_pin.sym} 1800 1840 0 0 {name=l201 lab=nb}
C {lab_pin.sym} 1840 1870 0 1 {name=l202 lab=VSS}
C {lab_pin.sym} 1840 1840 0 1 {name=l203 lab=VSS}
T {limits the pull-down to nA, so the kick wins on a drop} 1860 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1840 0 0 {name=M45 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1810 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2060 1840 0 0 {name=l205 lab=pg}
C {lab_pin.sym} 2100 1870 0 1 {name=l206 lab=nb}
C {lab_pin.sym} 2100 1840 0 1 {name=l207 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1840 0 0 {name=M46 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1810 0 1 {name=l208 lab=nb}
C {lab_pin.sym} 2320 1840 0 0 {name=l209 lab=nb}
C {lab_pin.sym} 2360 1870 0 1 {name=l210 lab=VSS}
C {lab_pin.sym} 2360 1840 0 1 {name=l211 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 1840 0 0 {name=C5 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 1810 0 0 {name=l212 lab=lost_n}
C {lab_pin.sym} 2600 1870 0 0 {name=l213 lab=VDD}
T {follows VDD while the comparator is unbiased} 2640 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2040 0 0 {name=M47 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} -20 2040 0 0 {name=l215 lab=pg}
C {lab_pin.sym} 20 2070 0 1 {name=l216 lab=tail_h}
C {lab_pin.sym} 20 2040 0 1 {name=l217 lab=VDD}
T {tail, 1 nA at tt} 40 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2040 0 0 {name=M48 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2010 0 1 {name=l218 lab=tail_h}
C {lab_pin.sym} 240 2040 0 0 {name=l219 lab=VDDD}
C {lab_pin.sym} 280 2070 0 1 {name=l220 lab=d_h}
C {lab_pin.sym} 280 2040 0 1 {name=l221 lab=VDD}
T {VDDD against lhi, the rising tap} 300 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2040 0 0 {name=M49 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 0 1 {name=l222 lab=tail_h}
C {lab_pin.sym} 500 2040 0 0 {name=l223 lab=lhi}
C {lab_pin.sym} 540 2070 0 1 {name=l224 lab=o_h}
C {lab_pin.sym} 540 2040 0 1 {name=l225 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2040 0 0 {name=M50 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2010 0 1 {name=l226 lab=d_h}
C {lab_pin.sym} 760 2040 0 0 {name=l227 lab=d_h}
C {lab_pin.sym} 800 2070 0 1 {name=l228 lab=VSS}
C {lab_pin.sym} 800 2040 0 1 {name=l229 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2040 0 0 {name=M51 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 1 {name=l230 lab=o_h}
C {lab_pin.sym} 1020 2040 0 0 {name=l231 lab=d_h}
C {lab_pin.sym} 1060 2070 0 1 {name=l232 lab=VSS}
C {lab_pin.sym} 1060 2040 0 1 {name=l233 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2040 0 0 {name=M52 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2010 0 1 {name=l234 lab=VDD}
C {lab_pin.sym} 1280 2040 0 0 {name=l235 lab=pg}
C {lab_pin.sym} 1320 2070 0 1 {name=l236 lab=below_h}
C {lab_pin.sym} 1320 2040 0 1 {name=l237 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2040 0 0 {name=M53 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2010 0 1 {name=l238 lab=below_h}
C {lab_pin.sym} 1540 2040 0 0 {name=l239 lab=o_h}
C {lab_pin.sym} 1580 2070 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 1580 2040 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 2040 0 0 {name=C6 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2010 0 0 {name=l242 lab=below_h}
C {lab_pin.sym} 1820 2070 0 0 {name=l243 lab=VDD}
T {follows VDD while the comparator is unbiased} 1860 1980 0 0 0.15 0.15 {}
T {FAST LOST ON A VDDD DROP} 0 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2280 0 0 {name=C7 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2250 0 0 {name=l244 lab=VDDD}
C {lab_pin.sym} 0 2310 0 0 {name=l245 lab=kick}
T {pulls kick down on a fast VDDD drop} 40 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2280 0 0 {name=M54 l=3.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2250 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 240 2280 0 0 {name=l247 lab=pg}
C {lab_pin.sym} 280 2310 0 1 {name=l248 lab=kick}
C {lab_pin.sym} 280 2280 0 1 {name=l249 lab=VDD}
T {restores kick with 3 nA, slow against a 1 us drop} 300 2220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2280 0 0 {name=M55 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2250 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 500 2280 0 0 {name=l251 lab=kick}
C {lab_pin.sym} 540 2310 0 1 {name=l252 lab=lost_n}
C {lab_pin.sym} 540 2280 0 1 {name=l253 lab=VDD}
T {raises lost_n within ns while kick is low} 560 2220 0 0 0.15 0.15 {}
T {LOST LATCH AND OUTPUT} 0 2440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2520 0 0 {name=M56 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} -20 2520 0 0 {name=l255 lab=lost_n}
C {lab_pin.sym} 20 2550 0 1 {name=l256 lab=lost_b}
C {lab_pin.sym} 20 2520 0 1 {name=l257 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2520 0 0 {name=M57 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2490 0 1 {name=l258 lab=lost_b}
C {lab_pin.sym} 240 2520 0 0 {name=l259 lab=lost_n}
C {lab_pin.sym} 280 2550 0 1 {name=l260 lab=VSS}
C {lab_pin.sym} 280 2520 0 1 {name=l261 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2520 0 0 {name=M58 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l262 lab=VDD}
C {lab_pin.sym} 500 2520 0 0 {name=l263 lab=lost_b}
C {lab_pin.sym} 540 2550 0 1 {name=l264 lab=lost_q}
C {lab_pin.sym} 540 2520 0 1 {name=l265 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2520 0 0 {name=M59 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2490 0 1 {name=l266 lab=VDD}
C {lab_pin.sym} 760 2520 0 0 {name=l267 lab=lost_qb}
C {lab_pin.sym} 800 2550 0 1 {name=l268 lab=lost_q}
C {lab_pin.sym} 800 2520 0 1 {name=l269 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2520 0 0 {name=M60 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2490 0 1 {name=l270 lab=lost_q}
C {lab_pin.sym} 1020 2520 0 0 {name=l271 lab=lost_b}
C {lab_pin.sym} 1060 2550 0 1 {name=l272 lab=k1}
C {lab_pin.sym} 1060 2520 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2520 0 0 {name=M61 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2490 0 1 {name=l274 lab=k1}
C {lab_pin.sym} 1280 2520 0 0 {name=l275 lab=lost_qb}
C {lab_pin.sym} 1320 2550 0 1 {name=l276 lab=VSS}
C {lab_pin.sym} 1320 2520 0 1 {name=l277 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2520 0 0 {name=M62 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2490 0 1 {name=l278 lab=VDD}
C {lab_pin.sym} 1540 2520 0 0 {name=l279 lab=below_h}
C {lab_pin.sym} 1580 2550 0 1 {name=l280 lab=lost_qb}
C {lab_pin.sym} 1580 2520 0 1 {name=l281 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2520 0 0 {name=M63 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2490 0 1 {name=l282 lab=VDD}
C {lab_pin.sym} 1800 2520 0 0 {name=l283 lab=lost_q}
C {lab_pin.sym} 1840 2550 0 1 {name=l284 lab=lost_qb}
C {lab_pin.sym} 1840 2520 0 1 {name=l285 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2520 0 0 {name=M64 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2490 0 1 {name=l286 lab=lost_qb}
C {lab_pin.sym} 2060 2520 0 0 {name=l287 lab=below_h}
C {lab_pin.sym} 2100 2550 0 1 {name=l288 lab=k2}
C {lab_pin.sym} 2100 2520 0 1 {name=l289 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2520 0 0 {name=M65 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2490 0 1 {name=l290 lab=k2}
C {lab_pin.sym} 2320 2520 0 0 {name=l291 lab=lost_q}
C {lab_pin.sym} 2360 2550 0 1 {name=l292 lab=VSS}
C {lab_pin.sym} 2360 2520 0 1 {name=l293 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2520 0 0 {name=M66 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2490 0 1 {name=l294 lab=VDD}
C {lab_pin.sym} 2580 2520 0 0 {name=l295 lab=lost_q}
C {lab_pin.sym} 2620 2550 0 1 {name=l296 lab=lostx_b}
C {lab_pin.sym} 2620 2520 0 1 {name=l297 lab=VDD}
T {lost wins below llo and on a kick} 2640 2460 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2720 0 0 {name=M67 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l298 lab=lostx_b}
C {lab_pin.sym} -20 2720 0 0 {name=l299 lab=lost_q}
C {lab_pin.sym} 20 2750 0 1 {name=l300 lab=VSS}
C {lab_pin.sym} 20 2720 0 1 {name=l301 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2720 0 0 {name=M68 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2690 0 1 {name=l302 lab=VDD}
C {lab_pin.sym} 240 2720 0 0 {name=l303 lab=lostx_b}
C {lab_pin.sym} 280 2750 0 1 {name=l304 lab=LOST}
C {lab_pin.sym} 280 2720 0 1 {name=l305 lab=VDD}
T {nine FORCE inputs} 300 2660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2720 0 0 {name=M69 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 1 {name=l306 lab=LOST}
C {lab_pin.sym} 500 2720 0 0 {name=l307 lab=lostx_b}
C {lab_pin.sym} 540 2750 0 1 {name=l308 lab=VSS}
C {lab_pin.sym} 540 2720 0 1 {name=l309 lab=VSS}
T {VDD_OK IN THE VDDD DOMAIN} 0 2880 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2960 0 0 {name=M70 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l310 lab=ok_b}
C {lab_pin.sym} -20 2960 0 0 {name=l311 lab=good}
C {lab_pin.sym} 20 2990 0 1 {name=l312 lab=ok_m}
C {lab_pin.sym} 20 2960 0 1 {name=l313 lab=VSS}
T {hv gates, VDDD supply} 40 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2960 0 0 {name=M71 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2930 0 1 {name=l314 lab=ok_m}
C {lab_pin.sym} 240 2960 0 0 {name=l315 lab=lostx_b}
C {lab_pin.sym} 280 2990 0 1 {name=l316 lab=VSS}
C {lab_pin.sym} 280 2960 0 1 {name=l317 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2960 0 0 {name=M72 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2930 0 1 {name=l318 lab=VDDD}
C {lab_pin.sym} 500 2960 0 0 {name=l319 lab=good}
C {lab_pin.sym} 540 2990 0 1 {name=l320 lab=ok_b}
C {lab_pin.sym} 540 2960 0 1 {name=l321 lab=VDDD}
T {off with its gate at VDD} 560 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2960 0 0 {name=M73 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2930 0 1 {name=l322 lab=VDDD}
C {lab_pin.sym} 760 2960 0 0 {name=l323 lab=lostx_b}
C {lab_pin.sym} 800 2990 0 1 {name=l324 lab=ok_b}
C {lab_pin.sym} 800 2960 0 1 {name=l325 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1040 2960 0 0 {name=C8 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2930 0 0 {name=l326 lab=ok_b}
C {lab_pin.sym} 1040 2990 0 0 {name=l327 lab=VDDD}
T {ok_b follows a fast VDDD ramp while the hv pmos are still off} 1080 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2960 0 0 {name=M74 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2930 0 1 {name=l328 lab=VDDD}
C {lab_pin.sym} 1280 2960 0 0 {name=l329 lab=ok_b}
C {lab_pin.sym} 1320 2990 0 1 {name=l330 lab=ok_p}
C {lab_pin.sym} 1320 2960 0 1 {name=l331 lab=VDDD}
T {weak, so VDD_OK stays low at low VDDD} 1340 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2960 0 0 {name=M75 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2930 0 1 {name=l332 lab=ok_p}
C {lab_pin.sym} 1540 2960 0 0 {name=l333 lab=LOST}
C {lab_pin.sym} 1580 2990 0 1 {name=l334 lab=VDD_OK}
C {lab_pin.sym} 1580 2960 0 1 {name=l335 lab=VDDD}
T {off while LOST is high} 1600 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2960 0 0 {name=M76 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2930 0 1 {name=l336 lab=VDD_OK}
C {lab_pin.sym} 1800 2960 0 0 {name=l337 lab=ok_b}
C {lab_pin.sym} 1840 2990 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 1840 2960 0 1 {name=l339 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2960 0 0 {name=M77 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2930 0 1 {name=l340 lab=VDD_OK}
C {lab_pin.sym} 2060 2960 0 0 {name=l341 lab=LOST}
C {lab_pin.sym} 2100 2990 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 2100 2960 0 1 {name=l343 lab=VSS}
T {holds VDD_OK low while LOST is high, whatever ok_b} 2120 2900 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2340 2960 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2340 2930 0 0 {name=l344 lab=LOST}
C {lab_pin.sym} 2340 2990 0 0 {name=l345 lab=VSS}
T {wire} 2380 2900 0 0 0.15 0.15 {}
