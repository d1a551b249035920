v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 90 0 0 {name=p4 lab=EN}
C {ipin.sym} -400 120 0 0 {name=p5 lab=EN_H}
C {ipin.sym} -400 150 0 0 {name=p6 lab=EN_HB}
C {ipin.sym} -400 180 0 0 {name=p7 lab=RAIL_H}
C {ipin.sym} -400 210 0 0 {name=p8 lab=READY_SEQ}
C {ipin.sym} -400 240 0 0 {name=p9 lab=LOST}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VDDS}
C {opin.sym} -400 300 0 0 {name=p11 lab=EN_SEQ}
C {opin.sym} -400 330 0 0 {name=p12 lab=RAIL_OK}
C {opin.sym} -400 360 0 0 {name=p13 lab=FORCE_ALL}
C {opin.sym} -400 390 0 0 {name=p14 lab=READY}
T {SEQUENCER SUPPLY HEADER} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=0.45u w=60u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN_HB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDDS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {thick oxide, gate at VDD when off; 60 um for the clock edges at slow_cold} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 0 0 0 {name=C1 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 260 -30 0 0 {name=l5 lab=VDDS}
C {lab_pin.sym} 260 30 0 0 {name=l6 lab=VSS}
T {about 2 pF, holds VDDS over a clock edge} 300 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 520 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 520 -30 0 0 {name=l7 lab=VDDS}
C {lab_pin.sym} 520 30 0 0 {name=l8 lab=VSS}
T {wire to the sequencer} 560 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 0 0 0 {name=M28 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=VDDS}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=EN_HB}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=VSS}
T {weak clamp, so VDDS is at 0 V within tens of ns of EN low; it barely loads the header in the overlap} 820 -60 0 0 0.15 0.15 {}
T {VDDD PRESENT, VDD DOMAIN} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 320 0 0 {name=M29 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} -20 320 0 0 {name=l14 lab=LOST}
C {lab_pin.sym} 20 350 0 1 {name=l15 lab=vddd_ok_h}
C {lab_pin.sym} 20 320 0 1 {name=l16 lab=VDD}
T {minimum hv inverter on VDD} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 320 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 290 0 1 {name=l17 lab=vddd_ok_h}
C {lab_pin.sym} 240 320 0 0 {name=l18 lab=LOST}
C {lab_pin.sym} 280 350 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 280 320 0 1 {name=l20 lab=VSS}
T {minimum} 300 260 0 0 0.15 0.15 {}
T {RAIL DETECTOR, VDDD DOMAIN} 0 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 640 0 0 {name=M2 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 610 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} -20 640 0 0 {name=l22 lab=VDDS}
C {lab_pin.sym} 20 670 0 1 {name=l23 lab=rail_nb}
C {lab_pin.sym} 20 640 0 1 {name=l24 lab=VDDD}
T {strong, so the gate trips with VDDS high} 40 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 640 0 0 {name=M3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 610 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 240 640 0 0 {name=l26 lab=EN}
C {lab_pin.sym} 280 670 0 1 {name=l27 lab=rail_nb}
C {lab_pin.sym} 280 640 0 1 {name=l28 lab=VDDD}
T {minimum, EN low holds rail_nb high} 300 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 640 0 0 {name=M31 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 610 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 500 640 0 0 {name=l30 lab=vddd_ok_h}
C {lab_pin.sym} 540 670 0 1 {name=l31 lab=rail_nb}
C {lab_pin.sym} 540 640 0 1 {name=l32 lab=VDDD}
T {a VDDD dropout restarts the delay} 560 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 640 0 0 {name=M4 l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 610 0 1 {name=l33 lab=rail_nb}
C {lab_pin.sym} 760 640 0 0 {name=l34 lab=VDDS}
C {lab_pin.sym} 800 670 0 1 {name=l35 lab=rail_m}
C {lab_pin.sym} 800 640 0 1 {name=l36 lab=VSS}
T {weak; no current with EN low, whatever VDDS does} 820 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 640 0 0 {name=M5 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 610 0 1 {name=l37 lab=rail_m}
C {lab_pin.sym} 1020 640 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 1060 670 0 1 {name=l39 lab=rail_m2}
C {lab_pin.sym} 1060 640 0 1 {name=l40 lab=VSS}
T {EN low cuts the pull-down} 1080 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 640 0 0 {name=M32 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 610 0 1 {name=l41 lab=rail_m2}
C {lab_pin.sym} 1280 640 0 0 {name=l42 lab=vddd_ok_h}
C {lab_pin.sym} 1320 670 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1320 640 0 1 {name=l44 lab=VSS}
T {series NMOS of the NAND3} 1340 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 640 0 0 {name=M6 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 610 0 1 {name=l45 lab=VDDD}
C {lab_pin.sym} 1540 640 0 0 {name=l46 lab=rail_nb}
C {lab_pin.sym} 1580 670 0 1 {name=l47 lab=rail_a}
C {lab_pin.sym} 1580 640 0 1 {name=l48 lab=VDDD}
T {delay, covers the last of the ramp} 1600 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 640 0 0 {name=M7 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 610 0 1 {name=l49 lab=rail_a}
C {lab_pin.sym} 1800 640 0 0 {name=l50 lab=rail_nb}
C {lab_pin.sym} 1840 670 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1840 640 0 1 {name=l52 lab=VSS}
T {minimum hv inverter} 1860 580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2080 640 0 0 {name=C3 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 2080 610 0 0 {name=l53 lab=rail_a}
C {lab_pin.sym} 2080 670 0 0 {name=l54 lab=VSS}
T {about 40 fF, sets the delay with C4} 2120 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 640 0 0 {name=M8 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 610 0 1 {name=l55 lab=VDDD}
C {lab_pin.sym} 2320 640 0 0 {name=l56 lab=rail_a}
C {lab_pin.sym} 2360 670 0 1 {name=l57 lab=rail_b}
C {lab_pin.sym} 2360 640 0 1 {name=l58 lab=VDDD}
T {minimum hv inverter} 2380 580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 840 0 0 {name=M9 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=rail_b}
C {lab_pin.sym} -20 840 0 0 {name=l60 lab=rail_a}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 20 840 0 1 {name=l62 lab=VSS}
T {minimum hv inverter} 40 780 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 260 840 0 0 {name=C4 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 260 810 0 0 {name=l63 lab=rail_b}
C {lab_pin.sym} 260 870 0 0 {name=l64 lab=VSS}
T {about 40 fF} 300 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 840 0 0 {name=M10 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l65 lab=VDDD}
C {lab_pin.sym} 500 840 0 0 {name=l66 lab=rail_b}
C {lab_pin.sym} 540 870 0 1 {name=l67 lab=RAIL_OK}
C {lab_pin.sym} 540 840 0 1 {name=l68 lab=VDDD}
T {minimum, drives two gates and a shifter} 560 780 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 840 0 0 {name=M11 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 810 0 1 {name=l69 lab=RAIL_OK}
C {lab_pin.sym} 760 840 0 0 {name=l70 lab=rail_b}
C {lab_pin.sym} 800 870 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 800 840 0 1 {name=l72 lab=VSS}
T {minimum} 820 780 0 0 0.15 0.15 {}
T {EN_SEQ AND READY, VDDD DOMAIN} 0 1080 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1160 0 0 {name=M12 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l73 lab=VDDD}
C {lab_pin.sym} -20 1160 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 20 1190 0 1 {name=l75 lab=en_seq_b}
C {lab_pin.sym} 20 1160 0 1 {name=l76 lab=VDDD}
T {EN low clears the sequencer at once} 40 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1160 0 0 {name=M13 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1130 0 1 {name=l77 lab=VDDD}
C {lab_pin.sym} 240 1160 0 0 {name=l78 lab=RAIL_OK}
C {lab_pin.sym} 280 1190 0 1 {name=l79 lab=en_seq_b}
C {lab_pin.sym} 280 1160 0 1 {name=l80 lab=VDDD}
T {minimum NAND3 pull-up} 300 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1160 0 0 {name=M14 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1130 0 1 {name=l81 lab=en_seq_b}
C {lab_pin.sym} 500 1160 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 540 1190 0 1 {name=l83 lab=en_seq_m}
C {lab_pin.sym} 540 1160 0 1 {name=l84 lab=VSS}
T {series NMOS of the NAND3} 560 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1160 0 0 {name=M33 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1130 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 760 1160 0 0 {name=l86 lab=vddd_ok_h}
C {lab_pin.sym} 800 1190 0 1 {name=l87 lab=en_seq_b}
C {lab_pin.sym} 800 1160 0 1 {name=l88 lab=VDDD}
T {a VDDD dropout holds EN_SEQ low} 820 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1160 0 0 {name=M15 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1130 0 1 {name=l89 lab=en_seq_m}
C {lab_pin.sym} 1020 1160 0 0 {name=l90 lab=RAIL_OK}
C {lab_pin.sym} 1060 1190 0 1 {name=l91 lab=en_seq_m2}
C {lab_pin.sym} 1060 1160 0 1 {name=l92 lab=VSS}
T {series NMOS of the NAND3} 1080 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1160 0 0 {name=M34 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1130 0 1 {name=l93 lab=en_seq_m2}
C {lab_pin.sym} 1280 1160 0 0 {name=l94 lab=vddd_ok_h}
C {lab_pin.sym} 1320 1190 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1320 1160 0 1 {name=l96 lab=VSS}
T {series NMOS of the NAND3} 1340 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 1160 0 0 {name=M16 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1130 0 1 {name=l97 lab=VDDD}
C {lab_pin.sym} 1540 1160 0 0 {name=l98 lab=en_seq_b}
C {lab_pin.sym} 1580 1190 0 1 {name=l99 lab=EN_SEQ}
C {lab_pin.sym} 1580 1160 0 1 {name=l100 lab=VDDD}
T {drives sd_seq's EN input} 1600 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1820 1160 0 0 {name=M17 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1840 1130 0 1 {name=l101 lab=EN_SEQ}
C {lab_pin.sym} 1800 1160 0 0 {name=l102 lab=en_seq_b}
C {lab_pin.sym} 1840 1190 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 1840 1160 0 1 {name=l104 lab=VSS}
T {minimum} 1860 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2080 1160 0 0 {name=M18 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 1130 0 1 {name=l105 lab=VDDD}
C {lab_pin.sym} 2060 1160 0 0 {name=l106 lab=READY_SEQ}
C {lab_pin.sym} 2100 1190 0 1 {name=l107 lab=ready_b}
C {lab_pin.sym} 2100 1160 0 1 {name=l108 lab=VDDD}
T {READY_SEQ is undriven while VDDS is off} 2120 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2340 1160 0 0 {name=M19 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 1130 0 1 {name=l109 lab=VDDD}
C {lab_pin.sym} 2320 1160 0 0 {name=l110 lab=EN_SEQ}
C {lab_pin.sym} 2360 1190 0 1 {name=l111 lab=ready_b}
C {lab_pin.sym} 2360 1160 0 1 {name=l112 lab=VDDD}
T {minimum NAND pull-up} 2380 1100 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1360 0 0 {name=M20 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l113 lab=ready_b}
C {lab_pin.sym} -20 1360 0 0 {name=l114 lab=READY_SEQ}
C {lab_pin.sym} 20 1390 0 1 {name=l115 lab=ready_m}
C {lab_pin.sym} 20 1360 0 1 {name=l116 lab=VSS}
T {series NMOS of the NAND} 40 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 1360 0 0 {name=M21 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1330 0 1 {name=l117 lab=ready_m}
C {lab_pin.sym} 240 1360 0 0 {name=l118 lab=EN_SEQ}
C {lab_pin.sym} 280 1390 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 280 1360 0 1 {name=l120 lab=VSS}
T {series NMOS of the NAND} 300 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 1360 0 0 {name=M22 l=0.4u w=1.2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1330 0 1 {name=l121 lab=VDDD}
C {lab_pin.sym} 500 1360 0 0 {name=l122 lab=ready_b}
C {lab_pin.sym} 540 1390 0 1 {name=l123 lab=READY}
C {lab_pin.sym} 540 1360 0 1 {name=l124 lab=VDDD}
T {drives the pin} 560 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1360 0 0 {name=M23 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1330 0 1 {name=l125 lab=READY}
C {lab_pin.sym} 760 1360 0 0 {name=l126 lab=ready_b}
C {lab_pin.sym} 800 1390 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 800 1360 0 1 {name=l128 lab=VSS}
T {half the pull-up, 10 fF pin load} 820 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 1360 0 0 {name=M35 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1330 0 1 {name=l147 lab=READY}
C {lab_pin.sym} 1020 1360 0 0 {name=l148 lab=LOST}
C {lab_pin.sym} 1060 1390 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 1060 1360 0 1 {name=l150 lab=VSS}
T {gate on VDD, so READY is held low while VDDD ramps below the gates' thresholds} 1080 1300 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 1460 0 0 {name=M36 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 1430 0 1 {name=l151 lab=EN_SEQ}
C {lab_pin.sym} 1280 1460 0 0 {name=l152 lab=LOST}
C {lab_pin.sym} 1320 1490 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 1320 1460 0 1 {name=l154 lab=VSS}
T {as M35, keeps sd_seq in reset} 1340 1400 0 0 0.15 0.15 {}
T {FORCE OF THE CORE SHIFTERS, VDD DOMAIN} 0 1600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1680 0 0 {name=M24 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} -20 1680 0 0 {name=l130 lab=EN_H}
C {lab_pin.sym} 20 1710 0 1 {name=l131 lab=FORCE_ALL}
C {lab_pin.sym} 20 1680 0 1 {name=l132 lab=VDD}
T {nine FORCE inputs} 40 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 1680 0 0 {name=M25 l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1650 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 240 1680 0 0 {name=l134 lab=RAIL_H}
C {lab_pin.sym} 280 1710 0 1 {name=l135 lab=FORCE_ALL}
C {lab_pin.sym} 280 1680 0 1 {name=l136 lab=VDD}
T {as M24} 300 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 1680 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l137 lab=FORCE_ALL}
C {lab_pin.sym} 500 1680 0 0 {name=l138 lab=EN_H}
C {lab_pin.sym} 540 1710 0 1 {name=l139 lab=force_m}
C {lab_pin.sym} 540 1680 0 1 {name=l140 lab=VSS}
T {series, twice the minimum} 560 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1680 0 0 {name=M27 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1650 0 1 {name=l141 lab=force_m}
C {lab_pin.sym} 760 1680 0 0 {name=l142 lab=RAIL_H}
C {lab_pin.sym} 800 1710 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 800 1680 0 1 {name=l144 lab=VSS}
T {series, twice the minimum} 820 1620 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1680 0 0 {name=C5 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1040 1650 0 0 {name=l145 lab=FORCE_ALL}
C {lab_pin.sym} 1040 1710 0 0 {name=l146 lab=VSS}
T {wire to the shifters} 1080 1620 0 0 0.15 0.15 {}
