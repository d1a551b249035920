supply order: VDD first, then VDDD with EN already high
.include common.sp

* SUPPLIES
* VDD ramps over 1 us with VDDD absent. VDDD, EN and CLK come 1.5 us later.
vvdd VDD 0 pwl(0 0 1u {vdd})
vvddd VDDD 0 pwl(0 0 1.5u 0 2.5u {vddd})
ven sen 0 pwl(0 0 1.5u 0 2.5u {vddd})
vclk sclk 0 pulse(0 {vddd} 2.525u 2n 2n 23n 50n)

.control
save v(VDD) v(VDDD) v(EN) v(READY) v(PU) v(RST) v(PA_IN) v(PA_CM) v(PB_IN) v(PB_CM) v(PC_IN) v(PC_CM)
tran 0.2n 12u 0 10n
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
set wr_singlescale
set wr_vecnames
wrdata supply_order.dat vdd vddd en ready pu rst pa_in pa_cm pb_in pb_cm pc_in pc_cm
echo "reset_s 0.76e-6" > params.dat
echo "ready_expected 1" >> params.dat
.endc
.end
