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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ng}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {long mirror, matched at nA} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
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
T {START-UP} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l28 lab=start}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=ng}
C {lab_pin.sym} 20 240 0 1 {name=l30 lab=VDD}
T {feeds ng until start charges} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 240 240 0 0 {name=l32 lab=pg}
C {lab_pin.sym} 280 270 0 1 {name=l33 lab=start}
C {lab_pin.sym} 280 240 0 1 {name=l34 lab=VDD}
T {a tenth of a branch, so start stays low while the loop is weak} 300 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=C2 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l35 lab=start}
C {lab_pin.sym} 520 270 0 0 {name=l36 lab=VSS}
T {about 0.5 ms to charge at slow_cold} 560 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=M7 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 760 240 0 0 {name=l38 lab=start}
C {lab_pin.sym} 800 270 0 1 {name=l39 lab=top}
C {lab_pin.sym} 800 240 0 1 {name=l40 lab=VDD}
T {holds the string at VDD until start charges, so neither VDD_OK comparator can see VDD above it} 820 180 0 0 0.15 0.15 {}
T {BANDGAP STRING} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M8 l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l42 lab=pg}
C {lab_pin.sym} 20 510 0 1 {name=l43 lab=top}
C {lab_pin.sym} 20 480 0 1 {name=l44 lab=VDD}
T {4x the branch current} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 480 0 0 {name=R2 w=0.5e-6 l=2820u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l45 lab=top}
C {lab_pin.sym} 260 510 0 0 {name=l46 lab=tf}
T {VDD_OK rising tap, 0.1 V above tf} 300 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 480 0 0 {name=R3 w=0.5e-6 l=7900u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l47 lab=tf}
C {lab_pin.sym} 520 510 0 0 {name=l48 lab=lhi}
T {tf near 1.25 V, flat within 70 mV} 560 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 480 0 0 {name=R4 w=0.5e-6 l=1410u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l49 lab=lhi}
C {lab_pin.sym} 780 510 0 0 {name=l50 lab=llo}
T {LOST hysteresis, 50 mV} 820 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 480 0 0 {name=R5 w=0.5e-6 l=8650u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l51 lab=llo}
C {lab_pin.sym} 1040 510 0 0 {name=l52 lab=e3}
T {llo near 0.92 V at tt} 1080 420 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1300 480 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=2u m=1}
C {lab_pin.sym} 1320 450 0 1 {name=l53 lab=e3}
C {lab_pin.sym} 1280 480 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1320 510 0 1 {name=l55 lab=VSS}
T {unit pnp} 1340 420 0 0 0.15 0.15 {}
T {VDD DIVIDER} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M9 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l57 lab=mid}
C {lab_pin.sym} 20 750 0 1 {name=l58 lab=dv1}
C {lab_pin.sym} 20 720 0 1 {name=l59 lab=VDD}
T {eight in series per half, long so the divider draws a few nA} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 720 0 0 {name=M10 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l60 lab=dv1}
C {lab_pin.sym} 240 720 0 0 {name=l61 lab=mid}
C {lab_pin.sym} 280 750 0 1 {name=l62 lab=dv2}
C {lab_pin.sym} 280 720 0 1 {name=l63 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 0 {name=M11 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l64 lab=dv2}
C {lab_pin.sym} 500 720 0 0 {name=l65 lab=mid}
C {lab_pin.sym} 540 750 0 1 {name=l66 lab=dv3}
C {lab_pin.sym} 540 720 0 1 {name=l67 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 720 0 0 {name=M12 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l68 lab=dv3}
C {lab_pin.sym} 760 720 0 0 {name=l69 lab=mid}
C {lab_pin.sym} 800 750 0 1 {name=l70 lab=dv4}
C {lab_pin.sym} 800 720 0 1 {name=l71 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=M13 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l72 lab=dv4}
C {lab_pin.sym} 1020 720 0 0 {name=l73 lab=mid}
C {lab_pin.sym} 1060 750 0 1 {name=l74 lab=dv5}
C {lab_pin.sym} 1060 720 0 1 {name=l75 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 720 0 0 {name=M14 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l76 lab=dv5}
C {lab_pin.sym} 1280 720 0 0 {name=l77 lab=mid}
C {lab_pin.sym} 1320 750 0 1 {name=l78 lab=dv6}
C {lab_pin.sym} 1320 720 0 1 {name=l79 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=M15 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l80 lab=dv6}
C {lab_pin.sym} 1540 720 0 0 {name=l81 lab=mid}
C {lab_pin.sym} 1580 750 0 1 {name=l82 lab=dv7}
C {lab_pin.sym} 1580 720 0 1 {name=l83 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 720 0 0 {name=M16 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l84 lab=dv7}
C {lab_pin.sym} 1800 720 0 0 {name=l85 lab=mid}
C {lab_pin.sym} 1840 750 0 1 {name=l86 lab=mid}
C {lab_pin.sym} 1840 720 0 1 {name=l87 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 720 0 0 {name=M17 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l88 lab=mid}
C {lab_pin.sym} 2060 720 0 0 {name=l89 lab=VSS}
C {lab_pin.sym} 2100 750 0 1 {name=l90 lab=dv9}
C {lab_pin.sym} 2100 720 0 1 {name=l91 lab=mid}
T {same half in its own well, so mid is VDD/2} 2120 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 720 0 0 {name=M18 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l92 lab=dv9}
C {lab_pin.sym} 2320 720 0 0 {name=l93 lab=VSS}
C {lab_pin.sym} 2360 750 0 1 {name=l94 lab=dv10}
C {lab_pin.sym} 2360 720 0 1 {name=l95 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 720 0 0 {name=M19 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l96 lab=dv10}
C {lab_pin.sym} 2580 720 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 2620 750 0 1 {name=l98 lab=dv11}
C {lab_pin.sym} 2620 720 0 1 {name=l99 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=M20 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l100 lab=dv11}
C {lab_pin.sym} -20 920 0 0 {name=l101 lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l102 lab=dv12}
C {lab_pin.sym} 20 920 0 1 {name=l103 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 920 0 0 {name=M21 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 1 {name=l104 lab=dv12}
C {lab_pin.sym} 240 920 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 280 950 0 1 {name=l106 lab=dv13}
C {lab_pin.sym} 280 920 0 1 {name=l107 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 920 0 0 {name=M22 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 1 {name=l108 lab=dv13}
C {lab_pin.sym} 500 920 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 540 950 0 1 {name=l110 lab=dv14}
C {lab_pin.sym} 540 920 0 1 {name=l111 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 920 0 0 {name=M23 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 890 0 1 {name=l112 lab=dv14}
C {lab_pin.sym} 760 920 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 800 950 0 1 {name=l114 lab=dv15}
C {lab_pin.sym} 800 920 0 1 {name=l115 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 920 0 0 {name=M24 l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l116 lab=dv15}
C {lab_pin.sym} 1020 920 0 0 {name=l117 lab=VSS}
C {lab_pin.sym} 1060 950 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1060 920 0 1 {name=l119 lab=mid}
T {VDD_OK COMPARATORS} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1160 0 0 {name=M25 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} -20 1160 0 0 {name=l121 lab=pg}
C {lab_pin.sym} 20 1190 0 1 {name=l122 lab=tail_f}
C {lab_pin.sym} 20 1160 0 1 {name=l123 lab=VDD}
T {tail, 0.5 nA at tt} 40 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1160 0 0 {name=M26 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l124 lab=tail_f}
C {lab_pin.sym} 240 1160 0 0 {name=l125 lab=tf}
C {lab_pin.sym} 280 1190 0 1 {name=l126 lab=df}
C {lab_pin.sym} 280 1160 0 1 {name=l127 lab=VDD}
T {mid against tf, the falling tap} 300 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1160 0 0 {name=M27 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l128 lab=tail_f}
C {lab_pin.sym} 500 1160 0 0 {name=l129 lab=mid}
C {lab_pin.sym} 540 1190 0 1 {name=l130 lab=of}
C {lab_pin.sym} 540 1160 0 1 {name=l131 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1160 0 0 {name=M28 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 1 {name=l132 lab=df}
C {lab_pin.sym} 760 1160 0 0 {name=l133 lab=df}
C {lab_pin.sym} 800 1190 0 1 {name=l134 lab=VSS}
C {lab_pin.sym} 800 1160 0 1 {name=l135 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1160 0 0 {name=M29 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l136 lab=of}
C {lab_pin.sym} 1020 1160 0 0 {name=l137 lab=df}
C {lab_pin.sym} 1060 1190 0 1 {name=l138 lab=VSS}
C {lab_pin.sym} 1060 1160 0 1 {name=l139 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1160 0 0 {name=M30 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l140 lab=VDD}
C {lab_pin.sym} 1280 1160 0 0 {name=l141 lab=pg}
C {lab_pin.sym} 1320 1190 0 1 {name=l142 lab=above_f}
C {lab_pin.sym} 1320 1160 0 1 {name=l143 lab=VDD}
T {pull-up, 0.5 nA} 1340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1160 0 0 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 1 {name=l144 lab=above_f}
C {lab_pin.sym} 1540 1160 0 0 {name=l145 lab=of}
C {lab_pin.sym} 1580 1190 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1580 1160 0 1 {name=l147 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 1160 0 0 {name=C3 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l148 lab=above_f}
C {lab_pin.sym} 1820 1190 0 0 {name=l149 lab=VSS}
T {holds above_f low while VDD ramps} 1860 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1160 0 0 {name=M32 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 2060 1160 0 0 {name=l151 lab=pg}
C {lab_pin.sym} 2100 1190 0 1 {name=l152 lab=tail_r}
C {lab_pin.sym} 2100 1160 0 1 {name=l153 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1160 0 0 {name=M33 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1130 0 1 {name=l154 lab=tail_r}
C {lab_pin.sym} 2320 1160 0 0 {name=l155 lab=top}
C {lab_pin.sym} 2360 1190 0 1 {name=l156 lab=dr}
C {lab_pin.sym} 2360 1160 0 1 {name=l157 lab=VDD}
T {mid against top, the rising tap} 2380 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1160 0 0 {name=M34 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1130 0 1 {name=l158 lab=tail_r}
C {lab_pin.sym} 2580 1160 0 0 {name=l159 lab=mid}
C {lab_pin.sym} 2620 1190 0 1 {name=l160 lab=or}
C {lab_pin.sym} 2620 1160 0 1 {name=l161 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=M35 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l162 lab=dr}
C {lab_pin.sym} -20 1360 0 0 {name=l163 lab=dr}
C {lab_pin.sym} 20 1390 0 1 {name=l164 lab=VSS}
C {lab_pin.sym} 20 1360 0 1 {name=l165 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1360 0 0 {name=M36 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 1 {name=l166 lab=or}
C {lab_pin.sym} 240 1360 0 0 {name=l167 lab=dr}
C {lab_pin.sym} 280 1390 0 1 {name=l168 lab=VSS}
C {lab_pin.sym} 280 1360 0 1 {name=l169 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=M37 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} 500 1360 0 0 {name=l171 lab=pg}
C {lab_pin.sym} 540 1390 0 1 {name=l172 lab=above_r}
C {lab_pin.sym} 540 1360 0 1 {name=l173 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1360 0 0 {name=M38 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 1 {name=l174 lab=above_r}
C {lab_pin.sym} 760 1360 0 0 {name=l175 lab=or}
C {lab_pin.sym} 800 1390 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} 800 1360 0 1 {name=l177 lab=VSS}
T {VDD_OK LATCH} 0 1520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1600 0 0 {name=M39 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} -20 1600 0 0 {name=l179 lab=above_r}
C {lab_pin.sym} 20 1630 0 1 {name=l180 lab=above_rb}
C {lab_pin.sym} 20 1600 0 1 {name=l181 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1600 0 0 {name=M40 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1570 0 1 {name=l182 lab=above_rb}
C {lab_pin.sym} 240 1600 0 0 {name=l183 lab=above_r}
C {lab_pin.sym} 280 1630 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} 280 1600 0 1 {name=l185 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1600 0 0 {name=M41 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1570 0 1 {name=l186 lab=VDD}
C {lab_pin.sym} 500 1600 0 0 {name=l187 lab=above_f}
C {lab_pin.sym} 540 1630 0 1 {name=l188 lab=bad}
C {lab_pin.sym} 540 1600 0 1 {name=l189 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1600 0 0 {name=M42 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1570 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 760 1600 0 0 {name=l191 lab=bad_b}
C {lab_pin.sym} 800 1630 0 1 {name=l192 lab=bad}
C {lab_pin.sym} 800 1600 0 1 {name=l193 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1600 0 0 {name=M43 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1570 0 1 {name=l194 lab=bad}
C {lab_pin.sym} 1020 1600 0 0 {name=l195 lab=above_f}
C {lab_pin.sym} 1060 1630 0 1 {name=l196 lab=g1}
C {lab_pin.sym} 1060 1600 0 1 {name=l197 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1600 0 0 {name=M44 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1570 0 1 {name=l198 lab=g1}
C {lab_pin.sym} 1280 1600 0 0 {name=l199 lab=bad_b}
C {lab_pin.sym} 1320 1630 0 1 {name=l200 lab=VSS}
C {lab_pin.sym} 1320 1600 0 1 {name=l201 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1600 0 0 {name=M45 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1570 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 1540 1600 0 0 {name=l203 lab=above_rb}
C {lab_pin.sym} 1580 1630 0 1 {name=l204 lab=bad_b}
C {lab_pin.sym} 1580 1600 0 1 {name=l205 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 1600 0 0 {name=M46 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 1570 0 1 {name=l206 lab=VDD}
C {lab_pin.sym} 1800 1600 0 0 {name=l207 lab=bad}
C {lab_pin.sym} 1840 1630 0 1 {name=l208 lab=bad_b}
C {lab_pin.sym} 1840 1600 0 1 {name=l209 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 1600 0 0 {name=M47 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 1570 0 1 {name=l210 lab=bad_b}
C {lab_pin.sym} 2060 1600 0 0 {name=l211 lab=above_rb}
C {lab_pin.sym} 2100 1630 0 1 {name=l212 lab=g2}
C {lab_pin.sym} 2100 1600 0 1 {name=l213 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1600 0 0 {name=M48 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1570 0 1 {name=l214 lab=g2}
C {lab_pin.sym} 2320 1600 0 0 {name=l215 lab=bad}
C {lab_pin.sym} 2360 1630 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 2360 1600 0 1 {name=l217 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1600 0 0 {name=M49 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1570 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 2580 1600 0 0 {name=l219 lab=bad}
C {lab_pin.sym} 2620 1630 0 1 {name=l220 lab=good}
C {lab_pin.sym} 2620 1600 0 1 {name=l221 lab=VDD}
T {bad wins while VDD is below tf} 2640 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=M50 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l222 lab=good}
C {lab_pin.sym} -20 1800 0 0 {name=l223 lab=bad}
C {lab_pin.sym} 20 1830 0 1 {name=l224 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l225 lab=VSS}
T {LOST COMPARATORS} 0 1960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2040 0 0 {name=M51 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} -20 2040 0 0 {name=l227 lab=pg}
C {lab_pin.sym} 20 2070 0 1 {name=l228 lab=tail_l}
C {lab_pin.sym} 20 2040 0 1 {name=l229 lab=VDD}
T {tail, 2 nA at tt} 40 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2040 0 0 {name=M52 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2010 0 1 {name=l230 lab=tail_l}
C {lab_pin.sym} 240 2040 0 0 {name=l231 lab=VDDD}
C {lab_pin.sym} 280 2070 0 1 {name=l232 lab=d_l}
C {lab_pin.sym} 280 2040 0 1 {name=l233 lab=VDD}
T {small, so the output moves within 20 us on a 1 ms ramp} 300 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2040 0 0 {name=M53 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2010 0 1 {name=l234 lab=tail_l}
C {lab_pin.sym} 500 2040 0 0 {name=l235 lab=llo}
C {lab_pin.sym} 540 2070 0 1 {name=l236 lab=o_l}
C {lab_pin.sym} 540 2040 0 1 {name=l237 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2040 0 0 {name=M54 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2010 0 1 {name=l238 lab=d_l}
C {lab_pin.sym} 760 2040 0 0 {name=l239 lab=d_l}
C {lab_pin.sym} 800 2070 0 1 {name=l240 lab=VSS}
C {lab_pin.sym} 800 2040 0 1 {name=l241 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2040 0 0 {name=M55 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2010 0 1 {name=l242 lab=o_l}
C {lab_pin.sym} 1020 2040 0 0 {name=l243 lab=d_l}
C {lab_pin.sym} 1060 2070 0 1 {name=l244 lab=VSS}
C {lab_pin.sym} 1060 2040 0 1 {name=l245 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2040 0 0 {name=M56 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2010 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 1280 2040 0 0 {name=l247 lab=pg}
C {lab_pin.sym} 1320 2070 0 1 {name=l248 lab=lost_n}
C {lab_pin.sym} 1320 2040 0 1 {name=l249 lab=VDD}
T {pull-up, 1 nA} 1340 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2040 0 0 {name=M57 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2010 0 1 {name=l250 lab=lost_n}
C {lab_pin.sym} 1540 2040 0 0 {name=l251 lab=o_l}
C {lab_pin.sym} 1580 2070 0 1 {name=l252 lab=lim}
C {lab_pin.sym} 1580 2040 0 1 {name=l253 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 2040 0 0 {name=M58 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 2010 0 1 {name=l254 lab=lim}
C {lab_pin.sym} 1800 2040 0 0 {name=l255 lab=nb}
C {lab_pin.sym} 1840 2070 0 1 {name=l256 lab=VSS}
C {lab_pin.sym} 1840 2040 0 1 {name=l257 lab=VSS}
T {limits the pull-down to nA, so the kick wins on a drop} 1860 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 2040 0 0 {name=M59 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 2010 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 2060 2040 0 0 {name=l259 lab=pg}
C {lab_pin.sym} 2100 2070 0 1 {name=l260 lab=nb}
C {lab_pin.sym} 2100 2040 0 1 {name=l261 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2040 0 0 {name=M60 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2010 0 1 {name=l262 lab=nb}
C {lab_pin.sym} 2320 2040 0 0 {name=l263 lab=nb}
C {lab_pin.sym} 2360 2070 0 1 {name=l264 lab=VSS}
C {lab_pin.sym} 2360 2040 0 1 {name=l265 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 2040 0 0 {name=C4 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2600 2010 0 0 {name=l266 lab=lost_n}
C {lab_pin.sym} 2600 2070 0 0 {name=l267 lab=VDD}
T {follows VDD while the comparator is unbiased} 2640 1980 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2240 0 0 {name=M61 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l268 lab=VDD}
C {lab_pin.sym} -20 2240 0 0 {name=l269 lab=pg}
C {lab_pin.sym} 20 2270 0 1 {name=l270 lab=tail_h}
C {lab_pin.sym} 20 2240 0 1 {name=l271 lab=VDD}
T {tail, 1 nA at tt} 40 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2240 0 0 {name=M62 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2210 0 1 {name=l272 lab=tail_h}
C {lab_pin.sym} 240 2240 0 0 {name=l273 lab=VDDD}
C {lab_pin.sym} 280 2270 0 1 {name=l274 lab=d_h}
C {lab_pin.sym} 280 2240 0 1 {name=l275 lab=VDD}
T {VDDD against lhi, the rising tap} 300 2180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2240 0 0 {name=M63 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2210 0 1 {name=l276 lab=tail_h}
C {lab_pin.sym} 500 2240 0 0 {name=l277 lab=lhi}
C {lab_pin.sym} 540 2270 0 1 {name=l278 lab=o_h}
C {lab_pin.sym} 540 2240 0 1 {name=l279 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2240 0 0 {name=M64 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2210 0 1 {name=l280 lab=d_h}
C {lab_pin.sym} 760 2240 0 0 {name=l281 lab=d_h}
C {lab_pin.sym} 800 2270 0 1 {name=l282 lab=VSS}
C {lab_pin.sym} 800 2240 0 1 {name=l283 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2240 0 0 {name=M65 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2210 0 1 {name=l284 lab=o_h}
C {lab_pin.sym} 1020 2240 0 0 {name=l285 lab=d_h}
C {lab_pin.sym} 1060 2270 0 1 {name=l286 lab=VSS}
C {lab_pin.sym} 1060 2240 0 1 {name=l287 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 2240 0 0 {name=M66 l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2210 0 1 {name=l288 lab=VDD}
C {lab_pin.sym} 1280 2240 0 0 {name=l289 lab=pg}
C {lab_pin.sym} 1320 2270 0 1 {name=l290 lab=below_h}
C {lab_pin.sym} 1320 2240 0 1 {name=l291 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 2240 0 0 {name=M67 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2210 0 1 {name=l292 lab=below_h}
C {lab_pin.sym} 1540 2240 0 0 {name=l293 lab=o_h}
C {lab_pin.sym} 1580 2270 0 1 {name=l294 lab=VSS}
C {lab_pin.sym} 1580 2240 0 1 {name=l295 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 2240 0 0 {name=C5 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 2210 0 0 {name=l296 lab=below_h}
C {lab_pin.sym} 1820 2270 0 0 {name=l297 lab=VDD}
T {follows VDD while the comparator is unbiased} 1860 2180 0 0 0.15 0.15 {}
T {FAST LOST ON A VDDD DROP} 0 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 2480 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l298 lab=VDDD}
C {lab_pin.sym} 0 2510 0 0 {name=l299 lab=kick}
T {pulls kick down on a fast VDDD drop} 40 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2480 0 0 {name=M68 l=3.3u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2450 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 240 2480 0 0 {name=l301 lab=pg}
C {lab_pin.sym} 280 2510 0 1 {name=l302 lab=kick}
C {lab_pin.sym} 280 2480 0 1 {name=l303 lab=VDD}
T {restores kick with 3 nA, slow against a 1 us drop} 300 2420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2480 0 0 {name=M69 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2450 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 500 2480 0 0 {name=l305 lab=kick}
C {lab_pin.sym} 540 2510 0 1 {name=l306 lab=lost_n}
C {lab_pin.sym} 540 2480 0 1 {name=l307 lab=VDD}
T {raises lost_n within ns while kick is low} 560 2420 0 0 0.15 0.15 {}
T {LOST LATCH AND OUTPUT} 0 2640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2720 0 0 {name=M70 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2690 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} -20 2720 0 0 {name=l309 lab=lost_n}
C {lab_pin.sym} 20 2750 0 1 {name=l310 lab=lost_b}
C {lab_pin.sym} 20 2720 0 1 {name=l311 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2720 0 0 {name=M71 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2690 0 1 {name=l312 lab=lost_b}
C {lab_pin.sym} 240 2720 0 0 {name=l313 lab=lost_n}
C {lab_pin.sym} 280 2750 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} 280 2720 0 1 {name=l315 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2720 0 0 {name=M72 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2690 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 500 2720 0 0 {name=l317 lab=lost_b}
C {lab_pin.sym} 540 2750 0 1 {name=l318 lab=lost_q}
C {lab_pin.sym} 540 2720 0 1 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2720 0 0 {name=M73 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2690 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 760 2720 0 0 {name=l321 lab=lost_qb}
C {lab_pin.sym} 800 2750 0 1 {name=l322 lab=lost_q}
C {lab_pin.sym} 800 2720 0 1 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 2720 0 0 {name=M74 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 2690 0 1 {name=l324 lab=lost_q}
C {lab_pin.sym} 1020 2720 0 0 {name=l325 lab=lost_b}
C {lab_pin.sym} 1060 2750 0 1 {name=l326 lab=k1}
C {lab_pin.sym} 1060 2720 0 1 {name=l327 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 2720 0 0 {name=M75 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 2690 0 1 {name=l328 lab=k1}
C {lab_pin.sym} 1280 2720 0 0 {name=l329 lab=lost_qb}
C {lab_pin.sym} 1320 2750 0 1 {name=l330 lab=VSS}
C {lab_pin.sym} 1320 2720 0 1 {name=l331 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 2720 0 0 {name=M76 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 2690 0 1 {name=l332 lab=VDD}
C {lab_pin.sym} 1540 2720 0 0 {name=l333 lab=below_h}
C {lab_pin.sym} 1580 2750 0 1 {name=l334 lab=lost_qb}
C {lab_pin.sym} 1580 2720 0 1 {name=l335 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 2720 0 0 {name=M77 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 2690 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 1800 2720 0 0 {name=l337 lab=lost_q}
C {lab_pin.sym} 1840 2750 0 1 {name=l338 lab=lost_qb}
C {lab_pin.sym} 1840 2720 0 1 {name=l339 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 2720 0 0 {name=M78 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 2690 0 1 {name=l340 lab=lost_qb}
C {lab_pin.sym} 2060 2720 0 0 {name=l341 lab=below_h}
C {lab_pin.sym} 2100 2750 0 1 {name=l342 lab=k2}
C {lab_pin.sym} 2100 2720 0 1 {name=l343 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 2720 0 0 {name=M79 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 2690 0 1 {name=l344 lab=k2}
C {lab_pin.sym} 2320 2720 0 0 {name=l345 lab=lost_q}
C {lab_pin.sym} 2360 2750 0 1 {name=l346 lab=VSS}
C {lab_pin.sym} 2360 2720 0 1 {name=l347 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 2720 0 0 {name=M80 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2690 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 2580 2720 0 0 {name=l349 lab=lost_q}
C {lab_pin.sym} 2620 2750 0 1 {name=l350 lab=lostx_b}
C {lab_pin.sym} 2620 2720 0 1 {name=l351 lab=VDD}
T {lost wins below llo and on a kick} 2640 2660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2920 0 0 {name=M81 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2890 0 1 {name=l352 lab=lostx_b}
C {lab_pin.sym} -20 2920 0 0 {name=l353 lab=lost_q}
C {lab_pin.sym} 20 2950 0 1 {name=l354 lab=VSS}
C {lab_pin.sym} 20 2920 0 1 {name=l355 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 2920 0 0 {name=M82 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2890 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 240 2920 0 0 {name=l357 lab=lostx_b}
C {lab_pin.sym} 280 2950 0 1 {name=l358 lab=LOST}
C {lab_pin.sym} 280 2920 0 1 {name=l359 lab=VDD}
T {nine FORCE inputs} 300 2860 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 2920 0 0 {name=M83 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2890 0 1 {name=l360 lab=LOST}
C {lab_pin.sym} 500 2920 0 0 {name=l361 lab=lostx_b}
C {lab_pin.sym} 540 2950 0 1 {name=l362 lab=VSS}
C {lab_pin.sym} 540 2920 0 1 {name=l363 lab=VSS}
T {VDD_OK IN THE VDDD DOMAIN} 0 3080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3160 0 0 {name=M84 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3130 0 1 {name=l364 lab=ok_b}
C {lab_pin.sym} -20 3160 0 0 {name=l365 lab=good}
C {lab_pin.sym} 20 3190 0 1 {name=l366 lab=ok_m}
C {lab_pin.sym} 20 3160 0 1 {name=l367 lab=VSS}
T {hv gates, VDDD supply} 40 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 3160 0 0 {name=M85 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3130 0 1 {name=l368 lab=ok_m}
C {lab_pin.sym} 240 3160 0 0 {name=l369 lab=lostx_b}
C {lab_pin.sym} 280 3190 0 1 {name=l370 lab=VSS}
C {lab_pin.sym} 280 3160 0 1 {name=l371 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 3160 0 0 {name=M86 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3130 0 1 {name=l372 lab=VDDD}
C {lab_pin.sym} 500 3160 0 0 {name=l373 lab=good}
C {lab_pin.sym} 540 3190 0 1 {name=l374 lab=ok_b}
C {lab_pin.sym} 540 3160 0 1 {name=l375 lab=VDDD}
T {off with its gate at VDD} 560 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 3160 0 0 {name=M87 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 3130 0 1 {name=l376 lab=VDDD}
C {lab_pin.sym} 760 3160 0 0 {name=l377 lab=lostx_b}
C {lab_pin.sym} 800 3190 0 1 {name=l378 lab=ok_b}
C {lab_pin.sym} 800 3160 0 1 {name=l379 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1040 3160 0 0 {name=C7 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 3130 0 0 {name=l380 lab=ok_b}
C {lab_pin.sym} 1040 3190 0 0 {name=l381 lab=VDDD}
T {ok_b follows a fast VDDD ramp while the hv pmos are still off} 1080 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 3160 0 0 {name=M88 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 3130 0 1 {name=l382 lab=VDDD}
C {lab_pin.sym} 1280 3160 0 0 {name=l383 lab=ok_b}
C {lab_pin.sym} 1320 3190 0 1 {name=l384 lab=VDD_OK}
C {lab_pin.sym} 1320 3160 0 1 {name=l385 lab=VDDD}
T {weak, so VDD_OK stays low at low VDDD} 1340 3100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 3160 0 0 {name=M89 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 3130 0 1 {name=l386 lab=VDD_OK}
C {lab_pin.sym} 1540 3160 0 0 {name=l387 lab=ok_b}
C {lab_pin.sym} 1580 3190 0 1 {name=l388 lab=VSS}
C {lab_pin.sym} 1580 3160 0 1 {name=l389 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 3160 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 3130 0 0 {name=l390 lab=LOST}
C {lab_pin.sym} 1820 3190 0 0 {name=l391 lab=VSS}
T {wire} 1860 3100 0 0 0.15 0.15 {}
