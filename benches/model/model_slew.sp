segue-drive model parameters: slew and clipping at x1
.include ../lib/core_fixture.sp
.include ../lib/core_solver.sp
.param x4=0
* the output swings between 0.3 V and VDD-0.3 V, then is driven past both rails
.param swing={vdd/2-0.3}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vdd/2} 1.5u {vdd/2} 1.51u {vdd/2+swing} 2u {vdd/2+swing} 2.01u {vdd/2-swing}
+ 2.5u {vdd/2-swing} 2.51u {vdd/2+swing} 3u {vdd/2+swing} 3.01u 0 3.5u 0 3.51u {vdd})
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT)
tran 0.5n 4u
let out = v(OUT)
set wr_singlescale
set wr_vecnames
wrdata slew.dat out
echo "rise_0 2.0e-6" > params.dat
echo "rise_1 2.5e-6" >> params.dat
echo "fall_0 2.5e-6" >> params.dat
echo "fall_1 3.0e-6" >> params.dat
echo "high_0 3.3e-6" >> params.dat
echo "high_1 3.5e-6" >> params.dat
echo "low_0 3.8e-6" >> params.dat
echo "low_1 4.0e-6" >> params.dat
.endc
