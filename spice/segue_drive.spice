* segue_drive: the whole driver
.include sd_core.spice
.include sd_control.spice

.subckt segue_drive VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
xcontrol VDD VDDD VSS EN RANGE CLK READY PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_control

* CORE
* FG is left open here. AO and FB meet at the pin.
xcore VDD VSS VIN VCM IREF OUT OUT FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
.ends segue_drive
