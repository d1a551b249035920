segue-drive output drift over a 1 ms hold
.include lib/core_fixture.sp
.param x4=0
.param vhold={vdd/2+0.3}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 {vhold}
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VCM)
* ngspice caps the step at TSTEP unless TMAX is given, so TMAX lets the step grow after release.
tran 1n 1.0035m 0 5u
let out = v(OUT)
let vcm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata hold.dat out vcm
echo "t_start 2.5e-6" > params.dat
echo "t_end 1.0025e-3" >> params.dat
echo "span 1e-6" >> params.dat
.endc
