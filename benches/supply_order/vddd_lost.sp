supply order: VDDD lost while enabled and returning
.include common.sp

* SUPPLIES
* VDDD and the pins fall at 2.1 us, stay off 1 us and return within 0.2 us.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 {vddd} 2.1u {vddd} 2.3u 0 3.3u 0 3.5u {vddd})
ven sen 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.1u {vddd} 2.3u 0 3.3u 0 3.5u {vddd})

* CLOCK
* One wake, then ten cycles after the return. A sequencer that returns unreset raises READY
* within them, while a full reset needs 16.
vclk sclk clk_back pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_back clk_back 0 pulse(0 {vddd} 4u 2n 2n 23n 50n 10)

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n 6u 0 100n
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
echo "ready_expected 1" >> params.dat
echo "dropouts 1" >> params.dat
echo "lost_v 0.1" >> params.dat
echo "return_v 0.85" >> params.dat
.endc
.end
