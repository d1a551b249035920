sd_seq_cosim alone: a wake at the range that setup.sp gives, then a disable
.include setup.sp
.include sd_seq_cosim.spice
.param ten=200n
.param toff=1.95u

* SUPPLIES AND INPUTS
vvdds VDDS 0 {vddd}
vok VDD_OK 0 {vddd}
vclk CLK 0 pulse(0 {vddd} {ten+25n} 2n 2n 23n 50n)
ven EN 0 pwl(0 0 {ten} 0 {ten+2n} {vddd} {toff} {vddd} {toff+2n} 0)
vrange RANGE 0 {vddd*x4}

* DEVICE AND LOADS
xdut CLK EN RANGE VDD_OK PU RST_N CX_N PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM READY VDDS 0 sd_seq_cosim
cpu PU 0 10f
crst RST_N 0 10f
ccx CX_N 0 10f
cpain PA_IN 0 10f
cpacm PA_CM 0 10f
cpbin PB_IN 0 10f
cpbcm PB_CM 0 10f
cpcin PC_IN 0 10f
cpccm PC_CM 0 10f
cready READY 0 10f

.control
tran 0.5n 2.05u 0 5n
let pu = v(PU)
let rst_n = v(RST_N)
let cx_n = v(CX_N)
let pa_in = v(PA_IN)
let pa_cm = v(PA_CM)
let pb_in = v(PB_IN)
let pb_cm = v(PB_CM)
let pc_in = v(PC_IN)
let pc_cm = v(PC_CM)
let ready = v(READY)
set wr_singlescale
set wr_vecnames
wrdata pins.dat pu rst_n cx_n pa_in pa_cm pb_in pb_cm pc_in pc_cm ready
.endc
.end
