v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p0 lab=VDD}
C {iopin.sym} -300 -380 0 0 {name=p1 lab=VSS}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=INP}
C {ipin.sym} -300 -340 0 0 {name=p3 lab=INN}
C {opin.sym} -300 -320 0 0 {name=p4 lab=PG}
C {opin.sym} -300 -300 0 0 {name=p5 lab=NG}
C {ipin.sym} -300 -280 0 0 {name=p6 lab=VBN}
C {ipin.sym} -300 -260 0 0 {name=p7 lab=VBNC}
C {ipin.sym} -300 -240 0 0 {name=p8 lab=VBP}
C {ipin.sym} -300 -220 0 0 {name=p9 lab=VBPC}
T {INPUT PAIR} 0 -90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MT l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l10 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=VBP}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l13 lab=VDD}
T {40 uA tail, 8x the VBP diode} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 0 0 0 {name=M1 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 1 {name=l14 lab=f1}
C {lab_pin.sym} 240 0 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 280 -30 0 1 {name=l16 lab=tail}
C {lab_pin.sym} 280 0 0 1 {name=l17 lab=tail}
T {FG side, 80 um2 for offset, W/L 80 for gm} 300 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 0 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l18 lab=f2}
C {lab_pin.sym} 500 0 0 0 {name=l19 lab=INP}
C {lab_pin.sym} 540 -30 0 1 {name=l20 lab=tail}
C {lab_pin.sym} 540 0 0 1 {name=l21 lab=tail}
T {VCM side, same as M1} 560 40 0 0 0.2 0.2 {}
T {Bulk on the tail in its own well. On VDD, gate-bulk capacitance and body effect moved the held output by -0.09 V per volt of VDD.} 260 -60 0 0 0.2 0.2 {}
T {SINKS AND NMOS CASCODES} 0 170 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M3 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l22 lab=f1}
C {lab_pin.sym} -20 260 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 20 290 0 1 {name=l24 lab=VSS}
C {lab_pin.sym} 20 260 0 1 {name=l25 lab=VSS}
T {40 uA sink, 256 um2 and L = 8 um for offset} 40 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 260 260 0 0 {name=M4 l=8u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 280 230 0 1 {name=l26 lab=f2}
C {lab_pin.sym} 240 260 0 0 {name=l27 lab=VBN}
C {lab_pin.sym} 280 290 0 1 {name=l28 lab=VSS}
C {lab_pin.sym} 280 260 0 1 {name=l29 lab=VSS}
T {40 uA sink} 300 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 260 0 0 {name=M5 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l30 lab=X}
C {lab_pin.sym} 500 260 0 0 {name=l31 lab=VBNC}
C {lab_pin.sym} 540 290 0 1 {name=l32 lab=f1}
C {lab_pin.sym} 540 260 0 1 {name=l33 lab=VSS}
T {cascode} 560 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 260 0 0 {name=M6 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 230 0 1 {name=l34 lab=NG}
C {lab_pin.sym} 760 260 0 0 {name=l35 lab=VBNC}
C {lab_pin.sym} 800 290 0 1 {name=l36 lab=f2}
C {lab_pin.sym} 800 260 0 1 {name=l37 lab=VSS}
T {cascode, keeps 0.3 V at NG rest} 820 300 0 0 0.2 0.2 {}
T {TOP SOURCES, LOW-VOLTAGE CASCODE MIRROR} 0 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=M7 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 550 0 1 {name=l38 lab=t1}
C {lab_pin.sym} -20 520 0 0 {name=l39 lab=X}
C {lab_pin.sym} 20 490 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l41 lab=VDD}
T {20 uA, mirror diode side, 128 um2 and L = 4 um for offset} 40 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 260 520 0 0 {name=M8 l=4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 550 0 1 {name=l42 lab=t2}
C {lab_pin.sym} 240 520 0 0 {name=l43 lab=X}
C {lab_pin.sym} 280 490 0 1 {name=l44 lab=VDD}
C {lab_pin.sym} 280 520 0 1 {name=l45 lab=VDD}
T {20 uA, output side} 300 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 520 0 0 {name=M9 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l46 lab=X}
C {lab_pin.sym} 500 520 0 0 {name=l47 lab=VBPC}
C {lab_pin.sym} 540 490 0 1 {name=l48 lab=t1}
C {lab_pin.sym} 540 520 0 1 {name=l49 lab=VDD}
T {cascode} 560 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 520 0 0 {name=M10 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 550 0 1 {name=l50 lab=PG}
C {lab_pin.sym} 760 520 0 0 {name=l51 lab=VBPC}
C {lab_pin.sym} 800 490 0 1 {name=l52 lab=t2}
C {lab_pin.sym} 800 520 0 1 {name=l53 lab=VDD}
T {cascode, 0.35 V of headroom above PG at rest} 820 560 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 690 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 780 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 750 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 0 810 0 1 {name=l55 lab=VDD}
T {est. routing} 40 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 780 0 0 {name=CW2 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 260 750 0 1 {name=l56 lab=PG}
C {lab_pin.sym} 260 810 0 1 {name=l57 lab=VDD}
T {est. routing to sd_ab} 300 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 780 0 0 {name=CW3 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 520 750 0 1 {name=l58 lab=NG}
C {lab_pin.sym} 520 810 0 1 {name=l59 lab=VSS}
T {est. routing to sd_ab} 560 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 780 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 780 750 0 1 {name=l60 lab=X}
C {lab_pin.sym} 780 810 0 1 {name=l61 lab=VDD}
T {est. routing} 820 820 0 0 0.2 0.2 {}
