kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "gain_error"
about = "Gain error, x1 and x4"
figure = "gain.err_pct"
min = -0.5
max = 0.5
unit = "%"
at = {x4 = [0, 1]}
samples = 2

[[spec]]
name = "wake"
about = "Enable to output within 0.1% of final"
figure = "wake.t_us"
max = 2.0
unit = "us"
at = {x4 = [0, 1]}

[[spec]]
name = "phase_margin"
about = "Phase margin at x1 and x4"
figure = "loop.pm_deg"
min = 55
unit = "deg"
at = {x4 = [0, 1]}

[[spec]]
name = "iq"
about = "Quiescent supply current"
figure = "iq.idd_ua"
max = 250
unit = "uA"
corners = ["tt"]
reason = "the typical corner alone"

[[spec]]
name = "drift"
about = "Output drift over a 1 ms hold at 85 C (stretch)"
figure = "hold.drift_mv"
min = -0.5
max = 0.5
unit = "mV"
at = {temp = 85}
stretch = true

[[spec]]
name = "startup"
about = "Supply detector start-up (1 for yes)"
figure = "startup.started"
min = 1

[[spec]]
name = "model_agreement"
about = "Model against transistors: settling time at x4"
figure = "model.settle_err_pct"
min = -15
max = 15
unit = "%"

[[spec]]
name = "sequencer_bench"
about = "Sequencer bench: failures"
figure = "seq_tb.failures"
max = 0
corners = ["tt"]
reason = "a logic bench"
