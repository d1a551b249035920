segue-drive output drift over a 1 ms hold at both ends of the swing
.include lib/core_fixture.sp

* SOLVER
* gmin is set far below its default because FG floats through the hold. An operating point found
* by source stepping leaves gmin from every node to ground for the whole run, and the default
* 1e-12 S is as large as FG's real junction leakage.
.option gmin=1e-15
.param x4=0
.param gain={1+3*x4}
.param vmid={vdd/2}
.param vhigh={vmid-(vdd-0.15-vmid)/gain}
.param vlow={vmid+(vmid-0.15)/gain}
.csparam vhigh={vhigh}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 {vlow}
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VCM)
set wr_singlescale
set wr_vecnames

* OUTPUT NEAR VSS
* ngspice caps the step at TSTEP unless TMAX is given, so TMAX lets the step grow after release.
tran 1n 1.0035m 0 5u
let out = v(OUT)
let vcm = v(VCM)
wrdata hold_low.dat out vcm

* OUTPUT NEAR VDD
alter vsrc dc = $&vhigh
tran 1n 1.0035m 0 5u
let out = v(OUT)
let vcm = v(VCM)
wrdata hold_high.dat out vcm

echo "t_start 2.5e-6" > params.dat
echo "t_end 1.0025e-3" >> params.dat
echo "span 1e-6" >> params.dat
.endc
