* run at loop
xdut VDD VSS VIN VCM IREF AO FB FG sd_core
