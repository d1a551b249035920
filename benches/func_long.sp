segue-drive whole circuit: inputs, range changes, a disable during settling and a re-enable
.include ../spice/segue_drive.spice
.param ten=200n
.param toff=5.05u
.param ton2=5.6u
.csparam vddd_cs={vddd}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
* wake at x4, a step, x1 with a new input, a step cut short by the disable, x4 again while off
vsrc vsrc 0 pwl(0 {vdd/2+0.2} 2.25u {vdd/2+0.2} 2.26u {vdd/2-0.3} 2.81u {vdd/2-0.3} 2.82u {vdd/2+0.5}
+ 4.95u {vdd/2+0.5} 4.96u {vdd/2-0.6} 5.3u {vdd/2-0.6} 5.31u {vdd/2-0.25})
rin vsrc VIN 1k

* IREF AND CLK, off in power-down and started at the EN edge
* The IREF pin, its wiring and the source are taken as 2 pF in all.
iref 0 IREF pwl(0 0 {ten} 0 {ten+10n} 10u {toff} 10u {toff+10n} 0 {ton2} 0 {ton2+10n} 10u)
rref IREF 0 10meg
cref IREF 0 2p
* CLK stops a few cycles after the disable and restarts at the re-enable.
vclk1 sclk clkmid pulse(0 {vddd} {ten+25n} 2n 2n 23n 50n 100)
vclk2 clkmid 0 pulse(0 {vddd} {ton2+25n} 2n 2n 23n 50n)
rclk sclk CLK 50
cclk CLK 0 0.5p

* CONTROLS
* Each logic pin has 0.5 pF of pad and wiring behind its 50 Ohm source.
ven sen 0 pwl(0 0 {ten} 0 {ten+2n} {vddd} {toff} {vddd} {toff+2n} 0 {ton2} 0 {ton2+2n} {vddd})
ren sen EN 50
cen EN 0 0.5p
vrange srange 0 pwl(0 {vddd} 2.8u {vddd} 2.802u 0 5.3u 0 5.302u {vddd})
rrange srange RANGE 50
crange RANGE 0 0.5p

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive
cl OUT VCM 5p
rl OUT VCM 10k
cready READY 0 10f

* SOLVER
.include lib/whole_solver.sp

.control
save v(OUT) v(VIN) v(VCM) v(READY) v(RANGE)
tran 0.2n 7.55u 0 10n
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
let ready = v(READY)
let range = v(RANGE)
set wr_singlescale
set wr_vecnames
wrdata func_long.dat out vin vcm ready range
let threshold = vddd_cs/2
echo "ready_threshold $&threshold" > params.dat
echo "strobe_1 2.2e-6" >> params.dat
echo "strobe_2 2.75e-6" >> params.dat
echo "strobe_3 2.805e-6" >> params.dat
echo "strobe_4 4.9e-6" >> params.dat
echo "strobe_5 5.1e-6" >> params.dat
echo "strobe_6 7.5e-6" >> params.dat
.endc
