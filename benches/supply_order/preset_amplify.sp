supply order: shifters preset to amplify while VDDD is absent, then EN low
.include common.sp

* SUPPLIES
* The shifter latches start in the amplify pattern of x4 (pu, plates at VIN, reset open). VDDD
* is absent until 1 us, then comes up with EN low.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 0 1u 0 1.2u {vddd})
ven sen 0 0
vclk sclk 0 0
.ic v(xdut.xlpu.latch)={vdd} v(xdut.xlpu.latch_b)=0 v(xdut.xlrst.latch)={vdd} v(xdut.xlrst.latch_b)=0
+ v(xdut.xlcx.latch)={vdd} v(xdut.xlcx.latch_b)=0
+ v(xdut.xlpain.latch)={vdd} v(xdut.xlpain.latch_b)=0 v(xdut.xlpbin.latch)={vdd} v(xdut.xlpbin.latch_b)=0
+ v(xdut.xlpcin.latch)={vdd} v(xdut.xlpcin.latch_b)=0

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n 2u 0 10n
let vdd = v(VDD)
let vddd = v(VDDD)
let en = v(EN)
let ready = v(READY)
let pu = v(PU)
let rst = v(RST)
let pa_in = v(PA_IN)
let pa_cm = v(PA_CM)
let pb_in = v(PB_IN)
let pb_cm = v(PB_CM)
let pc_in = v(PC_IN)
let pc_cm = v(PC_CM)
let en_seq = v(xdut.en_seq)
let force = v(xdut.force)
set wr_singlescale
set wr_vecnames
wrdata supply_order.dat vdd vddd en ready pu rst pa_in pa_cm pb_in pb_cm pc_in pc_cm en_seq force
echo "reset_s 0.76e-6" > params.dat
echo "ready_expected 0" >> params.dat
.endc
.end
