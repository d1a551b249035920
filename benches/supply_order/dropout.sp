* VDDD dropout of length off while enabled and ready, shared by the dropout decks
.include common.sp

* SUPPLIES
* VDDD and the pins fall over 1 us from 2.1 us, stay at 0 V for off and return over 1 us.
vvdd VDD 0 {vdd}
vvddd VDDD 0 pwl(0 {vddd} 2.1u {vddd} 3.1u 0 {3.1u+off} 0 {4.1u+off} {vddd})
ven sen 0 pwl(0 0 0.2u 0 0.202u {vddd} 2.1u {vddd} 3.1u 0 {3.1u+off} 0 {4.1u+off} {vddd})

* CLOCK
* One wake, then ten cycles from 0.5 us after the return.
vclk sclk clk_back pulse(0 {vddd} 0.225u 2n 2n 23n 50n 36)
vclk_back clk_back 0 pulse(0 {vddd} {4.6u+off} 2n 2n 23n 50n 10)

* RUN
.csparam tstop={6.1u+off}

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n $&tstop 0 100n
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
