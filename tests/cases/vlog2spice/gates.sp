.subckt tiny A B CLK RST_N Y Q VDDD VSS
Xu1 n1 A B VDDD VSS sg13g2_nand2_1
Xu2 Y n1 VDDD VSS sg13g2_inv_1
Xu3 Q CLK n1 RST_N VDDD VSS sg13g2_dfrbpq_1
.ends tiny
