* segue_drive: the whole driver, with sd_seq as kit cells (segue_drive) or event-driven (segue_drive_cosim)
.include sd_core.spice
.include sd_control.spice
.include ../build/seq/sd_seq.spice
.include sd_seq_cosim.spice

.subckt segue_drive VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
xcontrol VDD VDDD VSS EN READY vdd_ok en_seq vdds ready_seq pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l
+ PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_control
xseq CLK en_seq RANGE vdd_ok pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l ready_seq vdds VSS sd_seq

* CORE
* FG is left open here. AO and FB meet at the pin.
xcore VDD VSS VIN VCM IREF OUT OUT FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
.ends segue_drive

.subckt segue_drive_cosim VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
xcontrol VDD VDDD VSS EN READY vdd_ok en_seq vdds ready_seq pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l
+ PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_control
xseq CLK en_seq RANGE vdd_ok pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l ready_seq vdds VSS sd_seq_cosim
xcore VDD VSS VIN VCM IREF OUT OUT FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
.ends segue_drive_cosim
