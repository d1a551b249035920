sd_capnet block bench: reset switch resistance, release injection, gate skew, FG capacitance
.include ../../build/blocks/sd_capnet.spice

* SUPPLIES
vdd vdd 0 {vdd}
vcms vcms 0 {vdd/2}
rcm vcms vcm 10
ccm vcm 0 100p

* INPUT AND AMPLIFIER STAND-INS
vins vins 0 {vdd/2}
rin vins vin 1k
* FB source steps 10 mV after the release to measure Ctot/Co
vfbs fbs 0 pwl(0 {vdd/2} 900n {vdd/2} 902n {vdd/2+0.01})
rfb fbs fb 10
cgate fg vdd 200f

* PROBE CURRENTS INTO FG
* 1 uA while the switch is closed gives Ron, 20 fC after the release gives the FG capacitance
ir 0 fg pwl(0 0 400n 0 402n 1u 550n 1u 552n 0)
icap 0 fg pwl(0 0 1000n 0 1001n 1u 1020n 1u 1021n 0)

* CONTROLS
* RST closes again at 60 ns so both edges are seen, and the plates leave VCM for VIN and return
vrst rsts 0 pwl(0 {vdd} 20n {vdd} 22n 0 60n 0 62n {vdd} 700n {vdd} 702n 0)
vin_ctl ins 0 pwl(0 0 150n 0 152n {vdd} 250n {vdd} 252n 0)
vcm_ctl cms 0 pwl(0 {vdd} 100n {vdd} 102n 0 300n 0 302n {vdd})
rrst rsts rst 50
rain ins pa_in 50
rbin ins pb_in 50
rcin ins pc_in 50
racm cms pa_cm 50
rbcm cms pb_cm 50
rccm cms pc_cm 50

xdut vdd 0 vin vcm fg fb rst pa_in pa_cm pb_in pb_cm pc_in pc_cm sd_capnet

.save v(vdd) v(fg) v(fb)
.save v(xdut.gn_rst) v(xdut.gp_rst)
.save v(xdut.gn_a_in) v(xdut.gp_a_in) v(xdut.gn_a_cm) v(xdut.gp_a_cm)
.save v(xdut.gn_b_in) v(xdut.gp_b_in) v(xdut.gn_b_cm) v(xdut.gp_b_cm)
.save v(xdut.gn_c_in) v(xdut.gp_c_in) v(xdut.gn_c_cm) v(xdut.gp_c_cm)

.tran 0.02n 1100n

.control
run

* RESET SWITCH RESISTANCE
* FG is read against FB because a meas keeps only seven digits
let dfg = v(fg) - v(fb)
meas tran dra find dfg at=395n
meas tran drb find dfg at=545n
let ron_ohm = (drb - dra) / 1u

* RELEASE INJECTION, REFERRED TO THE OUTPUT
meas tran dfg0 find dfg at=695n
meas tran dfg1 find dfg at=850n
meas tran fg1 find v(fg) at=890n
meas tran fg2 find v(fg) at=990n
meas tran fb1 find v(fb) at=890n
meas tran fb2 find v(fb) at=990n
let ratio = (fb2 - fb1) / (fg2 - fg1)
let inj_mv = (dfg1 - dfg0) * ratio * 1000

* FG CAPACITANCE
meas tran fg3 find v(fg) at=1040n
let cfg_ff = 20f / (fg3 - fg2) * 1e15
* FG load apart from the five units, the 200 fF gate included
let cpar_ff = cfg_ff - 5 * cfg_ff / ratio

* GATE SKEW
meas tran vsupply find v(vdd) at=10n
let vmid = vsupply / 2
set vm = $&vmid
let skew = 0
foreach tg rst a_in a_cm b_in b_cm c_in c_cm
  meas tran tnr when v(xdut.gn_$tg)=$vm rise=1
  meas tran tpf when v(xdut.gp_$tg)=$vm fall=last
  meas tran tnf when v(xdut.gn_$tg)=$vm fall=last
  meas tran tpr when v(xdut.gp_$tg)=$vm rise=last
  let close = abs(tnr - tpf)
  let open = abs(tnf - tpr)
  let close_ps = close * 1e12
  let open_ps = open * 1e12
  echo $tg closing skew $&close_ps ps, opening skew $&open_ps ps
  if close > skew
    let skew = close
  end
  if open > skew
    let skew = open
  end
end
let skew_ns = skew * 1e9

print ron_ohm inj_mv skew_ns cfg_ff cpar_ff
.endc

.end
