// Self-checking unit testbench of the sd_seq RTL.
`timescale 1ns / 1ps

module sd_seq_unit_tb;

  // The intended counts, held here so that a changed default in the RTL shows as an error
  localparam int N_RST = 16;
  localparam int N_SET = 12;
  localparam real PERIOD = 50.0;
  localparam int WAKE_X1 = N_RST + N_SET + 4;    // cycles from the first edge that sees EN
  localparam int RESTART = N_RST + N_SET + 5;    // cycles from the first edge that sees RANGE move

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic en = 1'b0;
  logic range = 1'b0;
  logic vdd_ok;          // unknown until the supply detector settles
  logic pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready;

  int errors = 0;
  int cycle = 0;

  sd_seq dut (
    .clk, .en, .range, .vdd_ok, .pu, .rst_n, .cx_n,
    .pa_in, .pa_cm, .pb_in, .pb_cm, .pc_in, .pc_cm, .ready
  );

  // CLOCK
  // A stopped clock freezes at its current level, so stop_clock waits for a falling edge.
  initial forever begin
    #(PERIOD / 2);
    if (clk_run) clk = !clk;
  end

  realtime edge_time = 0.0;

  always @(posedge clk) begin
    cycle = cycle + 1;
    edge_time = $realtime;
  end

  task automatic fail(input string message);
    errors++;
    $display("ERROR %0.1f ns: %s", $realtime, message);
  endtask

  task automatic stop_clock();
    @(negedge clk);
    clk_run = 1'b0;
  endtask

  // cycles are counted on rising edges, so the first edge after now is cycle + 1
  function automatic int next_edge();
    return cycle + 1;
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Poll READY once a cycle, bounded, and return the edge that raised it.
  task automatic wait_ready(input int limit, output int edge_at);
    int polled;
    edge_at = -1;
    for (polled = 0; polled < limit; polled++) begin
      @(posedge clk);
      #1;
      if (ready) begin
        edge_at = cycle;
        break;
      end
    end
    if (edge_at < 0) fail($sformatf("READY did not rise within %0d cycles", limit));
  endtask

  // OFF PATTERN
  // Any time EN or VDD_OK is low, every output must already be at its off value.
  logic entered_off = 1'b0;

  always @(en, vdd_ok, pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready) begin
    #0.001;
    if (!(en && vdd_ok)) begin
      entered_off = 1'b1;
      if ({pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready} !== 10'b0)
        fail($sformatf("off pattern wrong: pu %b rst_n %b cx_n %b a %b%b b %b%b c %b%b ready %b",
                       pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready));
    end
  end

  // UNKNOWN OUTPUTS
  always @(pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready, posedge clk)
    if (entered_off && (^{pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready}) === 1'bx)
      fail("unknown output after the off state");

  // READY PATTERN
  // READY high needs the reset open, cx out and the plates of the range at the pin.
  always @(range, pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready) begin
    #0.001;
    if (ready && !(pu && rst_n && cx_n && pa_in && !pa_cm
                   && pb_in == range && pb_cm == !range && pc_in == range && pc_cm == !range))
      fail($sformatf("READY high with range %b, rst_n %b cx_n %b a %b%b b %b%b c %b%b",
                     range, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm));
  end

  // SEQUENCE AT READY
  int rst_rise, rst_fall, cx_rise, a_in_rise, a_cm_fall, a_cm_rise, bc_in_rise, bc_cm_fall;

  always @(posedge rst_n) rst_rise = cycle;
  always @(negedge rst_n) rst_fall = cycle;
  always @(posedge cx_n) cx_rise = cycle;
  always @(posedge pa_in) a_in_rise = cycle;
  always @(negedge pa_cm) a_cm_fall = cycle;
  always @(posedge pa_cm) a_cm_rise = cycle;
  always @(posedge pb_in) bc_in_rise = cycle;
  always @(negedge pb_cm) bc_cm_fall = cycle;

  // READY FROM ITS FLOP
  // READY may rise only on a rising edge, through ready_q, or when RANGE returns to the
  // latched range. ready_q must be low before the edge that moves range_q.
  realtime range_time = -1.0e6;

  always @(range) range_time = $realtime;

  always @(posedge ready)
    if ($realtime - edge_time >= 1.0 && $realtime - range_time >= 1.0)
      fail("READY rose with neither a CLK edge nor a RANGE change");

  always @(negedge clk) begin
    #0.001;
    if (dut.range_sync !== dut.range_q && dut.ready_q !== 1'b0)
      fail("ready_q still high on the cycle before range_q moves");
  end

  // A rise between edges is READY returning after a RANGE pulse that no edge saw.
  always @(posedge ready) begin
    #0.001;
    if (ready && $realtime - edge_time < 1.0) begin
      if (cycle - a_in_rise != N_SET)
        fail($sformatf("READY %0d cycles after group A reached VIN, not %0d", cycle - a_in_rise, N_SET));
      if (range && cycle - bc_in_rise != N_SET)
        fail($sformatf("READY %0d cycles after groups B and C reached VIN", cycle - bc_in_rise));
      if (a_in_rise - a_cm_fall != 1)
        fail("group A did not idle exactly one cycle between VCM and VIN");
      if (range && bc_in_rise - bc_cm_fall != 1)
        fail("groups B and C did not idle exactly one cycle between VCM and VIN");
      if (a_cm_fall != cx_rise)
        fail("group A left VCM apart from the cx removal");
      if (cx_rise - rst_rise != 1)
        fail($sformatf("release lasted %0d cycles", cx_rise - rst_rise));
      if (rst_rise - a_cm_rise < N_RST || rst_rise - rst_fall < N_RST)
        fail($sformatf("reset with the plates at VCM lasted %0d cycles", rst_rise - a_cm_rise));
    end
  end

  // BREAK BEFORE MAKE
  bbm_monitor #(.PERIOD(PERIOD)) group_a (.in_sw(pa_in), .cm_sw(pa_cm));
  bbm_monitor #(.PERIOD(PERIOD)) group_b (.in_sw(pb_in), .cm_sw(pb_cm));
  bbm_monitor #(.PERIOD(PERIOD)) group_c (.in_sw(pc_in), .cm_sw(pc_cm));

  // HELPERS
  task automatic disable_all();
    #3 en = 1'b0;
    wait_cycles(3);
  endtask

  // Raise EN 30 ns before a rising edge and check the whole wake in cycles.
  task automatic wake(input logic x4);
    int first, edge_at;
    range = x4;
    @(posedge clk);
    #20 en = 1'b1;
    first = next_edge();
    @(posedge pu);
    if (cycle != first + 1) fail($sformatf("pu rose at cycle %0d, expected %0d", cycle - first, 1));
    wait_ready(60, edge_at);
    if (edge_at - first != WAKE_X1 + x4)
      fail($sformatf("wake at x%0d took %0d cycles, expected %0d", x4 ? 4 : 1, edge_at - first, WAKE_X1 + x4));
  endtask

  task automatic check_ready_holds(input int count);
    repeat (count) begin
      @(posedge clk);
      #1;
      if (!ready) fail("READY fell with nothing changed");
    end
  endtask

  // Move RANGE at a given time after a rising edge and check the whole restart.
  task automatic range_change(input logic to, input real delay);
    int first, edge_at;
    @(posedge clk);
    #(delay) range = to;
    first = next_edge();
    #0.001;
    if (ready) fail("READY did not fall at once on a range change");
    wait_ready(60, edge_at);
    if (edge_at - first != RESTART)
      fail($sformatf("range change took %0d cycles to READY, expected %0d", edge_at - first, RESTART));
  endtask

  // SHORT RANGE PULSES
  // A pulse that an edge sees restarts the sequence, and READY returns RESTART cycles plus
  // one for each edge that saw it. READY may be high only between the end of a pulse and
  // the edge after the first one that saw it, where ready_q falls.
  real pulse_widths[3] = '{10.0, 30.0, 70.0};
  logic hold_low = 1'b0;
  always @(posedge ready) if (hold_low) fail("READY rose before a new reset and settling");

  task automatic range_pulse(input real offset, input real width);
    int first, captured, edge_at, falls_before;
    logic seen;
    @(posedge clk);
    #(offset);
    captured = 0;
    first = -1;
    range = 1'b1;
    hold_low = 1'b1;
    #0.001;
    if (ready) fail("READY did not fall at once on a RANGE pulse");
    falls_before = rst_fall;
    fork
      #(width - 0.001) range = 1'b0;
      begin : watch
        // at most two rising edges fall inside a pulse shorter than 100 ns
        repeat (2) begin
          @(posedge clk);
          seen = range;
          #0.001;
          if (seen) begin
            captured++;
            if (first < 0) first = cycle;
          end
        end
      end
    join_any
    disable watch;
    if (captured == 0) begin
      hold_low = 1'b0;
      #0.001;
      if (!ready) fail($sformatf("READY stayed low after a %0.0f ns pulse no edge saw", width));
      wait_cycles(4);
      if (rst_fall != falls_before || !ready)
        fail("a RANGE pulse no edge saw restarted the sequence");
    end else begin
      if (cycle == first) begin
        hold_low = 1'b0;
        @(posedge clk);
        hold_low = 1'b1;
        #0.001;
        if (ready) fail("READY still high after the edge that follows a seen RANGE pulse");
      end
      for (int polled = 0; polled < 80 && !ready; polled++) begin
        @(posedge clk);
        // released one edge ahead, so the rise on the next edge does not race it
        if (cycle - first + 1 >= RESTART + captured) hold_low = 1'b0;
        #1;
      end
      hold_low = 1'b0;
      if (!ready) fail("READY did not return after a RANGE pulse");
      else if (cycle - first != RESTART + captured)
        fail($sformatf("READY returned %0d cycles after a RANGE pulse at %0.1f ns, width %0.0f ns, not %0d",
                       cycle - first, offset, width, RESTART + captured));
    end
  endtask

  // SCENARIOS
  initial begin
    int edge_at, first;

    // Supply coming up with EN already high
    en = 1'b1;
    #1 vdd_ok = 1'b0;
    #1;
    if ((^{pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready}) === 1'bx)
      fail($sformatf("outputs unknown with VDD_OK low: %b", {pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready}));
    wait_cycles(4);
    @(posedge clk);
    #20 vdd_ok = 1'b1;
    first = next_edge();
    wait_ready(60, edge_at);
    if (edge_at - first != WAKE_X1) fail($sformatf("wake on VDD_OK took %0d cycles", edge_at - first));
    disable_all();

    // Wakes at both ranges
    wake(1'b0);
    check_ready_holds(10);
    disable_all();
    wake(1'b1);
    check_ready_holds(10);

    // Range changes in amplify, both ways, at several phases
    range_change(1'b0, 10.0);
    range_change(1'b1, 30.0);
    range_change(1'b0, 45.0);

    // Range change during reset and during release
    disable_all();
    range = 1'b0;
    @(posedge clk);
    #20 en = 1'b1;
    wait_cycles(10);
    range_change(1'b1, 20.0);
    disable_all();
    range = 1'b0;
    @(posedge clk);
    #20 en = 1'b1;
    first = next_edge();
    while (cycle < first + N_RST) begin
      @(posedge clk);
      #1;
    end
    #20 range = 1'b1;
    first = next_edge();
    wait_cycles(3);
    if (rst_n || !pu || rst_rise != first + 1 || rst_fall != first + 2)
      fail("range change did not land in the release cycle");
    wait_ready(60, edge_at);
    if (edge_at - first != RESTART) fail("range change in release did not restart the reset");

    // Range change with CLK stopped, then restarted
    stop_clock();
    #100 range = 1'b0;
    #0.001;
    if (ready) fail("READY did not fall on a range change with CLK stopped");
    #300;
    if (ready || !pb_in) fail("outputs moved with CLK stopped");
    clk_run = 1'b1;
    wait_ready(60, edge_at);

    // Disable at every cycle of the wake with CLK running
    for (int delay = 0; delay < WAKE_X1 + 3; delay++) begin
      disable_all();
      range = delay[0];
      @(posedge clk);
      #20 en = 1'b1;
      wait_cycles(delay);
      #(5 + (delay % 4) * 10) en = 1'b0;
    end
    wait_cycles(3);

    // Disable and VDD_OK loss with CLK stopped
    wake(1'b0);
    stop_clock();
    #100 en = 1'b0;
    #300 en = 1'b1;
    #300;
    if (pu) fail("pu rose with CLK stopped");
    clk_run = 1'b1;
    first = next_edge();
    wait_ready(60, edge_at);
    if (edge_at - first != WAKE_X1) fail($sformatf("wake after a stopped clock took %0d cycles", edge_at - first));
    stop_clock();
    #100 vdd_ok = 1'b0;
    #300 vdd_ok = 1'b1;
    clk_run = 1'b1;
    wait_ready(60, edge_at);

    // VDD_OK loss with CLK running
    @(posedge clk);
    #12 vdd_ok = 1'b0;
    wait_cycles(3);
    @(posedge clk);
    #20 vdd_ok = 1'b1;
    first = next_edge();
    wait_ready(60, edge_at);
    if (edge_at - first != WAKE_X1) fail("wake after VDD_OK loss took the wrong time");

    // Short RANGE pulses swept across the clock phase
    foreach (pulse_widths[w])
      for (int step = 0; step < 10; step++)
        range_pulse(2.5 + 5.0 * step, pulse_widths[w]);

    errors += group_a.errors + group_b.errors + group_c.errors;
    if (errors == 0) $display("PASS sd_seq_unit_tb");
    else $display("FAIL sd_seq_unit_tb: %0d errors", errors);
    $finish;
  end

  // Watchdog against a hung wait
  initial begin
    #1ms;
    fail("time-out");
    $display("FAIL sd_seq_unit_tb: %0d errors", errors);
    $finish;
  end

endmodule

// One plate group: never both switches closed, and one whole idle cycle between them.
module bbm_monitor #(parameter real PERIOD = 50.0) (
  input logic in_sw,
  input logic cm_sw
);
  int errors = 0;
  realtime in_fall = -1.0e6, cm_fall = -1.0e6;

  task automatic fail(input string message);
    errors++;
    $display("ERROR %0.1f ns: %m: %s", $realtime, message);
  endtask

  always @(negedge in_sw) in_fall = $realtime;
  always @(negedge cm_sw) cm_fall = $realtime;

  always @(in_sw, cm_sw)
    if (in_sw === 1'b1 && cm_sw === 1'b1) fail("in and cm closed together");

  always @(posedge in_sw)
    if ($realtime - cm_fall < PERIOD - 0.01)
      fail($sformatf("in closed %0.1f ns after cm opened", $realtime - cm_fall));

  always @(posedge cm_sw)
    if ($realtime - in_fall < PERIOD - 0.01)
      fail($sformatf("cm closed %0.1f ns after in opened", $realtime - in_fall));
endmodule
