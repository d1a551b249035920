* Shared part of the supply-order decks: the controls alone, loaded as in segue_drive
.include ../../spice/sd_control.spice
.include ../../build/seq/sd_seq.spice

xdut VDD VDDD 0 EN READY vdd_ok en_seq vdds ready_seq pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l
+ PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_control
xseq CLK en_seq RANGE vdd_ok pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l ready_seq vdds 0 sd_seq

* LOADS
* Each shifter output drives local inverters in sd_capnet or a clamp in sd_ab.
cpu PU 0 20f
cpub PU_B 0 20f
ccx CX 0 20f
ccxb CX_B 0 20f
crst RST 0 20f
cpain PA_IN 0 20f
cpacm PA_CM 0 20f
cpbin PB_IN 0 20f
cpbcm PB_CM 0 20f
cpcin PC_IN 0 20f
cpccm PC_CM 0 20f
cready READY 0 10f

* PINS
* The logic pins come from the microcontroller, whose outputs follow VDDD.
rclk sclk CLK 50
cclk CLK 0 0.5p
ren sen EN 50
cen EN 0 0.5p
vrange RANGE 0 0

.include ../lib/whole_solver.sp
