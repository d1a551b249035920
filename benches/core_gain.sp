sd_core alone: gain error at two DC inputs, with the controls as in amplify
.param x4=0
.param gain={1+3*x4}
.param span={0.4*(vdd-0.3)/2/gain}
.param ton=10n trel=1u
.csparam gain={gain}

.include lib/core_solver.sp

* reltol = 1e-5 holds the charge on FG through the switching edges to 0.001% of gain
.option reltol=1e-5

* SUPPLIES AND PINS
vdd VDD 0 {vdd}
vref vref 0 {vdd/2}
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vdd/2-span} 2u {vdd/2-span} 2.01u {vdd/2+span})
rin vsrc VIN 1k

* CONTROLS
* Reset from ton, release at trel, cx out and the plates off VCM 50 ns later, the selected
* plates onto VIN 50 ns after that; each through 50 Ohm with 2 ns edges.
vpu spu 0 pwl(0 0 {ton} 0 {ton+2n} {vdd})
vpub spub 0 pwl(0 {vdd} {ton} {vdd} {ton+2n} 0)
vrst srst 0 pwl(0 {vdd} {trel} {vdd} {trel+2n} 0)
vcx scx 0 pwl(0 {vdd} {trel+50n} {vdd} {trel+52n} 0)
vcxb scxb 0 pwl(0 0 {trel+50n} 0 {trel+52n} {vdd})
vpacm spacm 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {trel+50n} {vdd} {trel+52n} 0)
vpain spain 0 pwl(0 0 {trel+100n} 0 {trel+102n} {vdd})
vpbcm spbcm 0 pwl(0 0 {ton} 0 {ton+2n} {vdd} {trel+50n} {vdd} {trel+52n} {vdd*(1-x4)})
vpbin spbin 0 pwl(0 0 {trel+100n} 0 {trel+102n} {vdd*x4})
rpu spu PU 50
rpub spub PU_B 50
rrst srst RST 50
rcx scx CX 50
rcxb scxb CX_B 50
rpacm spacm PA_CM 50
rpain spain PA_IN 50
rpbcm spbcm PB_CM 50
rpbin spbin PB_IN 50
rpccm spbcm PC_CM 50
rpcin spbin PC_IN 50

* DEVICE AND LOAD
xdut VDD 0 VIN VCM IREF OUT OUT FG PU PU_B CX CX_B RST PA_IN PA_CM PB_IN PB_CM PC_IN PC_CM sd_core
cl OUT VCM 5p
rl OUT VCM 10k

.control
save v(OUT) v(VIN) v(VCM)
* the step grows to 20 ns once the output has settled after each edge
tran 1n 3u 0 20n
let out = v(OUT)
let vin = v(VIN)
let vcm = v(VCM)
set wr_singlescale
set wr_vecnames
wrdata gain.dat out vin vcm
echo "gain $&gain" > params.dat
echo "win_a0 1.8e-6" >> params.dat
echo "win_a1 2.0e-6" >> params.dat
echo "win_b0 2.8e-6" >> params.dat
echo "win_b1 3.0e-6" >> params.dat
.endc
