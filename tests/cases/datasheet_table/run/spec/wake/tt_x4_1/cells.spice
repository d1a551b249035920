* The cells of bench wake
* sd_core, extracted by Magic
.subckt sd_core VDD VSS VIN VCM IREF AO FB FG
.ends
* sd_por
.subckt sd_por VDD VDDD VSS LOST VDD_OK
.ends
* sd_ls
.subckt sd_ls VDD VDDD VSS A FORCE Y YB
.ends
* sd_pwr
.subckt sd_pwr VDD VDDD VSS EN
.ends
* sg13g2_inv_1
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
