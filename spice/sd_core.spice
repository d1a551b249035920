* sd_core: amplifier and switched capacitor network
* AO, FB and FG stay separate ports so that loop and noise benches can reach them.
.include sd_amp.spice

.subckt sd_core VDD VSS VIN VCM IREF AO FB FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM
xamp VDD VSS IREF PU PU_B CX CX_B VCM FG AO sd_amp
xcap VDD VSS VIN VCM FG FB RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_capnet
.ends sd_core
