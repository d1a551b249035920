segue-drive output noise at x4 with reset noise, an estimate from .noise
.include lib/core_fixture.sp
.param x4=1
.param rst=0
.csparam vddd_cs={vddd}

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vddd VDDD 0 {vddd}
vref vref 0 dc {vdd/2} ac 1
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 {vdd/2}
rin vsrc VIN 1k

* DEVICE, LOAD AND PROBE
xdut VDD VDDD 0 VIN VCM IREF AO FB FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
* The load sits on the FB side, so the break also cuts its return through the VCM pin.
cl FB VCM 5p
rl FB VCM 10k
vinj FB AO dc 0
* Noise probe for the reset term, the charge on FG over Co, (Ctot/Co) v(FG) - v(FB) - v(plates);
* the gain of efg is set from the measured divider. The plate switches move FG through the input
* units without moving its charge, so the plates' own voltages come off, in units of Cu.
* The plate nets carry the names of the drawn core's extraction.
efg ep 0 FG 0 1
eqfg eq 0 vol='v(ep) - v(xdut.xcore.xcap_plate_a) - v(xdut.xcore.xcap_plate_b) - 2*v(xdut.xcore.xcap_plate_c)'
* Bench element for DC only: it sets the gate's operating point and is open at every loop frequency.
lfg FG FB 1T

* CONTROLS, held at their amplify (rst = 0) or reset (rst = 1) levels
vpu pu_s 0 {vddd}
vrst rst_s 0 {vddd*(1-rst)}
vcx cx_s 0 {vddd*(1-rst)}
vpain pain_s 0 {vddd*(1-rst)}
vpacm pacm_s 0 {vddd*rst}
vpbin pbin_s 0 {vddd*(1-rst)*x4}
vpbcm pbcm_s 0 {vddd*(1-(1-rst)*x4)}
rpu pu_s pu 50
rrst rst_s rstn 50
rcx cx_s cxn 50
rpain pain_s pain 50
rpacm pacm_s pacm 50
rpbin pbin_s pbin 50
rpbcm pbcm_s pbcm 50
rpcin pbin_s pcin 50
rpccm pbcm_s pccm 50

.control
* NOISE GAIN, Ctot/Co from VCM to the output with every plate on VIN
* It leaves out the FG shield's share (60 fF of about 2.3 pF), so the reset term reads about 3% low.
ac lin 1 10k 10k
let ctot_co = real(v(FB)/v(VCM))
alter efg gain = $&ctot_co
echo "ctot_co $&ctot_co" > params.dat

* AMPLIFY PHASE
noise v(FB) vref dec 20 100 1g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_amplify.dat onoise_spectrum
setplot noise2
echo "amplify_v $&onoise_total" >> params.dat

* RESET PHASE, switch and cx closed
alter vrst dc = 0
alter vcx dc = 0
alter vpain dc = 0
alter vpacm dc = $&vddd_cs
alter vpbin dc = 0
alter vpbcm dc = $&vddd_cs
noise v(eq,FB) vref dec 20 100 1g
setplot noise4
echo "reset_v $&onoise_total" >> params.dat
.endc
