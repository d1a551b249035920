segue-drive gain at the ends of the output swing
.include lib/core_fixture.sp
.include lib/core_solver.sp
.param x4=0
.param gain={1+3*x4}
.param vmid={vdd/2}
.param vhigh={vmid-(vdd-0.15-vmid)/gain}
.param vlow={vmid+(vmid-0.15)/gain}
.csparam gain={gain}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vmid} 3u {vmid} 3.01u {vhigh} 6u {vhigh} 6.01u {vlow})
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VIN) v(VCM)
tran 1n 9u
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata swing.dat out vin vcm
echo "gain $&gain" > params.dat
echo "win_mid_0 2.5e-6" >> params.dat
echo "win_mid_1 3.0e-6" >> params.dat
echo "win_high_0 5.5e-6" >> params.dat
echo "win_high_1 6.0e-6" >> params.dat
echo "win_low_0 8.5e-6" >> params.dat
echo "win_low_1 9.0e-6" >> params.dat
.endc
