Wake-up sequencer (sd_seq)
==========================

Design
------

sd_seq runs from the 20 MHz CLK in the VDDD domain. One counter steps the block through
reset, release and amplify, and every output except READY comes straight from a flop.
READY is the ready flop gated by the RANGE pin, so the pin can pull it low but never raise it.
EN and VDD_OK are combined into an asynchronous reset that is released through a two-flop
synchroniser. The second stage of that synchroniser is PU, and it also clears every other
flop of the sequence, so a disable or a lost supply forces the off pattern at once, with or
without a clock. RANGE has its own two-flop synchroniser and a third flop that holds the
range the gate was last reset with.

Each plate group has one flop for its VIN switch and one for its VCM switch. A switch may
close only when its partner was already open at the previous edge, so every move between
VCM and VIN leaves one whole clock cycle with both switches open. Groups B and C share
their two flops, and a buffer drives the second pair of pins.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 20 MHz clock, stopped while EN is low
   * - EN, VDD_OK
     - in
     - enable and supply-good flag, both asynchronous
   * - RANGE
     - in
     - 0 selects x1 (group A), 1 selects x4 (groups A, B and C)
   * - PU
     - out
     - bias on
   * - RST_N
     - out
     - reset switch closed while low
   * - CX_N
     - out
     - extra Miller capacitance in while low
   * - PA_IN, PA_CM, PB_IN, PB_CM, PC_IN, PC_CM
     - out
     - plate switches of groups A, B and C to VIN or VCM
   * - READY
     - out
     - ready_q AND (RANGE equal to the latched range)

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Cleared by
     - Function
   * - en_meta, pu
     - EN AND VDD_OK
     - reset synchroniser
   * - range_meta, range_sync
     - EN AND VDD_OK
     - RANGE synchroniser
   * - range_q
     - pu
     - range of the last reset
   * - count[4:0]
     - pu
     - sequence counter, stops at its last state
   * - rst_n, cx_n, ready_q
     - pu
     - registered outputs
   * - pa_in, pa_cm, pbc_in, pbc_cm
     - pu
     - plate switches

Timing
------

Edges are numbered from the first rising CLK edge that sees EN high (x1 wake).

.. list-table:: Wake at x1
   :header-rows: 1

   * - Edge
     - Event
   * - 1
     - en_meta set
   * - 2
     - PU high
   * - 3
     - every plate at VCM, reset counting starts
   * - 19
     - RST_N high after N_RST = 16 cycles of reset
   * - 20
     - CX_N high and the selected VCM switches open
   * - 21
     - the selected VIN switches close
   * - 33
     - READY high after N_SET = 12 cycles of settling

The latched range is cleared with the rest of the sequence, so a wake at x4 restarts the
count once and takes one edge more. The datasheet gives EN to READY in time.

On a RANGE change READY falls through the pin term at once. The first edge after the change
loads range_meta, and the second clears ready_q and loads range_sync. The third edge clears
the counter, moves the latched range, closes the reset switch, inserts cx and opens the VIN
switches, and the VCM switches close one edge later. From there the sequence repeats as
after a wake. A change during reset or release restarts the count in the same way. A RANGE
pulse that a clock edge captures moves the latched range twice, so READY stays low for a
whole new reset and settling. A pulse that falls between two edges only drops READY while it
lasts.

.. list-table:: READY edges, counted from the first edge that sees the event as 1
   :header-rows: 1

   * - Event
     - Edges
     - Made of
   * - wake at x1 (EN, or VDD_OK returning)
     - 33
     - 2 synchroniser edges and LAST = N_RST + N_SET + 3 = 31
   * - wake at x4
     - 34
     - one more for the restart from x1
   * - range change, either way
     - 34
     - 2 synchroniser edges, the restart edge and LAST
   * - RANGE pulse seen by k edges
     - 34 + k
     - the second restart comes k edges after the first
   * - RANGE pulse that no edge sees
     - 0
     - READY returns as the pulse ends

READY
-----

READY = ready_q AND (RANGE XNOR range_q). ready_q's next state is low whenever range_meta
differs from range_q, so ready_q falls on the second edge after a change, one edge before
range_q moves. The pin term covers a range change with CLK stopped and the cycle before the
second edge. It cannot raise READY while ready_q is low. In the Yosys netlist READY is an
a21oi whose B1 comes from an o21ai that ready_q drives, so with ready_q low B1 stays high and
READY stays low whatever RANGE does. The synchroniser stages no longer reach the
output.

The former output gate, ready_q AND RANGE, range_meta and range_sync all equal to range_q,
failed in two ways (design review, R30):

- A RANGE pulse whose end fell in range_meta's setup window let a metastable range_meta
  reach READY after the pin term had returned high. range_meta now reaches only the D
  inputs of range_sync and ready_q, so it has a whole cycle to resolve, as in any two-flop
  synchroniser.
- On the edge where range_q moved, ready_q fell too, and READY stayed low only if ready_q
  won the race (67 ps of margin at the fast corner on the Yosys netlist with an ideal
  clock). ready_q is now low a whole cycle before range_q moves.

A pulse that exactly one edge sees leaves READY high from the end of the pulse to the next
edge, where ready_q falls. OUT is still valid in that window, because nothing in the core
moves before the third edge. The width of that high pulse is set by RANGE, as the width of
the low pulse is for a pulse that no edge sees.

Synthesis
---------

Yosys maps the RTL to sg13g2_stdcell with the typical Liberty. The result is 52 cells (53
before the READY change), of which 17 are sg13g2_dfrbpq_1 flops, one is a tie-high cell and
two are buffers for the shared B and C pins. The script stops with an error above 20 flops or
60 cells.
``tools/vlog2spice.py`` writes the SPICE subcircuit with each cell's nets in the port order
of the kit's netlist file and the cells' supplies on VDDD and VSS.

The same self-checking testbench (``tests/rtl/sd_seq_unit_tb.sv``) runs on the RTL and on the
synthesised netlist with the kit's Verilog cell models. Both take the RTL's own defaults, and
the bench holds N_RST = 16 and N_SET = 12 itself, so a changed default fails it. It checks the
exact cycle counts, break before make at every time step, disables with CLK running and
stopped, VDD_OK loss, range changes in every phase and RANGE pulses of 10, 30 and 70 ns swept
across the clock phase. It also checks that ready_q is low on every cycle where range_sync
differs from range_q, and that READY rises only on a CLK edge or when RANGE returns.

Results
-------

.. list-table:: Block bench (seq_block)
   :header-rows: 1

   * - Corner
     - ready_ns
     - leak_na
   * - tt (27 C, VDDD 1.2 V)
     - 1625
     - 10.3
   * - fast_hot (85 C, VDDD 1.32 V)
     - 1625
     - 478

The bench raises EN 24.5 ns before a clock edge. The leakage is taken with EN low and
CLK stopped, from 3 to 4 us of a transient. These figures come from the netlist before the
READY change and have not been run again.

The power-down budget of 50 nA at 85 C is not met at fast_hot by the block alone. A single
sg13g2_dfrbpq_1 in reset leaks about 20 nA there and a small gate 1.4 to 4.7 nA, so 17
flops alone take about 340 nA. sd_pwr therefore switches the block's rail off while EN is
low (sd_pwr notes), and ipd meets its row at every corner.

Bench around the model
----------------------

``benches/seq/seq_tb.sv`` runs the RTL with the real-number model of the analog part on its
outputs. CLK runs at 20 MHz, VCM is VDD/2 of the corner and VIN is a real source with 10 ns
ramps. VIN sits at 80% of the half range of the selected range, on alternate sides of VCM,
as in the wake bench, so every final step from VCM is about 1.2 V at 3.3 V. The bench moves
VIN 1 ns after RANGE, as a host would.

The final output is computed from the model's parameters (reset level, charge kept on FG
and finite loop gain) rather than read from the run, so a reset or a settling time cut short
also shows as an error. At the end of every hold the model's output agrees with it within
0.01 uV.

The cases are:

- wakes at x1 and x4, with EN early and late in the clock cycle
- range changes both ways at six phases (2.5 to 49.5 ns after a rising edge), and during
  reset and during settling
- RANGE pulses of 10, 30 and 45 ns at six phases, and of 75, 130, 510 and 1040 ns at two
  phases, from each range
- EN low 21, 24, 27 and 30 cycles into a wake, then a new wake
- CLK held low and held high for 2 us while READY is high, a range change with CLK held, and
  CLK held for 1.5 us in reset and in settling
- VDD_OK falling while READY is high, during reset and with CLK held, and returning

Each of these counts as a failure:

- READY high while OUT is more than 0.1% of the final step from its final value, once for
  each READY-high interval
- a VIN and a VCM switch of one group closed together, or a switch closing less than one
  clock period after its partner opened
- any output other than 0 after 1 ps with EN or VDD_OK low, or any unknown output
- READY rising after any number of edges other than the one in the table below, not
  rising within 80 edges, or falling while nothing changed
- READY still high 1 ps after the edge that follows a RANGE pulse seen by one edge

``benches/seq/seq_tb.sh`` builds the bench once and runs it for every file of
``model/params``, whose name is the corner and whose supply comes from the corner table of
the limits. It prints the sum as ``failures = N``. It exits non-zero when there is no
parameter file, when Icarus fails, or when a run does not print its own count. The variable
``SEQ_TB_PARAMS`` points it at another folder of parameter files.

The delay counts the rising edges from the event up to the one that raised READY, and the
bench compares it with its own count, built from N_RST = 16 and N_SET = 12 held in the bench.

.. list-table:: Expected READY delay, the same at every corner
   :header-rows: 1

   * - Case
     - Edges
   * - wake at x1, after a disable, with CLK held 1.5 us in reset or settling, or on
       VDD_OK's return
     - 33
   * - the same at x4
     - 34
   * - range change, at any phase, during reset or settling, or with CLK held 1 us
     - 34
   * - RANGE pulse that no edge saw (READY low while it lasts)
     - 0
   * - RANGE pulse that k edges saw (10 to 1040 ns, k from 1 to 21)
     - 34 + k

``signoff sim signoff/segue.toml seq_tb --corner tt -j 1`` on commit 2026f78 read 0 failures
over 81 READY rises at each corner, 324 in all, in 66 s of CPU.

Three planted faults under ``tests/faults`` each fail the row. ``tests/test_seq_tb.py`` runs
each on a copy at tt, and signoff's faults check applies them in CI. The figures below are
the runner's sums over the four corners (``bash benches/seq/seq_tb.sh`` on a patched copy of
2026f78). Before the exact counts, the first two read 0 on a copy of the previous commit with
the same change.

.. list-table:: Planted faults
   :header-rows: 1

   * - Fault
     - Change
     - Failures
   * - ready_pin_term
     - READY is ready_q alone, so it stays high until ready_q falls on the second edge after
       RANGE moves, and for as long as CLK is held
     - 96
   * - ready_early
     - ready_q compares the count with LAST - 2, so READY rises one edge early
     - 260
   * - n_set_default
     - N_SET defaults to 8, so READY rises four edges early
     - 260

Reset test
----------

``benches/seq/seq_reset.sv`` runs the synthesised netlist with the PDK's Verilog cell models
from unknown flops. It has 38 cases, each its own instance:

- EN low, with VDD_OK low and high, RANGE low and high, and CLK running, held low and held
  high (12 cases)
- EN high with VDD_OK low, RANGE low and high, and the same three clock modes (6 cases)
- a release with CLK running, by VDD_OK rising with EN high or by EN rising with VDD_OK high,
  at both ranges, 0.01, 12.5, 25, 37.5 and 49.99 ns after a rising edge (20 cases)

The held cases are sampled from 200 ns and the releases from the release itself, 1 ps after
the start and then 1 ns after every CLK edge for 12 cycles, 25 samples a case. The bench
counts the output bits that are x or z over every sample and prints one ``case`` line for each
case and ``unknown_outputs = N``. ``benches/seq/seq_reset.sh [NETLIST] [WORK]`` exits non-zero,
without a count, when the netlist or the cell models are missing or when Icarus fails.

The routed netlist can contain the flow's fill cells (sg13g2_fill_1 and sg13g2_fill_2),
decaps and antenna diodes. The kit's Verilog file models all of them, with no ports or a
single input. The PDK has no tap cells. ``tests/test_seq_reset.py`` adds one of each to a copy
of the netlist and expects 0.

``signoff sim signoff/segue.toml seq_reset --corner tt -j 1`` on commit 2026f78 read 0
unknown outputs in 1.3 s. ``tests/test_seq_reset.py`` changes copies of
``build/seq/sd_seq_syn.v`` in the test itself, so they follow the RTL, and each must read more
than 0. It also runs a missing netlist, a truncated one and a missing cell library, which
must fail.

.. list-table:: Planted netlists, read with the 38 cases and with the former 12
   :header-rows: 1

   * - Change
     - unknown_outputs
     - Former 12 cases
   * - every flop's RESET_B tied high
     - 7556 (all 38 cases)
     - 112
   * - the count flops' RESET_B tied high
     - 980 (the ten releases at x1)
     - 0
   * - vdd_ok cut from the clear (its AND input tied high)
     - 3102 (the six with EN high and VDD_OK low, and the ten VDD_OK releases)
     - 0

At x4 the restart after the release clears the counter, so a counter without its reset is
seen only at x1.

Event-driven form
-----------------

The wake and function rows run the synthesised netlist event-driven, with the kit's Verilog
cell models in Icarus through ngspice's d_cosim (``spice/sd_seq_cosim.spice``). function_long,
power_down and iq keep the 749 kit-cell transistors. In the event-driven form the cells that
meet the analog blocks stay transistors: the AND of EN and VDD_OK (sg13g2_and2_1), a buffer
on CLK and one on RANGE, and a buffer after each of the ten outputs, all on VDDS. So sd_pwr's rail
and READY input and the nine shifters see kit cells, and no bridge stands between two
analog blocks.

The Verilog wrapper ``spice/sd_seq_cosim.sv`` gives d_cosim one input vector (clk, en, range)
and one output vector, because the order of separate ports is not kept. It ties sd_seq's
vdd_ok high and takes the AND's output as en. The logic is the same, since VDD_OK reaches
the netlist only through that AND. ``make seq`` compiles the wrapper with
``build/seq/sd_seq_syn.v`` into ``build/seq/sd_seq_cosim.vvp``, and the ``.model`` line names
it from ``$ROOT``.

.. list-table:: Bridges
   :header-rows: 1

   * - Element
     - Setting
     - Reason
   * - adc_bridge
     - in_low = in_high = vddd/2 of the corner, 1 ps delays
     - two thresholds pass X between them, and a clock then counts each edge twice
   * - d_cosim
     - delay 0.15 ns
     - stands in for the flops' clock-to-output time
   * - dac_bridge
     - 0 and vddd, 0.1 ns edges
     - drives the output buffers' inputs

We ran both forms side by side on a fixed 1.2 V rail at tt, each with its own 50 Ohm and
0.5 pF on one CLK and 10 fF loads, by hand in ngspice (232 s CPU). The event-driven form
raised PU 39 ps earlier, PA_IN 91 ps later and READY 29 ps later than the kit cells.

``tests/test_seq_cosim.py`` runs the wrapper alone with its shell at tt, driven by PULSE and
PWL sources, through a wake at x1 and at x4 and a disable. It checks every output pin low
before EN, at its expected level a quarter period either side of each change that the RTL's
N_RST and N_SET give, and low after the disable. Copies with PA_IN and PA_CM swapped on the
output vector, or EN and RANGE swapped on the input vector, fail it, as do a missing and a
garbled compiled file. The six cases take about 16 s.

Lessons
-------

- The block bench stopped with "timestep too small" on CLK at a clock edge, at tt or
  fast_hot depending on small edits (a B-source clock gate, 10 fF on the inputs, the
  maximum step, rshunt). Raising itl4 or lowering maxord did not help. With
  ``.option trtol=1`` every tested combination ran, and the figures agree with the runs
  that had passed without it. The clock is now stopped by the pulse count of its PULSE
  source rather than by a B-source gate.
- Icarus 13 returns 1 from ``$isunknown`` on a concatenation of known bits, so the
  testbench checks for unknown outputs with a reduction XOR compared against ``1'bx``.
- The testbench first read its cycle counter right after ``@(posedge clk)``, in a race with
  the process that increments it. Every read now waits a moment after the edge.
- READY once ANDed the synchroniser stages into the output, which could pass a metastable
  range_meta to the pin and made READY depend on a race between ready_q and range_q (R30).
  ready_q now falls one edge before range_q moves, and only the pin term is left in the gate.
- Icarus pads a conditional expression between two strings to the longer one, so the reset
  test's case lines picked up spaces. The text is now chosen with if and else.
- ngspice lowers the case of the strings in sim_args. A path with capitals found no file,
  and the run finished with every d_cosim output held low and exit status 0. signoff links
  the compiled file into each run folder, and the wrapper's test links it under a lower-case
  name.
- With a missing or garbled compiled file Icarus prints "Unable to open input file" or
  "syntax error", and the run goes on with the outputs low. One early hand-run deck hung
  instead. The wake bench then finds no READY, and the wrapper's test fails on those messages
  or on its time limit.
