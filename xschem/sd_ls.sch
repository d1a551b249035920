v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 60 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 90 0 0 {name=p4 lab=A}
C {ipin.sym} -400 120 0 0 {name=p5 lab=FORCE}
C {opin.sym} -400 150 0 0 {name=p6 lab=Y}
C {opin.sym} -400 180 0 0 {name=p7 lab=YB}
T {INPUT COMPLEMENT} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ab}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDD}
T {long pmos, short nmos: least lv leakage at 85 C} 40 -60 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 0 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 -30 0 1 {name=l5 lab=ab}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 280 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 1 {name=l8 lab=VSS}
T {FORCE COMPLEMENT} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 240 0 0 {name=M3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 240 0 0 {name=l10 lab=FORCE}
C {lab_pin.sym} 20 270 0 1 {name=l11 lab=force_b}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 240 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 210 0 1 {name=l13 lab=force_b}
C {lab_pin.sym} 240 240 0 0 {name=l14 lab=FORCE}
C {lab_pin.sym} 280 270 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 280 240 0 1 {name=l16 lab=VSS}
T {LATCH} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 480 0 0 {name=M5 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -20 480 0 0 {name=l18 lab=A}
C {lab_pin.sym} 20 510 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=VSS}
T {wide, 1.08 V gate drive must beat the pmos} 40 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 480 0 0 {name=M6 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 450 0 1 {name=l21 lab=latch_b}
C {lab_pin.sym} 240 480 0 0 {name=l22 lab=force_b}
C {lab_pin.sym} 280 510 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 280 480 0 1 {name=l24 lab=VSS}
T {opens the set leg while forced} 300 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 480 0 0 {name=M7 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l25 lab=latch}
C {lab_pin.sym} 500 480 0 0 {name=l26 lab=ab}
C {lab_pin.sym} 540 510 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 540 480 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 480 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l29 lab=latch}
C {lab_pin.sym} 760 480 0 0 {name=l30 lab=FORCE}
C {lab_pin.sym} 800 510 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 800 480 0 1 {name=l32 lab=VSS}
T {3 V gate, small is enough} 820 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 480 0 0 {name=M9 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 450 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1020 480 0 0 {name=l34 lab=latch}
C {lab_pin.sym} 1060 510 0 1 {name=l35 lab=latch_b}
C {lab_pin.sym} 1060 480 0 1 {name=l36 lab=VDD}
T {long and narrow so the lv-driven nmos wins} 1080 420 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 480 0 0 {name=M10 l=1.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 450 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1280 480 0 0 {name=l38 lab=latch_b}
C {lab_pin.sym} 1320 510 0 1 {name=l39 lab=latch}
C {lab_pin.sym} 1320 480 0 1 {name=l40 lab=VDD}
T {OUTPUTS} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 720 0 0 {name=M11 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l42 lab=latch_b}
C {lab_pin.sym} 20 750 0 1 {name=l43 lab=Y}
C {lab_pin.sym} 20 720 0 1 {name=l44 lab=VDD}
T {100 fF in a few ns} 40 660 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 720 0 0 {name=M12 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 690 0 1 {name=l45 lab=Y}
C {lab_pin.sym} 240 720 0 0 {name=l46 lab=latch_b}
C {lab_pin.sym} 280 750 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 280 720 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 720 0 0 {name=M13 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 690 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 500 720 0 0 {name=l50 lab=latch}
C {lab_pin.sym} 540 750 0 1 {name=l51 lab=YB}
C {lab_pin.sym} 540 720 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 720 0 0 {name=M14 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 690 0 1 {name=l53 lab=YB}
C {lab_pin.sym} 760 720 0 0 {name=l54 lab=latch}
C {lab_pin.sym} 800 750 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 800 720 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1040 720 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 690 0 0 {name=l57 lab=latch_b}
C {lab_pin.sym} 1040 750 0 0 {name=l58 lab=VSS}
T {wire} 1080 660 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1300 720 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1300 690 0 0 {name=l59 lab=latch}
C {lab_pin.sym} 1300 750 0 0 {name=l60 lab=VSS}
T {wire} 1340 660 0 0 0.15 0.15 {}
