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
013fab6 (8 cores, empty HOME), which ended SIGNOFF PASS on `signoff/segue.toml` and on
`signoff/sd_core.toml` and caught all six planted faults (miller_cap_digit,
miller_cap_copied, ready_pin_term, ready_early, n_set_default, missing_fg_via). sd_core is
simulated as extracted from its layout, and sd_por, sd_pwr and sd_ls from their schematics,
so signoff's own table marks the transistor rows as met on the schematic. The wake and
function rows run the sequencer's synthesised netlist event-driven in Icarus inside a shell
of kit cells, and function_long, power_down and iq run its kit cells as transistors. The worst
of each row in that run:

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| gain error, x1 and x4, 30 samples a corner | within 0.5% | -0.315% | fast_hot, x1, sample 22 | extracted core | met |
| offset, 30 samples a corner, with injection | within 4 mV | -2.82 mV | slow_hot, sample 21 | extracted core | met |
| gain error at the swing ends | within 1% | -0.177% | fast_hot, x4 | extracted core | met |
| wake to 0.1% | 2 us | 1.362 us | slow_hot, x4 | extracted core, event-driven sequencer | met |
| wake to 0.1% (stretch) | 1 us | 1.362 us | slow_hot, x4 | extracted core, event-driven sequencer | missed (stretch) |
| 1 V step at x4 to 0.1% | 500 ns | 226 ns | slow_hot | extracted core | met |
| phase margin, x1 and x4 | 55 deg or more | 66.6 deg | fast_hot, x1 | extracted core | met |
| phase margin in reset | 45 deg or more | 57.6 deg | fast_hot | extracted core | met |
| output noise at x4 (.noise estimate) | 0.6 mV | 0.496 mV | fast_hot | extracted core | met |
| quiescent current (VDDD draws 7.26 uA beside it, no row) | 250 uA | 147.8 uA | tt | extracted core, sequencer kit cells | met |
| power-down current at 85 C | 100 nA | 63.7 nA | fast_hot | extracted core | met |
| drift over 1 ms at 85 C (stretch) | 0.5 mV | -4.68 mV | fast_hot, OUT high | extracted core | missed (stretch) |
| function (envelope) | 1 | 0.255 | fast_hot | extracted core, event-driven sequencer | met |
| function, long sequence (envelope) | 1 | 0.085 | tt | extracted core, sequencer kit cells | met |
| supply detector start-up | 1 | 1 | every corner | schematic | met |
| model against transistors, 1 V step at x4 | within 15% | -10.0% | slow_hot | model | met |
| model's own 1 V step (project row) | 500 ns | 204 ns | slow_hot | model | met |
| sequencer bench around the model | 0 failures | 0 | four corners' parameters | logic | met |
| reset test, unknown outputs | 0 | 0 | | logic | met |
| flow violations, routing and DRC | 0 | 0 | | OpenROAD | met |
| flow setup slack, slow and fast Liberty, 5% derate | 0 ns or more | 9.40 ns | slow | OpenROAD | met |
| flow hold slack, slow and fast Liberty, 5% derate | 0 ns or more | 0.101 ns | fast | OpenROAD | met |
| reset test on the routed netlist (project row) | 0 | 0 | | OpenROAD, logic | met |
| wake's final value against the ideal, share of the envelope (project row) | 1 | 0.140 | fast_hot, x1 | extracted core, event-driven sequencer | met |
| CLK edges to READY less the RTL's count (project row) | 0 | 0 | every corner and range | extracted core, event-driven sequencer | met |
| EN to READY, first CLK edge 25 ns after EN (project row) | 2 us | 1.727 us | slow_cold, x4 | extracted core, event-driven sequencer | met |
| wake settling, event-driven less kit cells (project row) | within 5 ns | -0.093 ns | tt, x4 | extracted core, both sequencer forms | met |
| READY time, event-driven less kit cells (project row) | within 5 ns | -0.087 ns | tt, x1 | extracted core, both sequencer forms | met |
| supply detector over mismatch, both supplies ramped to 3.0 V and 1.08 V, awake 3 ms later (project row) | 1 | 1 | ff at 85 C and -40 C, all 60 samples | schematic | met |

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
| `make por-spread` | the supply detector's thresholds over the mismatch samples of its row |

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
| `benches/` | one ngspice deck a row, block benches, the supply-order decks (`make supply-order`, outside CI), the supply detector's threshold deck (`make por-spread`, outside CI), `measure.py`, which turns each deck's vectors into figures, the model bench (`model/`) and the sequencer's bench and reset test (`seq/`) |
| `tests/` | unit tests of the measurements, the model bench's fits and the model, the netlister, the sequencer, the flow's report parsing, the datasheet table and the kit rule script; the planted faults |
| `crossings/` | the crossing corners, for `make crossings` (outside CI) |
| `signoff/` | `segue.toml`, `sd_core.toml`, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |

## CI time

The last CI run, `.ci/run` on a clean clone of 3df9787 (8 cores, empty HOME), took 2309 s
(38 min) and 190.1 min of user CPU, and ended SIGNOFF PASS on both configurations. 3df9787
has the design of 013fab6, whose run the table above gives, and changes documents alone;
every row's worst figure is the same in both runs to the table's digits. The spec check of
`signoff/segue.toml` took 1751 s and its five planted faults 468 s, and the unit tests, the
kit rule script and `signoff/sd_core.toml` the rest. The runs of the spec check add up to
10582 s, of which the 60 runs of detector_at_minimum took 441 s. Each bench's runs took 1 to
19% longer in all than in the run of 013fab6, which took 176.3 CPU-minutes (por_minimum 441
against 437 s, func 844 against 708 s, function_long 1363 against 1226 s). The netlists are
the same, so the difference comes from the machine and its load. At the speed of the CI run
of ab7ceb1 this check would need about 217 CPU-minutes. The check still misses the
specification's 30 minute aim:

- function_long keeps the sequencer's kit cells as transistors and is the one run over 20
  minutes (1363 s). It starts first.
- The two wake_pair runs (about 690 s each) compare the two forms of the sequencer. Their
  rows are the project's own, which signoff starts after the locked rows, so they began at
  1017 and 1051 s and ended the spec check at 1750 s.
- The model fault reruns the model bench at four corners, two at a time, for most of the
  faults' 468 s.

On 2 cores the check would take about 95 minutes from this run's CPU, and about 109 minutes
at the speed of the CI run of ab7ceb1, against the 120 allowed. The bench notes give each
run's CPU under 'CI time'.
