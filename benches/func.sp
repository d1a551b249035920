segue-drive whole circuit: wake at x1, then a range change to x4
.include ../spice/segue_drive.spice
.param ten=200n
.csparam vddd_cs={vddd}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
vsrc vsrc 0 pwl(0 {vdd/2+0.5} 2.1u {vdd/2+0.5} 2.11u {vdd/2-0.2})
rin vsrc VIN 1k

* IREF AND CLK, off in power-down and started at the EN edge
* The IREF pin, its wiring and the source are taken as 2 pF in all.
iref 0 IREF pwl(0 0 {ten} 0 {ten+10n} 10u)
rref IREF 0 10meg
cref IREF 0 2p
vclk sclk 0 pulse(0 {vddd} {ten+25n} 2n 2n 23n 50n)
rclk sclk CLK 50
cclk CLK 0 0.5p

* CONTROLS
* Each logic pin has 0.5 pF of pad and wiring behind its 50 Ohm source.
ven sen 0 pwl(0 0 {ten} 0 {ten+2n} {vddd})
ren sen EN 50
cen EN 0 0.5p
vrange srange 0 pwl(0 0 2.1u 0 2.102u {vddd})
rrange srange RANGE 50
crange RANGE 0 0.5p

* DEVICE AND LOAD
* The sequencer runs event-driven, as in the wake deck.
xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive_cosim
cl OUT VCM 5p
rl OUT VCM 10k
cready READY 0 10f

* SOLVER
.include lib/whole_solver.sp

.control
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so xtrtol keeps the kit-cell decks' 7.
set xtrtol=7
save v(OUT) v(VIN) v(VCM) v(READY) v(RANGE)
tran 0.2n 4.25u 0 10n
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
let ready = v(READY)
let range = v(RANGE)
set wr_singlescale
set wr_vecnames
wrdata func.dat out vin vcm ready range
let threshold = vddd_cs/2
echo "ready_threshold $&threshold" > params.dat
echo "strobe_1 2.05e-6" >> params.dat
echo "strobe_2 2.105e-6" >> params.dat
echo "strobe_3 4.2e-6" >> params.dat
.endc
