v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 60 0 0 {name=p3 lab=VIN}
C {ipin.sym} -400 90 0 0 {name=p4 lab=VCM}
C {iopin.sym} -400 120 0 0 {name=p5 lab=FG}
C {iopin.sym} -400 150 0 0 {name=p6 lab=FB}
C {ipin.sym} -400 180 0 0 {name=p7 lab=RST}
C {ipin.sym} -400 210 0 0 {name=p8 lab=PA_IN}
C {ipin.sym} -400 240 0 0 {name=p9 lab=PA_CM}
C {ipin.sym} -400 270 0 0 {name=p10 lab=PB_IN}
C {ipin.sym} -400 300 0 0 {name=p11 lab=PB_CM}
C {ipin.sym} -400 330 0 0 {name=p12 lab=PC_IN}
C {ipin.sym} -400 360 0 0 {name=p13 lab=PC_CM}
T {UNIT CAPACITORS} 0 -360 0 0 0.2 0.2 {}
T {Cu 400 fF from 1.5 fF/um2 and 40 aF/um, top plate c0 on FG} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 -240 0 0 {name=C1 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 40 -270 0 1 {name=l1 lab=FG}
C {lab_pin.sym} 40 -210 0 1 {name=l2 lab=FB}
T {Co} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -240 0 0 {name=C2 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -270 0 1 {name=l3 lab=FG}
C {lab_pin.sym} 200 -210 0 1 {name=l4 lab=plate_a}
T {A} 220 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 360 -240 0 0 {name=C3 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 360 -270 0 1 {name=l5 lab=FG}
C {lab_pin.sym} 360 -210 0 1 {name=l6 lab=plate_b}
T {B} 380 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 -240 0 0 {name=C4 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -270 0 1 {name=l7 lab=FG}
C {lab_pin.sym} 520 -210 0 1 {name=l8 lab=plate_c}
T {C} 540 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 680 -240 0 0 {name=C5 model=cap_cmim w=16.28u l=16.28u m=1 spiceprefix=X}
C {lab_pin.sym} 680 -270 0 1 {name=l9 lab=FG}
C {lab_pin.sym} 680 -210 0 1 {name=l10 lab=plate_c}
T {C} 700 -250 0 0 0.2 0.2 {}
T {WIRE AND PLATE LOADS} 900 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 940 -240 0 0 {name=C6 model=cparasitic C=60f spiceprefix=X}
C {lab_pin.sym} 940 -270 0 1 {name=l11 lab=FG}
C {lab_pin.sym} 940 -210 0 1 {name=l12 lab=VCM}
T {FG shield on VCM} 960 -250 0 0 0.2 0.2 {}
T {A shield on VSS would move OUT with VDD} 960 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1340 -240 0 0 {name=C7 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1340 -270 0 1 {name=l13 lab=FB}
C {lab_pin.sym} 1340 -210 0 1 {name=l14 lab=VSS}
T {Co bottom plate and wire} 1360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1640 -240 0 0 {name=C8 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1640 -270 0 1 {name=l15 lab=plate_a}
C {lab_pin.sym} 1640 -210 0 1 {name=l16 lab=VSS}
T {10% of group} 1660 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1840 -240 0 0 {name=C9 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 1840 -270 0 1 {name=l17 lab=plate_b}
C {lab_pin.sym} 1840 -210 0 1 {name=l18 lab=VSS}
T {10% of group} 1860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2040 -240 0 0 {name=C10 model=cparasitic C=80f spiceprefix=X}
C {lab_pin.sym} 2040 -270 0 1 {name=l19 lab=plate_c}
C {lab_pin.sym} 2040 -210 0 1 {name=l20 lab=VSS}
T {10% of group} 2060 -250 0 0 0.2 0.2 {}
T {RESET SWITCH} 0 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 0 {name=M1 l=0.45u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 170 0 1 {name=l21 lab=FG}
C {lab_pin.sym} 20 200 0 0 {name=l22 lab=gn_rst}
C {lab_pin.sym} 60 230 0 1 {name=l23 lab=FB}
C {lab_pin.sym} 60 200 0 1 {name=l24 lab=VSS}
T {Ron under 3 kOhm at ss, 3.0 V, hot and cold} 80 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 100 0 0 {name=M2 l=0.4u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l25 lab=FG}
C {lab_pin.sym} 180 100 0 0 {name=l26 lab=gp_rst}
C {lab_pin.sym} 220 130 0 1 {name=l27 lab=FB}
C {lab_pin.sym} 220 100 0 1 {name=l28 lab=VDD}
T {cancels the N charge and overlap} 240 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 440 0 0 {name=M3 l=0.45u w=0.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 410 0 1 {name=l29 lab=FG}
C {lab_pin.sym} 20 440 0 0 {name=l30 lab=gp_rst}
C {lab_pin.sym} 60 470 0 1 {name=l31 lab=FG}
C {lab_pin.sym} 60 440 0 1 {name=l32 lab=VSS}
T {half-size dummy} 80 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 340 0 0 {name=M4 l=0.4u w=1.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 310 0 1 {name=l33 lab=FG}
C {lab_pin.sym} 180 340 0 0 {name=l34 lab=gn_rst}
C {lab_pin.sym} 220 370 0 1 {name=l35 lab=FG}
C {lab_pin.sym} 220 340 0 1 {name=l36 lab=VDD}
T {half-size dummy} 240 350 0 0 0.2 0.2 {}
T {The dummies take back the share of the channel charge left on FG,} 0 500 0 0 0.2 0.2 {}
T {so the residue stays small when N and P thresholds shift apart.} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=M5 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l37 lab=b_rst}
C {lab_pin.sym} 680 200 0 0 {name=l38 lab=RST}
C {lab_pin.sym} 720 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 720 200 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 100 0 0 {name=M6 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 680 100 0 0 {name=l42 lab=RST}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=b_rst}
C {lab_pin.sym} 720 100 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 200 0 0 {name=M7 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 170 0 1 {name=l45 lab=gn_rst}
C {lab_pin.sym} 840 200 0 0 {name=l46 lab=b_rst}
C {lab_pin.sym} 880 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 880 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 100 0 0 {name=M8 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 70 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 840 100 0 0 {name=l50 lab=b_rst}
C {lab_pin.sym} 880 130 0 1 {name=l51 lab=gn_rst}
C {lab_pin.sym} 880 100 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 200 0 0 {name=M9 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l53 lab=b_rst}
C {lab_pin.sym} 1000 200 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 1040 230 0 1 {name=l55 lab=gp_rst}
C {lab_pin.sym} 1040 200 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 100 0 0 {name=M10 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 70 0 1 {name=l57 lab=b_rst}
C {lab_pin.sym} 1000 100 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1040 130 0 1 {name=l59 lab=gp_rst}
C {lab_pin.sym} 1040 100 0 1 {name=l60 lab=VDD}
T {minimum stages, 100 ps edges} 700 240 0 0 0.2 0.2 {}
T {TG held on matches the second inverter, skew under 0.1 ns} 700 260 0 0 0.2 0.2 {}
T {PLATE SWITCHES} 0 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 860 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 830 0 1 {name=l61 lab=plate_a}
C {lab_pin.sym} 20 860 0 0 {name=l62 lab=gn_a_in}
C {lab_pin.sym} 60 890 0 1 {name=l63 lab=VIN}
C {lab_pin.sym} 60 860 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 760 0 0 {name=M12 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 730 0 1 {name=l65 lab=plate_a}
C {lab_pin.sym} 180 760 0 0 {name=l66 lab=gp_a_in}
C {lab_pin.sym} 220 790 0 1 {name=l67 lab=VIN}
C {lab_pin.sym} 220 760 0 1 {name=l68 lab=VDD}
T {a plate settles in a few ns} 240 870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 860 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 830 0 1 {name=l69 lab=b_a_in}
C {lab_pin.sym} 680 860 0 0 {name=l70 lab=PA_IN}
C {lab_pin.sym} 720 890 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 720 860 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 760 0 0 {name=M14 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 730 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 680 760 0 0 {name=l74 lab=PA_IN}
C {lab_pin.sym} 720 790 0 1 {name=l75 lab=b_a_in}
C {lab_pin.sym} 720 760 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 860 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 830 0 1 {name=l77 lab=gn_a_in}
C {lab_pin.sym} 840 860 0 0 {name=l78 lab=b_a_in}
C {lab_pin.sym} 880 890 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 880 860 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 760 0 0 {name=M16 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 730 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 840 760 0 0 {name=l82 lab=b_a_in}
C {lab_pin.sym} 880 790 0 1 {name=l83 lab=gn_a_in}
C {lab_pin.sym} 880 760 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 860 0 0 {name=M17 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 830 0 1 {name=l85 lab=b_a_in}
C {lab_pin.sym} 1000 860 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1040 890 0 1 {name=l87 lab=gp_a_in}
C {lab_pin.sym} 1040 860 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 760 0 0 {name=M18 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 730 0 1 {name=l89 lab=b_a_in}
C {lab_pin.sym} 1000 760 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1040 790 0 1 {name=l91 lab=gp_a_in}
C {lab_pin.sym} 1040 760 0 1 {name=l92 lab=VDD}
T {same drive as the reset switch} 700 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1120 0 0 {name=M19 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1090 0 1 {name=l93 lab=plate_a}
C {lab_pin.sym} 20 1120 0 0 {name=l94 lab=gn_a_cm}
C {lab_pin.sym} 60 1150 0 1 {name=l95 lab=VCM}
C {lab_pin.sym} 60 1120 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1020 0 0 {name=M20 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 990 0 1 {name=l97 lab=plate_a}
C {lab_pin.sym} 180 1020 0 0 {name=l98 lab=gp_a_cm}
C {lab_pin.sym} 220 1050 0 1 {name=l99 lab=VCM}
C {lab_pin.sym} 220 1020 0 1 {name=l100 lab=VDD}
T {a plate settles in a few ns} 240 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1120 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1090 0 1 {name=l101 lab=b_a_cm}
C {lab_pin.sym} 680 1120 0 0 {name=l102 lab=PA_CM}
C {lab_pin.sym} 720 1150 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1120 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1020 0 0 {name=M22 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 990 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 680 1020 0 0 {name=l106 lab=PA_CM}
C {lab_pin.sym} 720 1050 0 1 {name=l107 lab=b_a_cm}
C {lab_pin.sym} 720 1020 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1120 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1090 0 1 {name=l109 lab=gn_a_cm}
C {lab_pin.sym} 840 1120 0 0 {name=l110 lab=b_a_cm}
C {lab_pin.sym} 880 1150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 880 1120 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1020 0 0 {name=M24 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 990 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 840 1020 0 0 {name=l114 lab=b_a_cm}
C {lab_pin.sym} 880 1050 0 1 {name=l115 lab=gn_a_cm}
C {lab_pin.sym} 880 1020 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1120 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1090 0 1 {name=l117 lab=b_a_cm}
C {lab_pin.sym} 1000 1120 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1040 1150 0 1 {name=l119 lab=gp_a_cm}
C {lab_pin.sym} 1040 1120 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1020 0 0 {name=M26 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 990 0 1 {name=l121 lab=b_a_cm}
C {lab_pin.sym} 1000 1020 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1040 1050 0 1 {name=l123 lab=gp_a_cm}
C {lab_pin.sym} 1040 1020 0 1 {name=l124 lab=VDD}
T {same drive as the reset switch} 700 1170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1380 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1350 0 1 {name=l125 lab=plate_b}
C {lab_pin.sym} 20 1380 0 0 {name=l126 lab=gn_b_in}
C {lab_pin.sym} 60 1410 0 1 {name=l127 lab=VIN}
C {lab_pin.sym} 60 1380 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1280 0 0 {name=M28 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1250 0 1 {name=l129 lab=plate_b}
C {lab_pin.sym} 180 1280 0 0 {name=l130 lab=gp_b_in}
C {lab_pin.sym} 220 1310 0 1 {name=l131 lab=VIN}
C {lab_pin.sym} 220 1280 0 1 {name=l132 lab=VDD}
T {a plate settles in a few ns} 240 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1380 0 0 {name=M29 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1350 0 1 {name=l133 lab=b_b_in}
C {lab_pin.sym} 680 1380 0 0 {name=l134 lab=PB_IN}
C {lab_pin.sym} 720 1410 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 720 1380 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1280 0 0 {name=M30 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1250 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 680 1280 0 0 {name=l138 lab=PB_IN}
C {lab_pin.sym} 720 1310 0 1 {name=l139 lab=b_b_in}
C {lab_pin.sym} 720 1280 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1380 0 0 {name=M31 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1350 0 1 {name=l141 lab=gn_b_in}
C {lab_pin.sym} 840 1380 0 0 {name=l142 lab=b_b_in}
C {lab_pin.sym} 880 1410 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 880 1380 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1280 0 0 {name=M32 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1250 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 840 1280 0 0 {name=l146 lab=b_b_in}
C {lab_pin.sym} 880 1310 0 1 {name=l147 lab=gn_b_in}
C {lab_pin.sym} 880 1280 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1380 0 0 {name=M33 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1350 0 1 {name=l149 lab=b_b_in}
C {lab_pin.sym} 1000 1380 0 0 {name=l150 lab=VDD}
C {lab_pin.sym} 1040 1410 0 1 {name=l151 lab=gp_b_in}
C {lab_pin.sym} 1040 1380 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1280 0 0 {name=M34 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1250 0 1 {name=l153 lab=b_b_in}
C {lab_pin.sym} 1000 1280 0 0 {name=l154 lab=VSS}
C {lab_pin.sym} 1040 1310 0 1 {name=l155 lab=gp_b_in}
C {lab_pin.sym} 1040 1280 0 1 {name=l156 lab=VDD}
T {same drive as the reset switch} 700 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1640 0 0 {name=M35 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1610 0 1 {name=l157 lab=plate_b}
C {lab_pin.sym} 20 1640 0 0 {name=l158 lab=gn_b_cm}
C {lab_pin.sym} 60 1670 0 1 {name=l159 lab=VCM}
C {lab_pin.sym} 60 1640 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1540 0 0 {name=M36 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1510 0 1 {name=l161 lab=plate_b}
C {lab_pin.sym} 180 1540 0 0 {name=l162 lab=gp_b_cm}
C {lab_pin.sym} 220 1570 0 1 {name=l163 lab=VCM}
C {lab_pin.sym} 220 1540 0 1 {name=l164 lab=VDD}
T {a plate settles in a few ns} 240 1650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1640 0 0 {name=M37 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1610 0 1 {name=l165 lab=b_b_cm}
C {lab_pin.sym} 680 1640 0 0 {name=l166 lab=PB_CM}
C {lab_pin.sym} 720 1670 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 720 1640 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1540 0 0 {name=M38 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1510 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 680 1540 0 0 {name=l170 lab=PB_CM}
C {lab_pin.sym} 720 1570 0 1 {name=l171 lab=b_b_cm}
C {lab_pin.sym} 720 1540 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1640 0 0 {name=M39 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1610 0 1 {name=l173 lab=gn_b_cm}
C {lab_pin.sym} 840 1640 0 0 {name=l174 lab=b_b_cm}
C {lab_pin.sym} 880 1670 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 880 1640 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1540 0 0 {name=M40 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1510 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 840 1540 0 0 {name=l178 lab=b_b_cm}
C {lab_pin.sym} 880 1570 0 1 {name=l179 lab=gn_b_cm}
C {lab_pin.sym} 880 1540 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1640 0 0 {name=M41 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1610 0 1 {name=l181 lab=b_b_cm}
C {lab_pin.sym} 1000 1640 0 0 {name=l182 lab=VDD}
C {lab_pin.sym} 1040 1670 0 1 {name=l183 lab=gp_b_cm}
C {lab_pin.sym} 1040 1640 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1540 0 0 {name=M42 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1510 0 1 {name=l185 lab=b_b_cm}
C {lab_pin.sym} 1000 1540 0 0 {name=l186 lab=VSS}
C {lab_pin.sym} 1040 1570 0 1 {name=l187 lab=gp_b_cm}
C {lab_pin.sym} 1040 1540 0 1 {name=l188 lab=VDD}
T {same drive as the reset switch} 700 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 1900 0 0 {name=M43 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 1870 0 1 {name=l189 lab=plate_c}
C {lab_pin.sym} 20 1900 0 0 {name=l190 lab=gn_c_in}
C {lab_pin.sym} 60 1930 0 1 {name=l191 lab=VIN}
C {lab_pin.sym} 60 1900 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=M44 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 1 {name=l193 lab=plate_c}
C {lab_pin.sym} 180 1800 0 0 {name=l194 lab=gp_c_in}
C {lab_pin.sym} 220 1830 0 1 {name=l195 lab=VIN}
C {lab_pin.sym} 220 1800 0 1 {name=l196 lab=VDD}
T {a plate settles in a few ns} 240 1910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1900 0 0 {name=M45 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1870 0 1 {name=l197 lab=b_c_in}
C {lab_pin.sym} 680 1900 0 0 {name=l198 lab=PC_IN}
C {lab_pin.sym} 720 1930 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 720 1900 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1800 0 0 {name=M46 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1770 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 680 1800 0 0 {name=l202 lab=PC_IN}
C {lab_pin.sym} 720 1830 0 1 {name=l203 lab=b_c_in}
C {lab_pin.sym} 720 1800 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 1900 0 0 {name=M47 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 1870 0 1 {name=l205 lab=gn_c_in}
C {lab_pin.sym} 840 1900 0 0 {name=l206 lab=b_c_in}
C {lab_pin.sym} 880 1930 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 880 1900 0 1 {name=l208 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 1800 0 0 {name=M48 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 1770 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 840 1800 0 0 {name=l210 lab=b_c_in}
C {lab_pin.sym} 880 1830 0 1 {name=l211 lab=gn_c_in}
C {lab_pin.sym} 880 1800 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 1900 0 0 {name=M49 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 1870 0 1 {name=l213 lab=b_c_in}
C {lab_pin.sym} 1000 1900 0 0 {name=l214 lab=VDD}
C {lab_pin.sym} 1040 1930 0 1 {name=l215 lab=gp_c_in}
C {lab_pin.sym} 1040 1900 0 1 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 1800 0 0 {name=M50 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 1770 0 1 {name=l217 lab=b_c_in}
C {lab_pin.sym} 1000 1800 0 0 {name=l218 lab=VSS}
C {lab_pin.sym} 1040 1830 0 1 {name=l219 lab=gp_c_in}
C {lab_pin.sym} 1040 1800 0 1 {name=l220 lab=VDD}
T {same drive as the reset switch} 700 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 2160 0 0 {name=M51 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 60 2130 0 1 {name=l221 lab=plate_c}
C {lab_pin.sym} 20 2160 0 0 {name=l222 lab=gn_c_cm}
C {lab_pin.sym} 60 2190 0 1 {name=l223 lab=VCM}
C {lab_pin.sym} 60 2160 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2060 0 0 {name=M52 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 2030 0 1 {name=l225 lab=plate_c}
C {lab_pin.sym} 180 2060 0 0 {name=l226 lab=gp_c_cm}
C {lab_pin.sym} 220 2090 0 1 {name=l227 lab=VCM}
C {lab_pin.sym} 220 2060 0 1 {name=l228 lab=VDD}
T {a plate settles in a few ns} 240 2170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 2160 0 0 {name=M53 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2130 0 1 {name=l229 lab=b_c_cm}
C {lab_pin.sym} 680 2160 0 0 {name=l230 lab=PC_CM}
C {lab_pin.sym} 720 2190 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 720 2160 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 2060 0 0 {name=M54 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 2030 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 680 2060 0 0 {name=l234 lab=PC_CM}
C {lab_pin.sym} 720 2090 0 1 {name=l235 lab=b_c_cm}
C {lab_pin.sym} 720 2060 0 1 {name=l236 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 860 2160 0 0 {name=M55 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 880 2130 0 1 {name=l237 lab=gn_c_cm}
C {lab_pin.sym} 840 2160 0 0 {name=l238 lab=b_c_cm}
C {lab_pin.sym} 880 2190 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 880 2160 0 1 {name=l240 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 860 2060 0 0 {name=M56 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 880 2030 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 840 2060 0 0 {name=l242 lab=b_c_cm}
C {lab_pin.sym} 880 2090 0 1 {name=l243 lab=gn_c_cm}
C {lab_pin.sym} 880 2060 0 1 {name=l244 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1020 2160 0 0 {name=M57 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1040 2130 0 1 {name=l245 lab=b_c_cm}
C {lab_pin.sym} 1000 2160 0 0 {name=l246 lab=VDD}
C {lab_pin.sym} 1040 2190 0 1 {name=l247 lab=gp_c_cm}
C {lab_pin.sym} 1040 2160 0 1 {name=l248 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1020 2060 0 0 {name=M58 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 2030 0 1 {name=l249 lab=b_c_cm}
C {lab_pin.sym} 1000 2060 0 0 {name=l250 lab=VSS}
C {lab_pin.sym} 1040 2090 0 1 {name=l251 lab=gp_c_cm}
C {lab_pin.sym} 1040 2060 0 1 {name=l252 lab=VDD}
T {same drive as the reset switch} 700 2210 0 0 0.2 0.2 {}
T {SUPPLY COMPENSATION} 0 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 40 2400 0 0 {name=CS1 model=cap_cmim w=2.86u l=2.86u m=1 spiceprefix=X}
C {lab_pin.sym} 40 2370 0 1 {name=l253 lab=FG}
C {lab_pin.sym} 40 2430 0 1 {name=l254 lab=VDD}
T {12.7 fF to VDD takes back the pull of FG's couplings to VSS and f1, which} 80 2390 0 0 0.2 0.2 {}
T {stay still while VCM follows VDD/2} 80 2410 0 0 0.2 0.2 {}
