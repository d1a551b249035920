* run at slow_cold
xdut VDD VDDD 0 LOST VDD_OK sd_por
