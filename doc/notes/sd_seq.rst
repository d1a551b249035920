Wake-up sequencer (sd_seq)
==========================

Design
------

sd_seq runs from the 20 MHz CLK in the VDDD domain. One counter steps the block through
reset, release and amplify, and every output except READY comes straight from a flop.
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
     - ready_q AND RANGE, both RANGE synchroniser stages and the latched range all equal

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

EN to READY is therefore 32 to 33 clock periods, 1.6 to 1.65 us plus the clock-to-output
delay, depending on where EN falls within the cycle. The latched range is cleared with the
rest of the sequence, so a wake at x4 restarts the count once and takes one cycle more.

On a RANGE change READY falls combinationally. The third edge after the change clears the
counter, closes the reset switch, inserts cx and opens the VIN switches, and the VCM
switches close one cycle later. From there the sequence repeats as after a wake, and READY
returns 33 cycles after the first edge that saw the new RANGE. A change during reset or
release restarts the count in the same way. A RANGE pulse that a clock edge captures moves
the latched range twice, so READY stays low for a whole new reset and settling. A pulse
that falls between two edges only drops READY while it lasts.

Synthesis
---------

Yosys maps the RTL to sg13g2_stdcell with the typical Liberty. The result is 53 cells, of
which 17 are sg13g2_dfrbpq_1 flops, one is a tie-high cell and two are buffers for the
shared B and C pins. The script stops with an error above 20 flops or 60 cells.
``tools/vlog2spice.py`` writes the SPICE subcircuit with each cell's nets in the port order
of the kit's netlist file and the cells' supplies on VDDD and VSS.

The same self-checking testbench runs on the RTL and on the synthesised netlist with the
kit's Verilog cell models. It checks the cycle counts, break before make at every time
step, disables with CLK running and stopped, VDD_OK loss, range changes in every phase and
short RANGE pulses swept across the clock phase.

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
CLK stopped, from 3 to 4 us of a transient.

The power-down budget of 50 nA at 85 C is not met at fast_hot. A single
sg13g2_dfrbpq_1 in reset leaks about 20 nA there and a small gate 1.4 to 4.7 nA, so 17
flops alone take about 340 nA. Fewer cells cannot close a factor of ten. The estimate of
the design review came from the slow Liberty view at 125 C (2.2 nA a flop), which is far
below the transistor figure at the fast process corner. The budget, or the way VDDD is
supplied to the sequencer while EN is low, needs another decision.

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
