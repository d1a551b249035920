sd_seq block bench: wake time and power-down leakage
.include build/seq/sd_seq.spice

* SOLVER
* trtol = 1 alone still stopped at slow_cold_high (ss, -40 C, 3.6 V) on CLK at 1.55 us, so the
* block takes the whole circuit's settings.
.include ../lib/whole_solver.sp

* SUPPLY AND INPUTS
Vddd vddd 0 {vddd}
Vok ok_src 0 {vddd}
Rok ok_src vdd_ok 50

* 48 clock pulses stop CLK low about 100 ns after EN falls. A B-source gate on the clock
* sets no breakpoints and ends the fast_hot run with a time step too small.
Vclk clk_src 0 PULSE(0 {vddd} 25n 1n 1n 24n 50n 48)
Rclk clk_src clk 50
Ven en_src 0 PULSE(0 {vddd} 200n 2n 2n 2.1u 20u)
Ren en_src en 50
Vrange range_src 0 PULSE(0 {vddd} 20u 2n 2n 1u 40u)
Rrange range_src range 50

* INPUT WIRES
Cclk clk 0 10f
Cen en 0 10f
Crange range 0 10f
Cok vdd_ok 0 10f

* DEVICE AND LOADS
Xseq clk en range vdd_ok pu rst_n cx_n pa_in pa_cm pb_in pb_cm pc_in pc_cm ready vddd 0 sd_seq
Cpu pu 0 20f
Crst rst_n 0 20f
Ccx cx_n 0 20f
Cpa_in pa_in 0 20f
Cpa_cm pa_cm 0 20f
Cpb_in pb_in 0 20f
Cpb_cm pb_cm 0 20f
Cpc_in pc_in 0 20f
Cpc_cm pc_cm 0 20f
Cready ready 0 20f

.control
save vddd en ready vddd#branch
tran 2n 4u
let half = 0.5 * v(vddd)[0]
meas tran t_en when v(en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
meas tran i_off avg vddd#branch from=3u to=4u
let ready_ns = (t_ready - t_en) * 1e9
let leak_na = -i_off * 1e9
echo "ready_ns = $&ready_ns"
echo "leak_na = $&leak_na"
.endc
.end
