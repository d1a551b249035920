// Self-checking testbench of the sd_seq RTL driving the real-number model of the analog part.
`timescale 1ns / 1ps

module seq_tb;

  localparam real PERIOD = 50.0;
  localparam int READY_LIMIT = 80;   // rising edges from a wake or range change to READY

  // READY EDGES
  // The counts are the design's intended ones, held here so that a changed default in the
  // RTL shows up. A wake takes two synchroniser edges and LAST counting edges. pu clears the
  // latched range to x1, so a wake at x4 restarts once. A range change takes two
  // synchroniser edges and the restart edge, and a RANGE pulse one more for each edge
  // that saw it.
  localparam int N_RST = 16;
  localparam int N_SET = 12;
  localparam int LAST = N_RST + N_SET + 3;   // reset, release, idle cycle, settling
  localparam int WAKE_X1 = LAST + 2;
  localparam int WAKE_X4 = WAKE_X1 + 1;
  localparam int CHANGE = LAST + 3;
  localparam real BAND = 1e-3;       // of the final output step from VCM

  logic clk = 1'b0;
  logic clk_run = 1'b1;
  logic en = 1'b1;
  logic range = 1'b0;
  logic vdd_ok = 1'b1;
  logic pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready;
  real vdd, vcm, vin, out;
  string corner;

  int failures = 0;
  int cycle = 0;
  logic checking = 1'b0;

  sd_seq dut (
    .clk, .en, .range, .vdd_ok, .pu, .rst_n, .cx_n,
    .pa_in, .pa_cm, .pb_in, .pb_cm, .pc_in, .pc_cm, .ready
  );

  segue_drive_analog model (
    .pu, .rst_n, .cx_n, .pa_in, .pa_cm, .pb_in, .pb_cm, .pc_in, .pc_cm,
    .vin, .vcm, .out
  );

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s %0.1f ns: %s", corner, $realtime, message);
  endtask

  // CLOCK
  // A stopped clock holds its level, and the edges stay on the 25 ns grid when it restarts.
  initial forever begin
    #(PERIOD / 2);
    if (clk_run) clk = !clk;
  end

  always @(posedge clk) cycle++;

  task automatic stop_clock(input logic level);
    if (level) @(posedge clk);
    else @(negedge clk);
    clk_run = 1'b0;
  endtask

  task automatic after_edge(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  // INPUT
  // VIN sits at 80% of the half range of the range it is set for, on either side of VCM,
  // and moves with a 10 ns ramp.
  logic polarity = 1'b0;

  function automatic real input_for(input logic x4, input logic below);
    real step;
    step = 0.8 * (vdd - 0.3) / 2.0 / (x4 ? 4.0 : 1.0);
    return below ? vcm - step : vcm + step;
  endfunction

  task automatic ramp_input(input real target);
    real start;
    start = vin;
    for (int i = 1; i <= 100; i++) begin
      #0.1;
      vin = start + (target - start) * i / 100.0;
    end
  endtask

  // FINAL VALUE
  // The settled output is computed from the model's own parameters, not read from the run,
  // so a reset or a settling time cut short shows up as an error too. The reset leaves
  // OUT - VCM at vos a0 / (a0 + 1), and the charge kept on FG then sets the amplify level.
  function automatic real final_out(input logic x4, input real input_v);
    real gain, c_tot, reset_level;
    gain = model.c_a + (x4 ? model.c_b + model.c_c : 0.0);
    c_tot = 1.0 + model.c_a + model.c_b + model.c_c + model.c_par;
    reset_level = model.vos * model.a0 / (model.a0 + 1.0);
    return vcm + (c_tot * model.vos - (c_tot - 1.0) * reset_level - gain * (input_v - vcm))
                 / (1.0 + c_tot / model.a0);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // OUTPUT BAND AT READY
  // One failure is counted for each READY-high interval in which OUT leaves the band.
  logic band_failed = 1'b0;

  real rise_worst = 0.0;   // of the band, at READY rising

  always @(posedge ready) begin
    real final_value;
    band_failed = 1'b0;
    #0.001;
    final_value = final_out(range, vin);
    if (checking && magnitude(out - final_value) / (BAND * magnitude(final_value - vcm)) > rise_worst)
      rise_worst = magnitude(out - final_value) / (BAND * magnitude(final_value - vcm));
  end

  always @(out, ready) begin
    real final_value, error;
    #0.001;
    if (checking && ready === 1'b1 && !band_failed) begin
      final_value = final_out(range, vin);
      error = magnitude(out - final_value);
      if (error > BAND * magnitude(final_value - vcm)) begin
        band_failed = 1'b1;
        fail($sformatf("READY high with OUT %.5f V, %.3f mV from its final %.5f V (band %.3f mV)",
                       out, error * 1e3, final_value, BAND * magnitude(final_value - vcm) * 1e3));
      end
    end
  end

  // BREAK BEFORE MAKE
  // A switch may close only after its partner was open for a whole clock period.
  realtime in_open[3] = '{-1.0e6, -1.0e6, -1.0e6};
  realtime cm_open[3] = '{-1.0e6, -1.0e6, -1.0e6};

  function automatic string group_name(input int group);
    return group == 0 ? "A" : group == 1 ? "B" : "C";
  endfunction

  task automatic check_overlap(input int group, input logic in_sw, input logic cm_sw);
    if (checking && in_sw !== 1'b0 && cm_sw !== 1'b0)
      fail($sformatf("group %s has VIN and VCM switches closed together (%b %b)", group_name(group), in_sw, cm_sw));
  endtask

  // The check waits 1 ps, so a partner that opens on the same edge has been recorded.
  task automatic check_idle(input int group, input logic to_vin);
    realtime closed, partner_open;
    closed = $realtime;
    #0.001;
    partner_open = to_vin ? cm_open[group] : in_open[group];
    if (checking && closed - partner_open < PERIOD - 0.01)
      fail($sformatf("group %s closed %s %0.1f ns after %s opened", group_name(group),
                     to_vin ? "VIN" : "VCM", closed - partner_open, to_vin ? "VCM" : "VIN"));
  endtask

  always @(pa_in, pa_cm) check_overlap(0, pa_in, pa_cm);
  always @(pb_in, pb_cm) check_overlap(1, pb_in, pb_cm);
  always @(pc_in, pc_cm) check_overlap(2, pc_in, pc_cm);

  always @(negedge pa_in) in_open[0] = $realtime;
  always @(negedge pb_in) in_open[1] = $realtime;
  always @(negedge pc_in) in_open[2] = $realtime;
  always @(negedge pa_cm) cm_open[0] = $realtime;
  always @(negedge pb_cm) cm_open[1] = $realtime;
  always @(negedge pc_cm) cm_open[2] = $realtime;

  always @(posedge pa_in) check_idle(0, 1'b1);
  always @(posedge pb_in) check_idle(1, 1'b1);
  always @(posedge pc_in) check_idle(2, 1'b1);
  always @(posedge pa_cm) check_idle(0, 1'b0);
  always @(posedge pb_cm) check_idle(1, 1'b0);
  always @(posedge pc_cm) check_idle(2, 1'b0);

  // OFF PATTERN AND UNKNOWN OUTPUTS
  // The disable is asynchronous, so the off pattern must be there 1 ps after EN or VDD_OK falls.
  always @(en, vdd_ok, pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready) begin
    #0.001;
    if (checking) begin
      if ((^{pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready}) === 1'bx)
        fail($sformatf("unknown output: pu %b rst_n %b cx_n %b a %b%b b %b%b c %b%b ready %b",
                       pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready));
      else if (!(en && vdd_ok) && {pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready} != 10'b0)
        fail($sformatf("off pattern wrong with EN %b VDD_OK %b: pu %b rst_n %b cx_n %b a %b%b b %b%b c %b%b ready %b",
                       en, vdd_ok, pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready));
    end
  end

  // READY DELAY
  // The delay is the count of rising edges from the event up to the one that raised READY.
  int event_cycle;
  realtime event_time;
  int rises = 0;

  task automatic mark_event();
    event_cycle = cycle;
    event_time = $realtime;
  endtask

  task automatic wait_ready(input string label, input int expected);
    while (ready !== 1'b1 && cycle - event_cycle < READY_LIMIT)
      @(posedge clk or posedge ready);
    if (ready !== 1'b1)
      fail($sformatf("READY did not rise within %0d cycles of %s", READY_LIMIT, label));
    else begin
      rises++;
      $display("READY %s %s: %0d cycles, %0.1f ns", corner, label, cycle - event_cycle, $realtime - event_time);
      if (cycle - event_cycle != expected)
        fail($sformatf("READY rose %0d edges after %s, not %0d", cycle - event_cycle, label, expected));
    end
  endtask

  function automatic int wake_edges();
    return range ? WAKE_X4 : WAKE_X1;
  endfunction

  // READY must stay high with nothing changed, and OUT must end close to its computed final.
  real settled_worst = 0.0;

  task automatic hold_ready(input real duration);
    for (int i = 0; i < duration; i++) begin
      #1;
      if (ready !== 1'b1) begin
        fail("READY fell with nothing changed");
        return;
      end
    end
    if (magnitude(out - final_out(range, vin)) > settled_worst)
      settled_worst = magnitude(out - final_out(range, vin));
  endtask

  // CASES
  task automatic wake(input logic x4, input real offset, input string label);
    range = x4;
    polarity = !polarity;
    ramp_input(input_for(x4, polarity));
    after_edge(offset);
    en = 1'b1;
    mark_event();
    wait_ready(label, wake_edges());
  endtask

  task automatic shut_down(input real offset);
    after_edge(offset);
    en = 1'b0;
    #500;
  endtask

  // VIN follows RANGE 1 ns later, as it would from a host that sets both.
  task automatic change_range(input real offset, input string label, input logic wait_for = 1'b1);
    after_edge(offset);
    range = !range;
    mark_event();
    polarity = !polarity;
    #1 ramp_input(input_for(range, polarity));
    if (wait_for) wait_ready(label, CHANGE);
  endtask

  // A pulse that one edge saw may leave READY high from its end to the next edge, where
  // ready_q falls ahead of the restart.
  task automatic pulse_range(input real offset, input real width, input string label);
    int seen;
    after_edge(offset);
    range = !range;
    mark_event();
    #(width) range = !range;
    seen = cycle - event_cycle;
    #0.001;
    if (seen == 1 && ready === 1'b1) begin
      @(posedge clk);
      #0.001;
      if (ready !== 1'b0) fail($sformatf("READY still high after the edge that follows %s", label));
    end
    wait_ready(label, seen == 0 ? 0 : CHANGE + seen);
  endtask

  real short_widths[3] = '{10.0, 30.0, 45.0};
  real short_offsets[6] = '{2.5, 12.5, 24.0, 26.0, 37.5, 47.5};
  real long_widths[4] = '{75.0, 130.0, 510.0, 1040.0};
  real change_offsets[6] = '{2.5, 12.5, 24.9, 25.1, 37.5, 49.5};

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "seq_tb: no +vdd=V");
    if (!$value$plusargs("corner=%s", corner))
      corner = "-";
    vcm = vdd / 2.0;
    vin = vcm;

    // EN falls at 1 ns, before the first edge, so the asynchronous clear acts on unknown flops.
    #1 en = 1'b0;
    #1 checking = 1'b1;
    #200;

    // Wakes at both ranges, across the clock phase
    wake(1'b0, 20.0, "wake x1");
    hold_ready(1000);
    shut_down(7.0);
    wake(1'b1, 20.0, "wake x4");
    hold_ready(1000);
    shut_down(33.0);
    wake(1'b0, 48.0, "wake x1 late in the cycle");
    hold_ready(500);
    shut_down(1.0);
    wake(1'b1, 1.0, "wake x4 early in the cycle");
    hold_ready(500);

    // Range changes across the clock phase, both ways
    foreach (change_offsets[i]) begin
      change_range(change_offsets[i], $sformatf("range change to x%0d %0.1f ns after an edge", range ? 1 : 4, change_offsets[i]));
      hold_ready(500);
    end

    // Range changes during reset and during settling
    change_range(10.0, "", 1'b0);
    repeat (10) @(posedge clk);
    change_range(30.0, "range change during reset");
    hold_ready(300);
    change_range(40.0, "", 1'b0);
    repeat (26) @(posedge clk);
    change_range(15.0, "range change during settling");
    hold_ready(500);

    // RANGE pulses from both ranges, short ones swept across the clock phase, and long ones
    // shorter than a whole restart
    for (int side = 0; side < 2; side++) begin
      foreach (short_widths[w])
        foreach (short_offsets[i]) begin
          pulse_range(short_offsets[i], short_widths[w],
                      $sformatf("%0.0f ns RANGE pulse %0.1f ns after an edge, from x%0d", short_widths[w], short_offsets[i], range ? 4 : 1));
          hold_ready(300);
        end
      foreach (long_widths[w])
        for (int phase = 0; phase < 2; phase++) begin
          pulse_range(5.0 + 30.0 * phase, long_widths[w],
                      $sformatf("%0.0f ns RANGE pulse %0.1f ns after an edge, from x%0d", long_widths[w], 5.0 + 30.0 * phase, range ? 4 : 1));
          hold_ready(300);
        end
      change_range(20.0, $sformatf("range change to x%0d", range ? 1 : 4));
      hold_ready(300);
    end

    // Disable during settling, then wake again
    for (int cycles = 21; cycles <= 32; cycles += 3) begin
      shut_down(11.0);
      wake(cycles % 2, 20.0, $sformatf("wake x%0d", cycles % 2 ? 4 : 1));
      hold_ready(200);
      shut_down(11.0);
      range = !range;
      polarity = !polarity;
      ramp_input(input_for(range, polarity));
      after_edge(20.0);
      en = 1'b1;
      repeat (cycles) @(posedge clk);
      #(5.0 * (cycles % 4) + 3.0) en = 1'b0;
      #500;
      after_edge(20.0);
      en = 1'b1;
      mark_event();
      wait_ready($sformatf("wake after a disable %0d cycles into the sequence", cycles), wake_edges());
      hold_ready(300);
    end

    // CLK stopped while READY, at both levels
    stop_clock(1'b0);
    hold_ready(2000);
    clk_run = 1'b1;
    hold_ready(500);
    stop_clock(1'b1);
    hold_ready(2000);
    clk_run = 1'b1;
    hold_ready(500);

    // Range change with CLK stopped
    stop_clock(1'b0);
    #100 range = !range;
    mark_event();
    #0.001;
    if (ready !== 1'b0) fail("READY did not fall on a range change with CLK stopped");
    polarity = !polarity;
    #1 ramp_input(input_for(range, polarity));
    #1000 clk_run = 1'b1;
    wait_ready("range change with CLK stopped", CHANGE);
    hold_ready(500);

    // CLK stopped during reset and during settling, then restarted
    shut_down(11.0);
    after_edge(20.0);
    en = 1'b1;
    mark_event();
    repeat (10) @(posedge clk);
    stop_clock(1'b0);
    #1500 clk_run = 1'b1;
    wait_ready("wake with CLK stopped 1.5 us in reset", wake_edges());
    hold_ready(300);
    change_range(20.0, "range change");
    shut_down(11.0);
    after_edge(20.0);
    en = 1'b1;
    mark_event();
    repeat (26) @(posedge clk);
    stop_clock(1'b1);
    #1500 clk_run = 1'b1;
    wait_ready("wake with CLK stopped 1.5 us in settling", wake_edges());
    hold_ready(300);

    // VDD_OK falling while READY, in reset and with CLK stopped
    after_edge(12.0);
    vdd_ok = 1'b0;
    #1000;
    after_edge(20.0);
    vdd_ok = 1'b1;
    mark_event();
    wait_ready("VDD_OK return", wake_edges());
    hold_ready(300);
    after_edge(31.0);
    vdd_ok = 1'b0;
    #700;
    after_edge(20.0);
    vdd_ok = 1'b1;
    repeat (8) @(posedge clk);
    #(4.0) vdd_ok = 1'b0;
    #300;
    after_edge(20.0);
    vdd_ok = 1'b1;
    mark_event();
    wait_ready("VDD_OK return after a loss in reset", wake_edges());
    hold_ready(300);
    stop_clock(1'b0);
    #200 vdd_ok = 1'b0;
    #500 vdd_ok = 1'b1;
    #300 clk_run = 1'b1;
    mark_event();
    wait_ready("VDD_OK return with CLK stopped", wake_edges());
    hold_ready(300);

    $display("INFO %s: %0d READY rises, worst OUT error %0.2f%% of the band at a rise and %0.2f uV at the end of a hold",
             corner, rises, rise_worst * 100.0, settled_worst * 1e6);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung wait never reaches the failures line.
  initial begin
    #2ms;
    fail("time-out");
    $fatal(1, "seq_tb: time-out at 2 ms");
  end

endmodule
