* The cells of bench gain
* sd_core, extracted by Magic
.subckt sd_core VDD VSS VIN VCM IREF AO FB FG
.ends
* sd_ls
.subckt sd_ls VDD VDDD VSS A FORCE Y YB
.ends
