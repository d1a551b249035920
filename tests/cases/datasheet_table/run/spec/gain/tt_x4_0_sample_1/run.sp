* run at gain
xdut VDD VSS VIN VCM IREF AO FB FG sd_core
