sd_core supply block bench: shift of the held output when VDD moves after a reset
.include ../lib/core_fixture.sp
.include ../lib/core_solver.sp
.param x4=1 vfrom=3.0 vto=3.6

* SUPPLIES AND PINS
* The reset and release happen at vfrom, and VDD then ramps to vto over 2 us. VCM and VIN
* follow VDD/2 through the same ramp. The cases are up (3.0 to 3.6 V), down (3.6 to 3.0 V)
* and low (2.7 V, the highest VDD_OK falling threshold, to 3.0 V).
vdd VDD 0 pwl(0 {vfrom} 2u {vfrom} 4u {vto})
vddd VDDD 0 {vddd}
vref vref 0 pwl(0 {vfrom/2} 2u {vfrom/2} 4u {vto/2})
rcm vref VCM 10
ccm VCM 0 100p
iref 0 IREF 10u
rref IREF 0 10meg
vsrc vsrc 0 pwl(0 {vfrom/2} 2u {vfrom/2} 4u {vto/2})
rin vsrc VIN 1k

* DEVICE AND LOAD
xdut VDD VDDD 0 VIN VCM IREF OUT OUT FG pu rstn cxn pain pacm pbin pbcm pcin pccm core_ls
cl OUT VCM 5p
rl OUT VCM 10k
xctl 0 pu rstn cxn pain pacm pbin pbcm pcin pccm ctl_seq x4={x4}

.control
save v(OUT) v(VCM)
set starts = ( 3.0 3.6 2.7 )
set finals = ( 3.6 3.0 3.0 )
set labels = ( up down low )
foreach range 4 1
  let select = ($range - 1) / 3
  alterparam x4 = $&select
  let index = 1
  foreach start $starts
    set final = $finals[$&index]
    set label = $labels[$&index]
    alterparam vfrom = $start
    alterparam vto = $final
    reset
    tran 1n 8u

    * OUT - VCM held at the reset supply, then once VDD has settled
    let error = v(OUT) - v(VCM)
    meas tran before avg error from=1.6u to=2.0u
    meas tran after avg error from=7.5u to=8.0u
    let shift_mv = (after - before) * 1000
    echo "shift_x{$range}_{$label}_mv = $&shift_mv"
    let index = index + 1
  end
end
.endc
