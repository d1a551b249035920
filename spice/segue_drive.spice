* segue_drive: the whole driver
.include sd_core.spice
.include ../build/seq/sd_seq.spice

.subckt segue_drive VDD VDDD VSS VIN VCM OUT IREF EN RANGE CLK READY
* SUPPLY DETECTORS AND SEQUENCER
xpor VDD VDDD VSS lost vdd_ok sd_por
xseq CLK EN RANGE vdd_ok pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l READY VDDD VSS sd_seq

* LEVEL SHIFTERS
* rst and cx are carried inverted, so the forced state (Y low) leaves the reset switch and cx closed.
xlpu VDD VDDD VSS pu_l lost PU PU_B sd_ls
xlrst VDD VDDD VSS rstn_l lost rstn RST sd_ls
xlcx VDD VDDD VSS cxn_l lost CX_B CX sd_ls
xlpain VDD VDDD VSS pain_l lost PA_IN pain_b sd_ls
xlpacm VDD VDDD VSS pacm_l lost PA_CM pacm_b sd_ls
xlpbin VDD VDDD VSS pbin_l lost PB_IN pbin_b sd_ls
xlpbcm VDD VDDD VSS pbcm_l lost PB_CM pbcm_b sd_ls
xlpcin VDD VDDD VSS pcin_l lost PC_IN pcin_b sd_ls
xlpccm VDD VDDD VSS pccm_l lost PC_CM pccm_b sd_ls

* CORE
* FG is left open here. AO and FB meet at the pin.
xcore VDD VSS VIN VCM IREF OUT OUT FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
.ends segue_drive
