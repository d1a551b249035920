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
  sd_por: VDDD absent forces every sd_ls to the off pattern; VDD good (in VDDD) gates EN
  sd_pwr: a thick-oxide header feeds sd_seq's rail VDDS from VDDD only while EN is high
```

Cu is 400 fF of cap_cmim. x1 selects group A and x4 selects A, B and C, so all four input
units stay on the gate and the feedback factor is about 0.17 on both ranges.

The sequencer is off in power-down. While EN is low sd_pwr holds its rail at 0 V, the core's
shifters at the off pattern and READY low, and on a wake it holds sd_seq in reset until the
rail is up.

## Results

All figures come from schematic simulation (xschem leaves with estimated wire loads, no
layout yet) in `signoff run signoff/segue.toml` within a CI run of the circuits and
benches of commit f1cf8bb (run on an earlier commit of the same sources, which was lost), over
the corners tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C), slow_hot (ss, 3.0 V, 85 C) and
fast_hot (ff, 3.6 V, 85 C). Worst values are given, with the corner that gave them.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| gain error, x1 and x4 | within 0.5% | -0.131% | fast_hot, x4 | met |
| offset, 30 samples a corner, with injection | within 4 mV | +3.19 mV | slow_hot, sample 5 | met |
| gain error at the swing ends | within 1% | -0.145% | fast_hot, x1 | met |
| wake to 0.1% | 2 us | 1.347 us | slow_hot, x4 | met (1.216 to 1.347 us over 8 runs) |
| wake to 0.1% (stretch) | 1 us | 1.347 us | slow_hot, x4 | missed (stretch) |
| 1 V step at x4 to 0.1% | 500 ns | 265 ns | slow_hot | met |
| phase margin, x1 and x4 | 55 deg or more | 75.3 deg | fast_hot, x1 | met |
| phase margin in reset | 45 deg or more | 64.8 deg | slow_cold | met |
| output noise at x4 (.noise estimate) | 0.6 mV | 0.582 mV | fast_hot | met |
| quiescent current | 250 uA | 147.7 uA | tt | met |
| power-down current at 85 C | 100 nA | 494 nA | fast_hot | missed (pending) |
| drift over 1 ms at 85 C (stretch) | 0.5 mV | -5.09 mV | fast_hot | missed (stretch) |
| function (envelope) | 1 | 0.261 | fast_hot | met |
| function, long sequence (envelope) | 1 | 0.091 | tt | met |
| supply detector start-up | 1 | | | not built (pending) |
| model, sequencer bench, reset test, flow | | | | not built (pending) |

The table above predates the drawn core. `signoff/segue.toml` now simulates the core extracted
from its layout in place of the four leaves sd_capnet, sd_fc, sd_ab and sd_bias. The core's
own configuration, `signoff/sd_core.toml`, passes whole (DRC, LVS, the planted layout fault
and core_gain at the four corners, worst -0.391% at fast_hot, x4). Of the rows of
`signoff/segue.toml` only single benches have been run on the extracted core so far. Since the
input pair's bulk moved to its tail and FG got its VCM shields, they were run at tt and at each
row's worst corner: offset at all four corners (30 samples each, -2.01 to +2.03 mV), gain
(-0.408% at fast_hot, x4), swing (-0.382% at fast_hot, x4), step (220 ns at slow_hot), loop
(66.3 deg at fast_hot, x1), loop_reset (57.7 deg at fast_hot) and noise (0.492 mV at
fast_hot), and iq reads 147.8 uA at tt. Before that change offset read -2.48 to +1.81 mV over
all four corners. The offset row met only after the folded cascode's sinks and top sources were
lengthened, as the amplifier design notes record. After a reset at 3.0 V the held output
still moves by up to +11.0 mV (fast_hot) when VDD rises to 3.6 V, which the block bench
core_supply_block prints and signoff/pending lists.
`doc/notes/sd_core_layout.rst` describes the layout.

The noise row is an estimate from .noise, because ngspice has no periodic noise analysis:
the amplify-phase noise at OUT plus the noise of (Ctot/Co) v(FG) - v(FB) with the reset
switch and cx closed, added in power. Power-down at fast_hot is dominated by the leakage of
the sequencer's 17 flops (about 20 nA each in the kit's models at 85 C). The drift limits
how long READY may be trusted, so the datasheet gives a maximum time in amplify.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (tools and the IHP SG13G2 kit
under `PDK_ROOT`), from the repository's root:

| Command | What it does |
|---|---|
| `make demo` | The main job. Builds the netlists and the sequencer, then runs the whole circuit at tt through a wake at x1 and a range change to x4, and plots OUT and READY to `build/func_tt.png` (`doc/func_tt.png` is one such plot). |
| `make check` | The tests. Builds everything from source, including the layout of sd_core, runs the project's own unit tests and the kit rule script on the layout, runs `signoff run` whole on `signoff/sd_core.toml` and `signoff/segue.toml` and prints `signoff/pending`. CI runs this command. |

The tools the project needs are `signoff` (the sign-off command), ngspice, xschem, Yosys,
Icarus Verilog, make and Python 3 with the packages in `requirements.txt`. Only a
`signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure stands in `signoff/pending` with its reason.

While designing, one bench runs at one corner with
`signoff sim signoff/segue.toml BENCH --corner tt`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics: sd_capnet, sd_fc, sd_ab, sd_bias, sd_ls, sd_por, sd_pwr |
| `spice/` | sd_amp, sd_core, sd_control and segue_drive, the levels above the leaves |
| `rtl/` | the sequencer sd_seq |
| `layout/` | the script that draws sd_core from the kit's PCells |
| `tools/` | Yosys script, the Verilog-to-SPICE netlister, the plot scripts, the kit rule script (LU.b and wide-metal spacing) |
| `benches/` | one ngspice deck a row, block benches, the supply-order decks (`make supply-order`, outside CI), and `measure.py`, which turns each deck's vectors into figures |
| `tests/` | unit tests of the measurements, the netlister, the sequencer and the kit rule script; the planted faults |
| `crossings/` | the crossing corners, for `make crossings` (outside CI) |
| `signoff/` | `segue.toml`, `sd_core.toml`, the locked limits and `pending` |
| `doc/` | datasheet, design review, design notes, plots |

## CI time

The CI run of `.ci/run` on a clean clone of the sources of commit f1cf8bb (8 cores, empty HOME) took
3553 s, of which the spec check took 3540 s. It ended SIGNOFF OPEN: every miss stands in
`signoff/pending`. The spec check starts func_long, the longest single run (about 28 minutes
of one core), only after most other benches, so it sets the end of the run. The
whole-circuit benches run with chgtol = 1e-16 and no step clamp, as the bench notes
explain under 'Timestep too small in the whole circuit'.
