* The cells of bench startup
* sd_por
.subckt sd_por VDD VDDD VSS LOST VDD_OK
.ends
