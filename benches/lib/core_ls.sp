* sd_core's nine level shifters, and a stand-in for the sequencer's pattern

.subckt core_ls VDD VDDD VSS VIN VCM IREF AO FB FG pu_l rstn_l cxn_l pain_l pacm_l pbin_l pbcm_l pcin_l pccm_l
xlpu VDD VDDD VSS pu_l VSS PU PU_B sd_ls
xlrst VDD VDDD VSS rstn_l VSS rstn_h RST sd_ls
xlcx VDD VDDD VSS cxn_l VSS CX_B CX sd_ls
xlpain VDD VDDD VSS pain_l VSS PA_IN pain_b sd_ls
xlpacm VDD VDDD VSS pacm_l VSS PA_CM pacm_b sd_ls
xlpbin VDD VDDD VSS pbin_l VSS PB_IN pbin_b sd_ls
xlpbcm VDD VDDD VSS pbcm_l VSS PB_CM pbcm_b sd_ls
xlpcin VDD VDDD VSS pcin_l VSS PC_IN pcin_b sd_ls
xlpccm VDD VDDD VSS pccm_l VSS PC_CM pccm_b sd_ls
xcore VDD VSS VIN VCM IREF AO FB FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
.ends core_ls

* Wake pattern of the sequencer: bias and plates to VCM at ton, release at trel, cx out and
* selected plates off VCM one cycle later, selected plates onto VIN one more cycle later.
* With awake = 1 the bias and the VCM plates are on from the operating point, for benches
* whose figure does not depend on the bias start.
.subckt ctl_seq VSS pu rstn cxn pain pacm pbin pbcm pcin pccm params: ton=10n trel=1u x4=0 awake=0
vpu spu VSS pwl(0 {vddd*awake} {ton} {vddd*awake} {ton+2n} {vddd})
vrst srst VSS pwl(0 0 {trel} 0 {trel+2n} {vddd})
vcx scx VSS pwl(0 0 {trel+50n} 0 {trel+52n} {vddd})
vpacm spacm VSS pwl(0 {vddd*awake} {ton} {vddd*awake} {ton+2n} {vddd} {trel+50n} {vddd} {trel+52n} 0)
vpain spain VSS pwl(0 0 {trel+100n} 0 {trel+102n} {vddd})
vpbcm spbcm VSS pwl(0 {vddd*awake} {ton} {vddd*awake} {ton+2n} {vddd} {trel+50n} {vddd} {trel+52n} {vddd*(1-x4)})
vpbin spbin VSS pwl(0 0 {trel+100n} 0 {trel+102n} {vddd*x4})
rpu spu pu 50
rrst srst rstn 50
rcx scx cxn 50
rpacm spacm pacm 50
rpain spain pain 50
rpbcm spbcm pbcm 50
rpbin spbin pbin 50
rpccm spbcm pccm 50
rpcin spbin pcin 50
* pad and wiring
cpu pu VSS 0.5p
crst rstn VSS 0.5p
ccx cxn VSS 0.5p
cpacm pacm VSS 0.5p
cpain pain VSS 0.5p
cpbcm pbcm VSS 0.5p
cpbin pbin VSS 0.5p
cpccm pccm VSS 0.5p
cpcin pcin VSS 0.5p
.ends ctl_seq
