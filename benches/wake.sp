segue-drive wake from power-down to an output within 0.1% of its final value
.include ../spice/segue_drive.spice
.param x4=0
.param gain={1+3*x4}
.param ten=200n
.param vstep={0.8*(vdd-0.3)/2/gain}
.csparam vddd_cs={vddd}
.csparam x4_cs={x4}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
vsrc vsrc 0 {vdd/2+vstep}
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
vrange srange 0 {vddd*x4}
rrange srange RANGE 50
crange RANGE 0 0.5p

* DEVICE AND LOAD
* The sequencer runs event-driven. Bench wake_pair runs this wake with both forms at tt.
xdut VDD VDDD 0 VIN VCM OUT IREF EN RANGE CLK READY segue_drive_cosim
cl OUT VCM 5p
rl OUT VCM 10k
cready READY 0 10f

* SOLVER
.include lib/whole_solver.sp

.control
* ngspice lowers trtol to 1 in a deck with XSPICE devices, so xtrtol keeps the kit-cell decks' 7.
set xtrtol=7
save v(OUT) v(VCM) v(VIN) v(READY) v(CLK) v(xdut.en_seq)
tran 0.2n 2.3u 0 10n
let out = v(OUT)
let vcm = v(VCM)
let vin = v(VIN)
let ready = v(READY)
let clk = v(CLK)
let en_seq = v(xdut.en_seq)
set wr_singlescale
set wr_vecnames
wrdata wake.dat out vcm vin ready clk en_seq
let threshold = vddd_cs/2
echo "t_enable 201e-9" > params.dat
echo "x4 $&x4_cs" >> params.dat
echo "ready_threshold $&threshold" >> params.dat
echo "final_0 2.0e-6" >> params.dat
echo "final_1 2.3e-6" >> params.dat
.endc
