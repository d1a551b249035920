segue-drive quiescent supply current in amplify, output at VCM
.include ../spice/segue_drive.spice
.param ten=200n

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
vsrc vsrc 0 {vdd/2}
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
vrange srange 0 0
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
save v(OUT) v(VCM) i(vdd) i(vddd)
tran 0.2n 2.3u 0 10n
let isupply = -i(vdd)
let idigital = -i(vddd)
set wr_singlescale
set wr_vecnames
wrdata iq.dat isupply idigital
echo "win_0 2.0e-6" > params.dat
echo "win_1 2.3e-6" >> params.dat
.endc
