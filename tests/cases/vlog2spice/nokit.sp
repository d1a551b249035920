.subckt blend FIRST SECOND OUT HELD VDDD VSS
Xcell_one SECOND FIRST mid_0 VDDD VSS nokit_blend2
Xkeeper HELD VSS VDDD mid_0 nokit_keep
Xlast mid_0 HELD OUT VDDD VSS nokit_blend2
.ends blend
