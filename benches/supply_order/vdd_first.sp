supply order: VDD first, then VDDD with EN already high
.include common.sp

* SUPPLIES
* VDD ramps over 1 us with VDDD absent. VDDD and EN come 1.5 us later.
vvdd VDD 0 pwl(0 0 1u {vdd})
vvddd VDDD 0 pwl(0 0 1.5u 0 2.5u {vddd})
ven sen 0 pwl(0 0 1.5u 0 2.5u {vddd})

* CLOCK
* LOST falls up to 51 us and VDD_OK rises up to 68 us after VDDD (slow_cold), and every clock
* edge costs as much as 2 us of idle time, so CLK runs only from 100 us, for one wake.
vclk sclk 0 pulse(0 {vddd} 100u 2n 2n 23n 50n 36)

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
+ v(xdut.en_seq) v(xdut.force)
tran 0.2n 103u 0 100n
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
.endc
.end
