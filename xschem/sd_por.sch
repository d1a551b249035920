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
T {START-UP} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M5 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l26 lab=start}
C {lab_pin.sym} 20 270 0 1 {name=l27 lab=ng}
C {lab_pin.sym} 20 240 0 1 {name=l28 lab=VDD}
T {feeds ng until start charges} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=M6 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 240 240 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 280 270 0 1 {name=l31 lab=start}
C {lab_pin.sym} 280 240 0 1 {name=l32 lab=VDD}
T {a tenth of a branch, so start stays low while the loop is weak} 300 180 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 240 0 0 {name=C1 model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l33 lab=start}
C {lab_pin.sym} 520 270 0 0 {name=l34 lab=VSS}
T {about 0.5 ms to charge at slow_cold} 560 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=M7 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 760 240 0 0 {name=l36 lab=start}
C {lab_pin.sym} 800 270 0 1 {name=l37 lab=top}
C {lab_pin.sym} 800 240 0 1 {name=l38 lab=VDD}
T {string held high until the loop runs, so VDD_OK stays low} 820 180 0 0 0.15 0.15 {}
T {BANDGAP STRING} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 480 0 0 {name=M8 l=10u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -20 480 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 20 510 0 1 {name=l41 lab=top}
C {lab_pin.sym} 20 480 0 1 {name=l42 lab=VDD}
T {4x the branch current} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 260 480 0 0 {name=R2 w=0.5e-6 l=2820u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 450 0 0 {name=l43 lab=top}
C {lab_pin.sym} 260 510 0 0 {name=l44 lab=tf}
T {VDD_OK rising tap, 0.1 V above tf} 300 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 520 480 0 0 {name=R3 w=0.5e-6 l=7900u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 450 0 0 {name=l45 lab=tf}
C {lab_pin.sym} 520 510 0 0 {name=l46 lab=lhi}
T {tf near 1.25 V, flat within 40 mV} 560 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 780 480 0 0 {name=R4 w=0.5e-6 l=1410u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 450 0 0 {name=l47 lab=lhi}
C {lab_pin.sym} 780 510 0 0 {name=l48 lab=llo}
T {LOST hysteresis, 50 mV} 820 420 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1040 480 0 0 {name=R5 w=0.5e-6 l=8650u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 450 0 0 {name=l49 lab=llo}
C {lab_pin.sym} 1040 510 0 0 {name=l50 lab=e3}
T {llo near 0.92 V at tt} 1080 420 0 0 0.15 0.15 {}
C {sg13g2_pr/pnpMPA.sym} 1300 480 0 0 {name=Q3 model=pnpMPA spiceprefix=X w=1u l=2u m=1}
C {lab_pin.sym} 1320 450 0 1 {name=l51 lab=e3}
C {lab_pin.sym} 1280 480 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1320 510 0 1 {name=l53 lab=VSS}
T {unit pnp} 1340 420 0 0 0.15 0.15 {}
T {VDD DIVIDER} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M9 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l55 lab=mid}
C {lab_pin.sym} 20 750 0 1 {name=l56 lab=dv1}
C {lab_pin.sym} 20 720 0 1 {name=l57 lab=VDD}
T {eight in series per half, long so the divider draws a few nA} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 720 0 0 {name=M10 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l58 lab=dv1}
C {lab_pin.sym} 240 720 0 0 {name=l59 lab=mid}
C {lab_pin.sym} 280 750 0 1 {name=l60 lab=dv2}
C {lab_pin.sym} 280 720 0 1 {name=l61 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 0 {name=M11 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l62 lab=dv2}
C {lab_pin.sym} 500 720 0 0 {name=l63 lab=mid}
C {lab_pin.sym} 540 750 0 1 {name=l64 lab=dv3}
C {lab_pin.sym} 540 720 0 1 {name=l65 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 720 0 0 {name=M12 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l66 lab=dv3}
C {lab_pin.sym} 760 720 0 0 {name=l67 lab=mid}
C {lab_pin.sym} 800 750 0 1 {name=l68 lab=dv4}
C {lab_pin.sym} 800 720 0 1 {name=l69 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 720 0 0 {name=M13 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 690 0 1 {name=l70 lab=dv4}
C {lab_pin.sym} 1020 720 0 0 {name=l71 lab=mid}
C {lab_pin.sym} 1060 750 0 1 {name=l72 lab=dv5}
C {lab_pin.sym} 1060 720 0 1 {name=l73 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 720 0 0 {name=M14 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 690 0 1 {name=l74 lab=dv5}
C {lab_pin.sym} 1280 720 0 0 {name=l75 lab=mid}
C {lab_pin.sym} 1320 750 0 1 {name=l76 lab=dv6}
C {lab_pin.sym} 1320 720 0 1 {name=l77 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 720 0 0 {name=M15 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 690 0 1 {name=l78 lab=dv6}
C {lab_pin.sym} 1540 720 0 0 {name=l79 lab=mid}
C {lab_pin.sym} 1580 750 0 1 {name=l80 lab=dv7}
C {lab_pin.sym} 1580 720 0 1 {name=l81 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 720 0 0 {name=M16 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 690 0 1 {name=l82 lab=dv7}
C {lab_pin.sym} 1800 720 0 0 {name=l83 lab=mid}
C {lab_pin.sym} 1840 750 0 1 {name=l84 lab=mid}
C {lab_pin.sym} 1840 720 0 1 {name=l85 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 720 0 0 {name=M17 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 690 0 1 {name=l86 lab=mid}
C {lab_pin.sym} 2060 720 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2100 750 0 1 {name=l88 lab=dv9}
C {lab_pin.sym} 2100 720 0 1 {name=l89 lab=mid}
T {same half in its own well, so mid is VDD/2} 2120 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 720 0 0 {name=M18 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 690 0 1 {name=l90 lab=dv9}
C {lab_pin.sym} 2320 720 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2360 750 0 1 {name=l92 lab=dv10}
C {lab_pin.sym} 2360 720 0 1 {name=l93 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 720 0 0 {name=M19 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 690 0 1 {name=l94 lab=dv10}
C {lab_pin.sym} 2580 720 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 2620 750 0 1 {name=l96 lab=dv11}
C {lab_pin.sym} 2620 720 0 1 {name=l97 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 920 0 0 {name=M20 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 890 0 1 {name=l98 lab=dv11}
C {lab_pin.sym} -20 920 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 950 0 1 {name=l100 lab=dv12}
C {lab_pin.sym} 20 920 0 1 {name=l101 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 920 0 0 {name=M21 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 890 0 1 {name=l102 lab=dv12}
C {lab_pin.sym} 240 920 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 280 950 0 1 {name=l104 lab=dv13}
C {lab_pin.sym} 280 920 0 1 {name=l105 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 920 0 0 {name=M22 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 890 0 1 {name=l106 lab=dv13}
C {lab_pin.sym} 500 920 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 540 950 0 1 {name=l108 lab=dv14}
C {lab_pin.sym} 540 920 0 1 {name=l109 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 920 0 0 {name=M23 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 890 0 1 {name=l110 lab=dv14}
C {lab_pin.sym} 760 920 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 800 950 0 1 {name=l112 lab=dv15}
C {lab_pin.sym} 800 920 0 1 {name=l113 lab=mid}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 920 0 0 {name=M24 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 890 0 1 {name=l114 lab=dv15}
C {lab_pin.sym} 1020 920 0 0 {name=l115 lab=VSS}
C {lab_pin.sym} 1060 950 0 1 {name=l116 lab=VSS}
C {lab_pin.sym} 1060 920 0 1 {name=l117 lab=mid}
T {VDD_OK COMPARATOR} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1160 0 0 {name=M25 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} -20 1160 0 0 {name=l119 lab=pg}
C {lab_pin.sym} 20 1190 0 1 {name=l120 lab=tail1}
C {lab_pin.sym} 20 1160 0 1 {name=l121 lab=VDD}
T {tail, 1 nA at tt} 40 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1160 0 0 {name=M26 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l122 lab=tail1}
C {lab_pin.sym} 240 1160 0 0 {name=l123 lab=mid}
C {lab_pin.sym} 280 1190 0 1 {name=l124 lab=o1}
C {lab_pin.sym} 280 1160 0 1 {name=l125 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1160 0 0 {name=M27 l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l126 lab=tail1}
C {lab_pin.sym} 500 1160 0 0 {name=l127 lab=refok}
C {lab_pin.sym} 540 1190 0 1 {name=l128 lab=ok_d}
C {lab_pin.sym} 540 1160 0 1 {name=l129 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1160 0 0 {name=M28 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 1 {name=l130 lab=o1}
C {lab_pin.sym} 760 1160 0 0 {name=l131 lab=ok_d}
C {lab_pin.sym} 800 1190 0 1 {name=l132 lab=VSS}
C {lab_pin.sym} 800 1160 0 1 {name=l133 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1160 0 0 {name=M29 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l134 lab=ok_d}
C {lab_pin.sym} 1020 1160 0 0 {name=l135 lab=ok_d}
C {lab_pin.sym} 1060 1190 0 1 {name=l136 lab=VSS}
C {lab_pin.sym} 1060 1160 0 1 {name=l137 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1160 0 0 {name=M30 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 1280 1160 0 0 {name=l139 lab=pg}
C {lab_pin.sym} 1320 1190 0 1 {name=l140 lab=good_n}
C {lab_pin.sym} 1320 1160 0 1 {name=l141 lab=VDD}
T {pull-up, 1 nA} 1340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1160 0 0 {name=M31 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 1 {name=l142 lab=good_n}
C {lab_pin.sym} 1540 1160 0 0 {name=l143 lab=o1}
C {lab_pin.sym} 1580 1190 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1580 1160 0 1 {name=l145 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1820 1160 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1820 1130 0 0 {name=l146 lab=good_n}
C {lab_pin.sym} 1820 1190 0 0 {name=l147 lab=VSS}
T {holds good_n low while VDD ramps} 1860 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1160 0 0 {name=M32 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 1 {name=l148 lab=top}
C {lab_pin.sym} 2060 1160 0 0 {name=l149 lab=good}
C {lab_pin.sym} 2100 1190 0 1 {name=l150 lab=refok}
C {lab_pin.sym} 2100 1160 0 1 {name=l151 lab=VDD}
T {rising tap while VDD_OK is low} 2120 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1160 0 0 {name=M33 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1130 0 1 {name=l152 lab=tf}
C {lab_pin.sym} 2320 1160 0 0 {name=l153 lab=good_b}
C {lab_pin.sym} 2360 1190 0 1 {name=l154 lab=refok}
C {lab_pin.sym} 2360 1160 0 1 {name=l155 lab=VDD}
T {falling tap while VDD_OK is high} 2380 1100 0 0 0.15 0.15 {}
T {LOST COMPARATOR} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M34 l=10u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l156 lab=VDD}
C {lab_pin.sym} -20 1400 0 0 {name=l157 lab=pg}
C {lab_pin.sym} 20 1430 0 1 {name=l158 lab=tail2}
C {lab_pin.sym} 20 1400 0 1 {name=l159 lab=VDD}
T {tail, 2 nA at tt} 40 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1400 0 0 {name=M35 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1370 0 1 {name=l160 lab=tail2}
C {lab_pin.sym} 240 1400 0 0 {name=l161 lab=VDDD}
C {lab_pin.sym} 280 1430 0 1 {name=l162 lab=lost_d}
C {lab_pin.sym} 280 1400 0 1 {name=l163 lab=VDD}
T {small, so the output moves within 20 us on a 1 ms ramp} 300 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1400 0 0 {name=M36 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1370 0 1 {name=l164 lab=tail2}
C {lab_pin.sym} 500 1400 0 0 {name=l165 lab=reflost}
C {lab_pin.sym} 540 1430 0 1 {name=l166 lab=o2}
C {lab_pin.sym} 540 1400 0 1 {name=l167 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1400 0 0 {name=M37 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1370 0 1 {name=l168 lab=lost_d}
C {lab_pin.sym} 760 1400 0 0 {name=l169 lab=lost_d}
C {lab_pin.sym} 800 1430 0 1 {name=l170 lab=VSS}
C {lab_pin.sym} 800 1400 0 1 {name=l171 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1400 0 0 {name=M38 l=2u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1370 0 1 {name=l172 lab=o2}
C {lab_pin.sym} 1020 1400 0 0 {name=l173 lab=lost_d}
C {lab_pin.sym} 1060 1430 0 1 {name=l174 lab=VSS}
C {lab_pin.sym} 1060 1400 0 1 {name=l175 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1400 0 0 {name=M39 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l176 lab=VDD}
C {lab_pin.sym} 1280 1400 0 0 {name=l177 lab=pg}
C {lab_pin.sym} 1320 1430 0 1 {name=l178 lab=lost_n}
C {lab_pin.sym} 1320 1400 0 1 {name=l179 lab=VDD}
T {pull-up, 1 nA} 1340 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 1400 0 0 {name=M40 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1370 0 1 {name=l180 lab=lost_n}
C {lab_pin.sym} 1540 1400 0 0 {name=l181 lab=o2}
C {lab_pin.sym} 1580 1430 0 1 {name=l182 lab=lim}
C {lab_pin.sym} 1580 1400 0 1 {name=l183 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1400 0 0 {name=M41 l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1370 0 1 {name=l184 lab=lim}
C {lab_pin.sym} 1800 1400 0 0 {name=l185 lab=nb}
C {lab_pin.sym} 1840 1430 0 1 {name=l186 lab=VSS}
C {lab_pin.sym} 1840 1400 0 1 {name=l187 lab=VSS}
T {limits the pull-down to nA, so M47 wins on a drop} 1860 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1400 0 0 {name=M42 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1370 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 2060 1400 0 0 {name=l189 lab=pg}
C {lab_pin.sym} 2100 1430 0 1 {name=l190 lab=nb}
C {lab_pin.sym} 2100 1400 0 1 {name=l191 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 1400 0 0 {name=M43 l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 1370 0 1 {name=l192 lab=nb}
C {lab_pin.sym} 2320 1400 0 0 {name=l193 lab=nb}
C {lab_pin.sym} 2360 1430 0 1 {name=l194 lab=VSS}
C {lab_pin.sym} 2360 1400 0 1 {name=l195 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1400 0 0 {name=M44 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1370 0 1 {name=l196 lab=reflost}
C {lab_pin.sym} 2580 1400 0 0 {name=l197 lab=LOST}
C {lab_pin.sym} 2620 1430 0 1 {name=l198 lab=lhi}
C {lab_pin.sym} 2620 1400 0 1 {name=l199 lab=VSS}
T {rising tap while LOST is high} 2640 1340 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1600 0 0 {name=M45 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l200 lab=reflost}
C {lab_pin.sym} -20 1600 0 0 {name=l201 lab=lost_b}
C {lab_pin.sym} 20 1630 0 1 {name=l202 lab=llo}
C {lab_pin.sym} 20 1600 0 1 {name=l203 lab=VSS}
T {falling tap while LOST is low} 40 1540 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 1600 0 0 {name=C3 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1570 0 0 {name=l204 lab=lost_n}
C {lab_pin.sym} 260 1630 0 0 {name=l205 lab=VDD}
T {follows VDD while VDDD is absent} 300 1540 0 0 0.15 0.15 {}
T {FAST LOST ON A VDDD DROP} 0 1760 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=C4 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 0 {name=l206 lab=VDDD}
C {lab_pin.sym} 0 1870 0 0 {name=l207 lab=kick}
T {pulls kick down on a fast VDDD drop} 40 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1840 0 0 {name=M46 l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1810 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 240 1840 0 0 {name=l209 lab=pg}
C {lab_pin.sym} 280 1870 0 1 {name=l210 lab=kick}
C {lab_pin.sym} 280 1840 0 1 {name=l211 lab=VDD}
T {restores kick with 3 nA, slow against a 1 us drop} 300 1780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1840 0 0 {name=M47 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 500 1840 0 0 {name=l213 lab=kick}
C {lab_pin.sym} 540 1870 0 1 {name=l214 lab=lost_n}
C {lab_pin.sym} 540 1840 0 1 {name=l215 lab=VDD}
T {raises lost_n within ns while kick is low} 560 1780 0 0 0.15 0.15 {}
T {LOST OUTPUT} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2080 0 0 {name=M48 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} -20 2080 0 0 {name=l217 lab=lost_n}
C {lab_pin.sym} 20 2110 0 1 {name=l218 lab=lost_b}
C {lab_pin.sym} 20 2080 0 1 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2080 0 0 {name=M49 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2050 0 1 {name=l220 lab=lost_b}
C {lab_pin.sym} 240 2080 0 0 {name=l221 lab=lost_n}
C {lab_pin.sym} 280 2110 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 280 2080 0 1 {name=l223 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2080 0 0 {name=M50 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2050 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 500 2080 0 0 {name=l225 lab=lost_b}
C {lab_pin.sym} 540 2110 0 1 {name=l226 lab=LOST}
C {lab_pin.sym} 540 2080 0 1 {name=l227 lab=VDD}
T {nine FORCE inputs} 560 2020 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2080 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2050 0 1 {name=l228 lab=LOST}
C {lab_pin.sym} 760 2080 0 0 {name=l229 lab=lost_b}
C {lab_pin.sym} 800 2110 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 800 2080 0 1 {name=l231 lab=VSS}
T {VDD GOOD OUTPUT} 0 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2320 0 0 {name=M52 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2290 0 1 {name=l232 lab=VDD}
C {lab_pin.sym} -20 2320 0 0 {name=l233 lab=good_n}
C {lab_pin.sym} 20 2350 0 1 {name=l234 lab=good_b}
C {lab_pin.sym} 20 2320 0 1 {name=l235 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2320 0 0 {name=M53 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2290 0 1 {name=l236 lab=good_b}
C {lab_pin.sym} 240 2320 0 0 {name=l237 lab=good_n}
C {lab_pin.sym} 280 2350 0 1 {name=l238 lab=VSS}
C {lab_pin.sym} 280 2320 0 1 {name=l239 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2320 0 0 {name=M54 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2290 0 1 {name=l240 lab=VDD}
C {lab_pin.sym} 500 2320 0 0 {name=l241 lab=good_b}
C {lab_pin.sym} 540 2350 0 1 {name=l242 lab=good}
C {lab_pin.sym} 540 2320 0 1 {name=l243 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 2320 0 0 {name=M55 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 2290 0 1 {name=l244 lab=good}
C {lab_pin.sym} 760 2320 0 0 {name=l245 lab=good_b}
C {lab_pin.sym} 800 2350 0 1 {name=l246 lab=VSS}
C {lab_pin.sym} 800 2320 0 1 {name=l247 lab=VSS}
T {VDD_OK IN THE VDDD DOMAIN} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2560 0 0 {name=M56 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l248 lab=ok_b}
C {lab_pin.sym} -20 2560 0 0 {name=l249 lab=good}
C {lab_pin.sym} 20 2590 0 1 {name=l250 lab=ok_m}
C {lab_pin.sym} 20 2560 0 1 {name=l251 lab=VSS}
T {hv gates, VDDD supply} 40 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 2560 0 0 {name=M57 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2530 0 1 {name=l252 lab=ok_m}
C {lab_pin.sym} 240 2560 0 0 {name=l253 lab=lost_b}
C {lab_pin.sym} 280 2590 0 1 {name=l254 lab=VSS}
C {lab_pin.sym} 280 2560 0 1 {name=l255 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 2560 0 0 {name=M58 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2530 0 1 {name=l256 lab=VDDD}
C {lab_pin.sym} 500 2560 0 0 {name=l257 lab=good}
C {lab_pin.sym} 540 2590 0 1 {name=l258 lab=ok_b}
C {lab_pin.sym} 540 2560 0 1 {name=l259 lab=VDDD}
T {off with its gate at VDD} 560 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 2560 0 0 {name=M59 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 2530 0 1 {name=l260 lab=VDDD}
C {lab_pin.sym} 760 2560 0 0 {name=l261 lab=lost_b}
C {lab_pin.sym} 800 2590 0 1 {name=l262 lab=ok_b}
C {lab_pin.sym} 800 2560 0 1 {name=l263 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1040 2560 0 0 {name=C5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 2530 0 0 {name=l264 lab=ok_b}
C {lab_pin.sym} 1040 2590 0 0 {name=l265 lab=VDDD}
T {ok_b follows a fast VDDD ramp while the hv pmos are still off} 1080 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2560 0 0 {name=M60 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 2530 0 1 {name=l266 lab=VDDD}
C {lab_pin.sym} 1280 2560 0 0 {name=l267 lab=ok_b}
C {lab_pin.sym} 1320 2590 0 1 {name=l268 lab=VDD_OK}
C {lab_pin.sym} 1320 2560 0 1 {name=l269 lab=VDDD}
T {weak, so VDD_OK stays low at low VDDD} 1340 2500 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 2560 0 0 {name=M61 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 2530 0 1 {name=l270 lab=VDD_OK}
C {lab_pin.sym} 1540 2560 0 0 {name=l271 lab=ok_b}
C {lab_pin.sym} 1580 2590 0 1 {name=l272 lab=VSS}
C {lab_pin.sym} 1580 2560 0 1 {name=l273 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 2560 0 0 {name=C6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 2530 0 0 {name=l274 lab=LOST}
C {lab_pin.sym} 1820 2590 0 0 {name=l275 lab=VSS}
T {wire} 1860 2500 0 0 0.15 0.15 {}
