# segue-drive

segue-drive is a duty-cycled class-AB driver for the input of a microcontroller's 10-bit SAR
ADC, in IHP SG13G2 on 3.3 V sg13_hv devices. It is an inverting amplifier about VCM with a
gain of 1 or 4, set by MIM unit capacitors summed on the floating gate (FG) of a PMOS input
pair. A switch resets FG to the output on every wake and range change, so no bleed resistor
sets the gate and the amplifier's offset reaches the output unamplified. A 20 MHz sequencer
in sg13g2_stdcell logic runs the reset, the plate switches and READY.

```
            VDD 3.3 V                                      VDDD 1.2 V
  IREF --> sd_bias --bias--+                   EN ---+
  (10 uA)   (pu)           |                   RANGE-+--> sd_seq (SystemVerilog, sg13g2 cells) --> READY
                           v                   CLK --+      | pu rst cx pa_in pa_cm pb_in pb_cm pc_in pc_cm
  VIN --+-[A: 1 Cu]--+   +------------- sd_core ----------+ v
        +-[B: 1 Cu]--+   | FG  sd_fc    --> sd_ab     ----+-- 9 x sd_ls (1.2 V to 3.3 V, true and complement)
        +-[C: 2 Cu]--+---+->(-) folded      class-AB     |     gate drives to every switch in sd_capnet
  VCM --(plates)     |   |  (+)<-VCM cascode Monticelli  +--> AO --+-- OUT --+-- 5 pF
                     +---+--[Co: 1 Cu]<--------------------- FB ---+         +-- 10 kOhm to VCM
                         |  [reset switch: FG to FB]      |
                         +--------------------------------+
  sd_por: bandgap detector; VDDD lost forces every sd_ls to the off pattern, VDD good gates EN
  sd_pwr: a thick-oxide header feeds sd_seq's rail VDDS from VDDD only while EN is high
```

Cu is 400 fF of cap_cmim. x1 selects group A and x4 selects A, B and C, so all four input
units stay on the gate and the feedback factor is about 0.17 on both ranges.

The sequencer is off in power-down. While EN is low sd_pwr holds its rail at 0 V, the core's
shifters at the off pattern and READY low, and on a wake it holds sd_seq in reset until the
rail is up.

## Results

The datasheet (`doc/datasheet.rst`) gives every row at every corner, the model's parameters,
the conditions of use and the main curves. Its electrical table comes from
`signoff run signoff/segue.toml` in the CI run of `.ci/run` on a clean clone of commit
0a86f47 (8 cores, empty HOME), which ended SIGNOFF PASS on `signoff/segue.toml` and on
`signoff/sd_core.toml` and caught all four planted faults (miller_cap_digit,
miller_cap_copied, ready_pin_term, missing_fg_via). sd_core is simulated as extracted from its
layout, and sd_por, sd_pwr, sd_ls and the sequencer's kit cells from their schematics, so
signoff's own table marks the transistor rows as met on the schematic. The worst of each row
in that run:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| gain error, x1 and x4, 30 samples a corner | within 0.5% | -0.315% | fast_hot, x1, sample 22 | extracted core | met |
| offset, 30 samples a corner, with injection | within 4 mV | -2.82 mV | slow_hot, sample 21 | extracted core | met |
| gain error at the swing ends | within 1% | -0.177% | fast_hot, x4 | extracted core | met |
| wake to 0.1% | 2 us | 1.363 us | slow_hot, x4 | extracted core | met |
| wake to 0.1% (stretch) | 1 us | 1.363 us | slow_hot, x4 | extracted core | missed (stretch) |
| 1 V step at x4 to 0.1% | 500 ns | 226 ns | slow_hot | extracted core | met |
| phase margin, x1 and x4 | 55 deg or more | 66.6 deg | fast_hot, x1 | extracted core | met |
| phase margin in reset | 45 deg or more | 57.6 deg | fast_hot | extracted core | met |
| output noise at x4 (.noise estimate) | 0.6 mV | 0.496 mV | fast_hot | extracted core | met |
| quiescent current | 250 uA | 147.8 uA | tt | extracted core | met |
| power-down current at 85 C | 100 nA | 63.2 nA | fast_hot | extracted core | met |
| drift over 1 ms at 85 C (stretch) | 0.5 mV | -4.68 mV | fast_hot, OUT high | extracted core | missed (stretch) |
| function (envelope) | 1 | 0.256 | fast_hot | extracted core | met |
| function, long sequence (envelope) | 1 | 0.085 | tt | extracted core | met |
| supply detector start-up | 1 | 1 | every corner | schematic | met |
| model against transistors, 1 V step at x4 | within 15% | -10.0% | slow_hot | model | met |
| model's own 1 V step (project row) | 500 ns | 204 ns | slow_hot | model | met |
| sequencer bench around the model | 0 failures | 0 | four corners' parameters | logic | met |
| reset test, unknown outputs | 0 | 0 | | logic | met |
| flow violations, routing and DRC | 0 | 0 | | OpenROAD | met |
| flow setup slack, slow and fast Liberty, 5% derate | 0 ns or more | 9.40 ns | slow | OpenROAD | met |
| flow hold slack, slow and fast Liberty, 5% derate | 0 ns or more | 0.101 ns | fast | OpenROAD | met |

The crossings of the specification's ranges and the supply-order cases run outside CI; their
results are in `doc/notes/crossings.rst` and `doc/notes/supply_order.rst`. The items that
stay open, with their reasons and best figures, are in `signoff/pending`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (tools and the IHP SG13G2 kit
under `PDK_ROOT`), from the repository's root:

| Command | What it does |
|---|---|
| `make demo` | The main job. Builds the netlists and the sequencer, then runs the whole circuit at tt through a wake at x1 and a range change to x4, and plots OUT and READY to `build/func_tt.png` (`doc/func_tt.png` is one such plot). |
| `make check` | The tests. Builds everything from source, including the layout of sd_core, runs the project's own unit tests and the kit rule script on the layout, runs `signoff run` whole on `signoff/sd_core.toml` and `signoff/segue.toml` and prints `signoff/pending`. CI runs this command. |

The tools the project needs are `signoff` (the sign-off command), ngspice, xschem, Yosys,
Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, KLayout, make and Python 3 with the packages in `requirements.txt`. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending` with its reason.

While designing, one bench runs at one corner with
`signoff sim signoff/segue.toml BENCH --corner tt`. Other targets, outside CI:

| Command | What it does |
|---|---|
| `make model-params` | runs the model bench at the four corners and writes `model/params/CORNER.txt` |
| `make flow` | takes the sequencer through OpenROAD (`make flow-png` draws the routed block) |
| `make datasheet-plots` | runs the wake, step, loop, noise and hold benches at tt and plots the datasheet's curves |
| `make datasheet-table` | writes the datasheet's electrical table from the last `make check` |
| `make crossings`, `make supply-order` | the crossing corners and the supply-order cases |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sd_capnet, sd_fc, sd_ab, sd_bias, sd_ls, sd_por, sd_pwr |
| `spice/` | sd_amp, sd_core, sd_control and segue_drive, the levels above the leaves, and sd_seq_cosim, the sequencer's event-driven form with its Verilog wrapper |
| `rtl/` | the sequencer sd_seq |
| `model/` | the real-number model of the analog part, and its parameters at each corner (`params/`, written by `make model-params`) |
| `layout/` | the script that draws sd_core from the kit's PCells |
| `flow/` | the sequencer's OpenROAD flow: configuration, SDC, the flow script and its timing script |
| `tools/` | Yosys script, the Verilog-to-SPICE netlister, the plot scripts, the kit rule script (LU.b and wide-metal spacing) |
| `benches/` | one ngspice deck a row, block benches, the supply-order decks (`make supply-order`, outside CI), `measure.py`, which turns each deck's vectors into figures, the model bench (`model/`) and the sequencer's bench and reset test (`seq/`) |
| `tests/` | unit tests of the measurements, the model bench's fits and the model, the netlister, the sequencer, the flow's report parsing, the datasheet table and the kit rule script; the planted faults |
| `crossings/` | the crossing corners, for `make crossings` (outside CI) |
| `signoff/` | `segue.toml`, `sd_core.toml`, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |

## CI time

The CI run above took 3175 s, of which the spec check of `signoff/segue.toml` took 2928 s
and its three planted faults 223 s. It misses the specification's 30 minute aim. The run of
d50b57f took 2926 s with 2900 s in the spec check, so the model bench, the sequencer's bench,
the reset test and the flow, which run beside the whole-circuit benches, added 28 s to the
spec check, and the whole run grew by 249 s, mostly in the two new planted faults (the model
fault rebuilds the layout and runs the model bench again at four corners). The gain row's 240
mismatch runs take about 35 minutes of CPU, 8.7 s a run (bench notes). The whole-circuit
benches (wake, func, func_long, iq and ipd) take most of the CPU, at 3 to 4 minutes of one
core a simulated microsecond, and the check starts func_long, the longest single run, after
most other benches. In the CI run of fbcfe66 the check's runs added up to 16500 s, which
would take 34 minutes even packed perfectly on eight cores. The whole circuit runs with
chgtol = 1e-16, the only setting that finished every whole-circuit run. Most of each
timepoint's cost is the 749 transistors of the sequencer's kit cells, which the
whole-circuit rows run as transistors, and nearly all timepoints fall in the CLK edges. The
bench notes give the attempts and this analysis under 'CI time'.
