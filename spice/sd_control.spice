* sd_control: supply detectors, sequencer supply and level shifters, around either form of sd_seq

.subckt sd_control VDD VDDD VSS EN READY vdd_ok en_seq vdds ready_seq
+ pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l
+ PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM
* SUPPLY DETECTORS AND SEQUENCER SUPPLY
* The sequencer runs on vdds, which sd_pwr switches off while EN is low.
xpor VDD VDDD VSS lost vdd_ok sd_por
xlen VDD VDDD VSS EN lost en_h en_hb sd_ls
xlrail VDD VDDD VSS rail_ok lost rail_h rail_hb sd_ls
xpwr VDD VDDD VSS EN en_h en_hb rail_h ready_seq lost vdds en_seq rail_ok force READY sd_pwr

* LEVEL SHIFTERS
* rst and cx are carried inverted, so the forced state (Y low) leaves the reset switch and cx closed.
* force is high while EN is low, VDDS is not up or VDDD is absent.
xlpu VDD VDDD VSS pu_l force PU PU_B sd_ls
xlrst VDD VDDD VSS rstn_l force rstn RST sd_ls
xlcx VDD VDDD VSS cxn_l force CX_B CX sd_ls
xlpain VDD VDDD VSS pain_l force PA_IN pain_b sd_ls
xlpacm VDD VDDD VSS pacm_l force PA_CM pacm_b sd_ls
xlpbin VDD VDDD VSS pbin_l force PB_IN pbin_b sd_ls
xlpbcm VDD VDDD VSS pbcm_l force PB_CM pbcm_b sd_ls
xlpcin VDD VDDD VSS pcin_l force PC_IN pcin_b sd_ls
xlpccm VDD VDDD VSS pccm_l force PC_CM pccm_b sd_ls
.ends sd_control
