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
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pg}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {specific-current reference, about 0.1 nA a branch} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M2 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 0 0 0 {name=M3 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l9 lab=ng}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=ng}
C {lab_pin.sym} 540 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M4 l=10u w=48u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l13 lab=pg}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=ng}
C {lab_pin.sym} 800 30 0 1 {name=l15 lab=sr}
C {lab_pin.sym} 800 0 0 1 {name=l16 lab=VSS}
T {8x the diode} 820 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 0 0 0 {name=M5 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l17 lab=sr}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=ng}
C {lab_pin.sym} 1060 30 0 1 {name=l19 lab=sr2}
C {lab_pin.sym} 1060 0 0 1 {name=l20 lab=VSS}
T {two in series, half the diode beta, so no high-current state} 1080 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 0 0 0 {name=M6 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l21 lab=sr2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 1320 30 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 0 0 0 {name=M7 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=start}
C {lab_pin.sym} 1580 30 0 1 {name=l27 lab=ng}
C {lab_pin.sym} 1580 0 0 1 {name=l28 lab=VDD}
T {start-up, on until the mirror charges start} 1600 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 0 0 0 {name=M8 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 1840 30 0 1 {name=l31 lab=start}
C {lab_pin.sym} 1840 0 0 1 {name=l32 lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 2080 0 0 0 {name=C4 model=cap_cmim w=3u l=3u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 -30 0 0 {name=l33 lab=start}
C {lab_pin.sym} 2080 30 0 0 {name=l34 lab=VSS}
T {start-up timing} 2120 -60 0 0 0.15 0.15 {}
T {VDDD SENSE AND LOST} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M9 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} -20 240 0 0 {name=l36 lab=VSS}
C {lab_pin.sym} 20 270 0 1 {name=l37 lab=s1}
C {lab_pin.sym} 20 240 0 1 {name=l38 lab=VDDD}
T {20 in series, one 0.3/200 pmos at nA} 40 180 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 240 0 0 {name=M10 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 240 240 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 280 270 0 1 {name=l41 lab=s2}
C {lab_pin.sym} 280 240 0 1 {name=l42 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 240 0 0 {name=M11 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l43 lab=s2}
C {lab_pin.sym} 500 240 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 540 270 0 1 {name=l45 lab=s3}
C {lab_pin.sym} 540 240 0 1 {name=l46 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 240 0 0 {name=M12 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 210 0 1 {name=l47 lab=s3}
C {lab_pin.sym} 760 240 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 800 270 0 1 {name=l49 lab=s4}
C {lab_pin.sym} 800 240 0 1 {name=l50 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 240 0 0 {name=M13 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 210 0 1 {name=l51 lab=s4}
C {lab_pin.sym} 1020 240 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1060 270 0 1 {name=l53 lab=s5}
C {lab_pin.sym} 1060 240 0 1 {name=l54 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 240 0 0 {name=M14 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 210 0 1 {name=l55 lab=s5}
C {lab_pin.sym} 1280 240 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1320 270 0 1 {name=l57 lab=s6}
C {lab_pin.sym} 1320 240 0 1 {name=l58 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 240 0 0 {name=M15 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 210 0 1 {name=l59 lab=s6}
C {lab_pin.sym} 1540 240 0 0 {name=l60 lab=VSS}
C {lab_pin.sym} 1580 270 0 1 {name=l61 lab=s7}
C {lab_pin.sym} 1580 240 0 1 {name=l62 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 240 0 0 {name=M16 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 210 0 1 {name=l63 lab=s7}
C {lab_pin.sym} 1800 240 0 0 {name=l64 lab=VSS}
C {lab_pin.sym} 1840 270 0 1 {name=l65 lab=s8}
C {lab_pin.sym} 1840 240 0 1 {name=l66 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 240 0 0 {name=M17 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 210 0 1 {name=l67 lab=s8}
C {lab_pin.sym} 2060 240 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 2100 270 0 1 {name=l69 lab=s9}
C {lab_pin.sym} 2100 240 0 1 {name=l70 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 240 0 0 {name=M18 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 210 0 1 {name=l71 lab=s9}
C {lab_pin.sym} 2320 240 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 2360 270 0 1 {name=l73 lab=s10}
C {lab_pin.sym} 2360 240 0 1 {name=l74 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 240 0 0 {name=M19 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 210 0 1 {name=l75 lab=s10}
C {lab_pin.sym} 2580 240 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2620 270 0 1 {name=l77 lab=s11}
C {lab_pin.sym} 2620 240 0 1 {name=l78 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=M20 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l79 lab=s11}
C {lab_pin.sym} -20 440 0 0 {name=l80 lab=VSS}
C {lab_pin.sym} 20 470 0 1 {name=l81 lab=s12}
C {lab_pin.sym} 20 440 0 1 {name=l82 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 440 0 0 {name=M21 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 410 0 1 {name=l83 lab=s12}
C {lab_pin.sym} 240 440 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 280 470 0 1 {name=l85 lab=s13}
C {lab_pin.sym} 280 440 0 1 {name=l86 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 440 0 0 {name=M22 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 410 0 1 {name=l87 lab=s13}
C {lab_pin.sym} 500 440 0 0 {name=l88 lab=VSS}
C {lab_pin.sym} 540 470 0 1 {name=l89 lab=s14}
C {lab_pin.sym} 540 440 0 1 {name=l90 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 440 0 0 {name=M23 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 410 0 1 {name=l91 lab=s14}
C {lab_pin.sym} 760 440 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 800 470 0 1 {name=l93 lab=s15}
C {lab_pin.sym} 800 440 0 1 {name=l94 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 440 0 0 {name=M24 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 410 0 1 {name=l95 lab=s15}
C {lab_pin.sym} 1020 440 0 0 {name=l96 lab=VSS}
C {lab_pin.sym} 1060 470 0 1 {name=l97 lab=s16}
C {lab_pin.sym} 1060 440 0 1 {name=l98 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 440 0 0 {name=M25 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 410 0 1 {name=l99 lab=s16}
C {lab_pin.sym} 1280 440 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1320 470 0 1 {name=l101 lab=s17}
C {lab_pin.sym} 1320 440 0 1 {name=l102 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 440 0 0 {name=M26 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 410 0 1 {name=l103 lab=s17}
C {lab_pin.sym} 1540 440 0 0 {name=l104 lab=VSS}
C {lab_pin.sym} 1580 470 0 1 {name=l105 lab=s18}
C {lab_pin.sym} 1580 440 0 1 {name=l106 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 440 0 0 {name=M27 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 410 0 1 {name=l107 lab=s18}
C {lab_pin.sym} 1800 440 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1840 470 0 1 {name=l109 lab=s19}
C {lab_pin.sym} 1840 440 0 1 {name=l110 lab=VDDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 440 0 0 {name=M28 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 410 0 1 {name=l111 lab=s19}
C {lab_pin.sym} 2060 440 0 0 {name=l112 lab=VSS}
C {lab_pin.sym} 2100 470 0 1 {name=l113 lab=sense}
C {lab_pin.sym} 2100 440 0 1 {name=l114 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2340 440 0 0 {name=M29 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2360 410 0 1 {name=l115 lab=sense}
C {lab_pin.sym} 2320 440 0 0 {name=l116 lab=ng}
C {lab_pin.sym} 2360 470 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2360 440 0 1 {name=l118 lab=VSS}
T {1x reference, sets the LOST trip with the stack} 2380 380 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 440 0 0 {name=M30 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 410 0 1 {name=l119 lab=lost_n}
C {lab_pin.sym} 2580 440 0 0 {name=l120 lab=sense}
C {lab_pin.sym} 2620 470 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 2620 440 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M31 l=10u w=24u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} -20 640 0 0 {name=l124 lab=pg}
C {lab_pin.sym} 20 670 0 1 {name=l125 lab=lost_n}
C {lab_pin.sym} 20 640 0 1 {name=l126 lab=VDD}
T {4x, so LOST rises within tens of us} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 640 0 0 {name=C1 model=cap_cmim w=1.5u l=1.5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 610 0 0 {name=l127 lab=lost_n}
C {lab_pin.sym} 260 670 0 0 {name=l128 lab=VDD}
T {follows VDD while VDDD is absent} 300 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=M32 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 500 640 0 0 {name=l130 lab=lost_n}
C {lab_pin.sym} 540 670 0 1 {name=l131 lab=lost_b}
C {lab_pin.sym} 540 640 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 640 0 0 {name=M33 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l133 lab=lost_b}
C {lab_pin.sym} 760 640 0 0 {name=l134 lab=lost_n}
C {lab_pin.sym} 800 670 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 800 640 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 640 0 0 {name=M34 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 1020 640 0 0 {name=l138 lab=lost_b}
C {lab_pin.sym} 1060 670 0 1 {name=l139 lab=LOST}
C {lab_pin.sym} 1060 640 0 1 {name=l140 lab=VDD}
T {nine FORCE inputs} 1080 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l141 lab=LOST}
C {lab_pin.sym} 1280 640 0 0 {name=l142 lab=lost_b}
C {lab_pin.sym} 1320 670 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 1320 640 0 1 {name=l144 lab=VSS}
T {VDD GOOD} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 880 0 0 {name=M36 l=10u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 850 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} -20 880 0 0 {name=l146 lab=pg}
C {lab_pin.sym} 20 910 0 1 {name=l147 lab=good_g}
C {lab_pin.sym} 20 880 0 1 {name=l148 lab=VDD}
T {feeds the lift diode} 40 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 880 0 0 {name=M37 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 850 0 1 {name=l149 lab=good_g}
C {lab_pin.sym} 240 880 0 0 {name=l150 lab=VDDD}
C {lab_pin.sym} 280 910 0 1 {name=l151 lab=VDDD}
C {lab_pin.sym} 280 880 0 1 {name=l152 lab=VDD}
T {lift diode, gate one drop above VDDD} 300 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 880 0 0 {name=M38 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 850 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 500 880 0 0 {name=l154 lab=good_g}
C {lab_pin.sym} 540 910 0 1 {name=l155 lab=good_n}
C {lab_pin.sym} 540 880 0 1 {name=l156 lab=VDD}
T {on once VDD exceeds VDDD plus two drops} 560 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 880 0 0 {name=M39 l=10u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 850 0 1 {name=l157 lab=good_n}
C {lab_pin.sym} 760 880 0 0 {name=l158 lab=ng}
C {lab_pin.sym} 800 910 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 800 880 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1040 880 0 0 {name=C2 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 850 0 0 {name=l161 lab=good_n}
C {lab_pin.sym} 1040 910 0 0 {name=l162 lab=VSS}
T {holds good_n low while VDD ramps} 1080 820 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 880 0 0 {name=M40 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 850 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 1280 880 0 0 {name=l164 lab=good_n}
C {lab_pin.sym} 1320 910 0 1 {name=l165 lab=good_b}
C {lab_pin.sym} 1320 880 0 1 {name=l166 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1560 880 0 0 {name=M41 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 850 0 1 {name=l167 lab=good_b}
C {lab_pin.sym} 1540 880 0 0 {name=l168 lab=good_n}
C {lab_pin.sym} 1580 910 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 1580 880 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1820 880 0 0 {name=M42 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1840 850 0 1 {name=l171 lab=VDD}
C {lab_pin.sym} 1800 880 0 0 {name=l172 lab=good_b}
C {lab_pin.sym} 1840 910 0 1 {name=l173 lab=good}
C {lab_pin.sym} 1840 880 0 1 {name=l174 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2080 880 0 0 {name=M43 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 850 0 1 {name=l175 lab=good}
C {lab_pin.sym} 2060 880 0 0 {name=l176 lab=good_b}
C {lab_pin.sym} 2100 910 0 1 {name=l177 lab=VSS}
C {lab_pin.sym} 2100 880 0 1 {name=l178 lab=VSS}
T {VDD_OK IN THE VDDD DOMAIN} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=M44 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l179 lab=ok_b}
C {lab_pin.sym} -20 1120 0 0 {name=l180 lab=good}
C {lab_pin.sym} 20 1150 0 1 {name=l181 lab=ok_m}
C {lab_pin.sym} 20 1120 0 1 {name=l182 lab=VSS}
T {hv gates, VDDD supply} 40 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1120 0 0 {name=M45 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1090 0 1 {name=l183 lab=ok_m}
C {lab_pin.sym} 240 1120 0 0 {name=l184 lab=lost_b}
C {lab_pin.sym} 280 1150 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} 280 1120 0 1 {name=l186 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1120 0 0 {name=M46 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1090 0 1 {name=l187 lab=VDDD}
C {lab_pin.sym} 500 1120 0 0 {name=l188 lab=good}
C {lab_pin.sym} 540 1150 0 1 {name=l189 lab=ok_b}
C {lab_pin.sym} 540 1120 0 1 {name=l190 lab=VDDD}
T {off with its gate at VDD} 560 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1120 0 0 {name=M47 l=0.4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1090 0 1 {name=l191 lab=VDDD}
C {lab_pin.sym} 760 1120 0 0 {name=l192 lab=lost_b}
C {lab_pin.sym} 800 1150 0 1 {name=l193 lab=ok_b}
C {lab_pin.sym} 800 1120 0 1 {name=l194 lab=VDDD}
C {sg13g2_pr/cap_cmim.sym} 1040 1120 0 0 {name=C5 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 1090 0 0 {name=l195 lab=ok_b}
C {lab_pin.sym} 1040 1150 0 0 {name=l196 lab=VDDD}
T {ok_b follows a fast VDDD ramp while the hv pmos are still off} 1080 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1120 0 0 {name=M48 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1090 0 1 {name=l197 lab=VDDD}
C {lab_pin.sym} 1280 1120 0 0 {name=l198 lab=ok_b}
C {lab_pin.sym} 1320 1150 0 1 {name=l199 lab=VDD_OK}
C {lab_pin.sym} 1320 1120 0 1 {name=l200 lab=VDDD}
T {weak, so VDD_OK stays low at low VDDD} 1340 1060 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 1120 0 0 {name=M49 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1090 0 1 {name=l201 lab=VDD_OK}
C {lab_pin.sym} 1540 1120 0 0 {name=l202 lab=ok_b}
C {lab_pin.sym} 1580 1150 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 1580 1120 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1820 1120 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1820 1090 0 0 {name=l205 lab=LOST}
C {lab_pin.sym} 1820 1150 0 0 {name=l206 lab=VSS}
T {wire} 1860 1060 0 0 0.15 0.15 {}
T {FAST LOST ON A VDDD DROP} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1360 0 0 {name=C6 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=lk1a lab=VDDD}
C {lab_pin.sym} 0 1390 0 0 {name=lk1b lab=kick}
T {pulls kick down on a fast VDDD drop} 40 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1360 0 0 {name=M50 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 1 {name=lk2 lab=VDD}
C {lab_pin.sym} 240 1360 0 0 {name=lk3 lab=VSS}
C {lab_pin.sym} 280 1390 0 1 {name=lk4 lab=k1}
C {lab_pin.sym} 280 1360 0 1 {name=lk5 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=M51 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 1 {name=lk6 lab=k1}
C {lab_pin.sym} 500 1360 0 0 {name=lk7 lab=VSS}
C {lab_pin.sym} 540 1390 0 1 {name=lk8 lab=k2}
C {lab_pin.sym} 540 1360 0 1 {name=lk9 lab=k1}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1360 0 0 {name=M52 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 1 {name=lk10 lab=k2}
C {lab_pin.sym} 760 1360 0 0 {name=lk11 lab=VSS}
C {lab_pin.sym} 800 1390 0 1 {name=lk12 lab=k3}
C {lab_pin.sym} 800 1360 0 1 {name=lk13 lab=k2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 1360 0 0 {name=M53 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=lk14 lab=k3}
C {lab_pin.sym} 1020 1360 0 0 {name=lk15 lab=VSS}
C {lab_pin.sym} 1060 1390 0 1 {name=lk16 lab=kick}
C {lab_pin.sym} 1060 1360 0 1 {name=lk17 lab=k3}
T {restores kick to VDD, 4 in series to limit the current} 300 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 1360 0 0 {name=M54 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 1330 0 1 {name=lk18 lab=VDD}
C {lab_pin.sym} 1280 1360 0 0 {name=lk19 lab=kick}
C {lab_pin.sym} 1320 1390 0 1 {name=lk20 lab=lost_n}
C {lab_pin.sym} 1320 1360 0 1 {name=lk21 lab=VDD}
T {raises lost_n within ns while kick is low} 1340 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1560 1360 0 0 {name=C7 model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} 1560 1330 0 0 {name=lk22a lab=VDDD}
C {lab_pin.sym} 1560 1390 0 0 {name=lk22b lab=sense}
T {takes sense down with VDDD, so M30 lets go} 1600 1300 0 0 0.15 0.15 {}
