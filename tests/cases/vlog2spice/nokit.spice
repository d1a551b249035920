* Made-up cell library: one cell whose output comes last
.subckt nokit_blend2 B A
+ Z VDD VSS
M1 Z A VDD VDD pmos_made_up
M2 Z B VSS VSS nmos_made_up
.ends
.subckt nokit_keep Q VSS VDD D params: strength=1
.ends
