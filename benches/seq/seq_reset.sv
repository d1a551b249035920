// Reset test of the synthesised sd_seq: flops start unknown, and every output must settle to 0 or 1 in reset and after its release.
`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD = 50.0;
  localparam real SETTLE = 200.0;
  localparam real RELEASE = 225.0;   // a rising edge of the running clock
  localparam int WINDOW = 12;        // cycles sampled from SETTLE or from the release
  localparam int HELD = 12;          // EN low: VDD_OK, RANGE and three clock modes
  localparam int SUPPLY = 6;         // EN high, VDD_OK low: RANGE and three clock modes
  localparam int PHASES = 5;
  localparam int RELEASES = 4 * PHASES;
  localparam int CASES = HELD + SUPPLY + RELEASES;

  logic clk_running = 1'b0;

  initial forever #(PERIOD / 2) clk_running = !clk_running;

  // CASE TABLE
  // Cases from HELD + SUPPLY on release the reset with CLK running: VDD_OK rising with EN
  // high, then EN rising with VDD_OK high, each at both ranges and five phases. The first
  // and last phases put the release 10 ps from a rising edge.
  function automatic real phase_of(input int c);
    case ((c - HELD - SUPPLY) % PHASES)
      0: return 0.01;
      1: return 12.5;
      2: return 25.0;
      3: return 37.5;
      default: return PERIOD - 0.01;
    endcase
  endfunction

  function automatic bit releases(input int c);
    return c >= HELD + SUPPLY;
  endfunction

  function automatic bit range_of(input int c);
    if (c < HELD) return c / 2 % 2;
    if (c < HELD + SUPPLY) return (c - HELD) % 2;
    return (c - HELD - SUPPLY) / PHASES % 2;
  endfunction

  // 0 running, 1 held low, 2 held high
  function automatic int clock_of(input int c);
    if (c < HELD) return c / 4;
    if (c < HELD + SUPPLY) return (c - HELD) / 2;
    return 0;
  endfunction

  function automatic bit en_start(input int c);
    return c >= HELD && !(releases(c) && (c - HELD - SUPPLY) / (2 * PHASES) == 1);
  endfunction

  function automatic bit vdd_ok_start(input int c);
    if (c < HELD) return c % 2;
    return releases(c) && (c - HELD - SUPPLY) / (2 * PHASES) == 1;
  endfunction

  function automatic real start_of(input int c);
    return releases(c) ? RELEASE + phase_of(c) : SETTLE;
  endfunction

  // Icarus pads a conditional between two strings to the longer one, so if-else is used.
  function automatic string describe(input int c);
    string clock, rising, high;
    if (clock_of(c) == 0) clock = "running";
    else if (clock_of(c) == 1) clock = "held low";
    else clock = "held high";
    if (!releases(c))
      return $sformatf("EN %0d, VDD_OK %0d, RANGE %0d, CLK %s", en_start(c), vdd_ok_start(c), range_of(c), clock);
    if (en_start(c)) begin
      rising = "VDD_OK";
      high = "EN";
    end else begin
      rising = "EN";
      high = "VDD_OK";
    end
    return $sformatf("%s rising %0.2f ns after a CLK edge with %s high, RANGE %0d, CLK running",
                     rising, phase_of(c), high, range_of(c));
  endfunction

  // CASES
  // Every case samples its outputs 1 ps after its start and 1 ns after each CLK edge of the
  // following WINDOW cycles. Each bit is compared with 0 and 1 on its own, because
  // $isunknown is wrong on vectors in Icarus 13.
  logic [9:0] outputs [CASES];
  int unknown [CASES];
  int samples [CASES];

  for (genvar c = 0; c < CASES; c++) begin : test
    logic clk, en, vdd_ok, range;

    assign range = range_of(c);
    assign clk = clock_of(c) == 0 ? clk_running : clock_of(c) == 2;

    sd_seq dut (
      .clk, .en, .range, .vdd_ok,
      .pu(outputs[c][9]), .rst_n(outputs[c][8]), .cx_n(outputs[c][7]),
      .pa_in(outputs[c][6]), .pa_cm(outputs[c][5]), .pb_in(outputs[c][4]),
      .pb_cm(outputs[c][3]), .pc_in(outputs[c][2]), .pc_cm(outputs[c][1]), .ready(outputs[c][0])
    );

    task automatic sample();
      samples[c]++;
      for (int b = 0; b < 10; b++)
        if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) unknown[c]++;
    endtask

    initial begin
      en = en_start(c);
      vdd_ok = vdd_ok_start(c);
      unknown[c] = 0;
      samples[c] = 0;
      #(start_of(c));
      if (releases(c)) begin
        en = 1'b1;
        vdd_ok = 1'b1;
      end
      #0.001 sample();
      repeat (2 * WINDOW) begin
        @(clk_running);
        #1 sample();
      end
    end
  end

  // COUNT
  initial begin
    int total;
    total = 0;
    #(RELEASE + PERIOD * (WINDOW + 2));
    for (int c = 0; c < CASES; c++) begin
      total += unknown[c];
      $display("case %0d: %s: outputs %b, %0d unknown in %0d samples", c, describe(c), outputs[c],
               unknown[c], samples[c]);
    end
    $display("unknown_outputs = %0d", total);
    $finish;
  end

endmodule
