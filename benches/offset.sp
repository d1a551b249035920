segue-drive output offset after reset and release
.include lib/core_fixture.sp
.include lib/core_solver.sp
.param x4=1
.param gain={1+3*x4}
.param span={0.4*(vdd-0.3)/2/gain}
.csparam gain={gain}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 {vdd/2}
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VIN) v(VCM)
* the step grows to 20 ns once the output has settled after each edge
tran 1n 2u 0 20n
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata offset.dat out vcm
echo "win_0 1.6e-6" > params.dat
echo "win_1 2.0e-6" >> params.dat
.endc
