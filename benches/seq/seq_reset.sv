// Reset test of the synthesised sd_seq: flops start unknown, EN is low, every output must settle to 0 or 1.
`timescale 1ns / 1ps

module seq_reset;

  localparam real PERIOD = 50.0;
  localparam real SETTLE = 200.0;
  localparam int CASES = 12;   // VDD_OK, RANGE and three clock modes

  logic clk_running = 1'b0;
  logic en = 1'b0;
  logic [9:0] outputs [CASES];

  initial forever #(PERIOD / 2) clk_running = !clk_running;

  // CASES
  // Case bit 0 is VDD_OK, bit 1 is RANGE, and case / 4 picks CLK running, held low or held high.
  for (genvar c = 0; c < CASES; c++) begin : test
    logic clk, vdd_ok, range;

    assign vdd_ok = c[0];
    assign range = c[1];
    assign clk = c / 4 == 0 ? clk_running : c / 4 == 2;

    sd_seq dut (
      .clk, .en, .range, .vdd_ok,
      .pu(outputs[c][9]), .rst_n(outputs[c][8]), .cx_n(outputs[c][7]),
      .pa_in(outputs[c][6]), .pa_cm(outputs[c][5]), .pb_in(outputs[c][4]),
      .pb_cm(outputs[c][3]), .pc_in(outputs[c][2]), .pc_cm(outputs[c][1]), .ready(outputs[c][0])
    );
  end

  // COUNT
  // Each bit is compared with 0 and 1 on its own, because $isunknown is wrong on vectors in Icarus 13.
  initial begin
    int unknown, in_case;
    string clock;
    unknown = 0;
    #(SETTLE);
    for (int c = 0; c < CASES; c++) begin
      in_case = 0;
      for (int b = 0; b < 10; b++)
        if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) in_case++;
      unknown += in_case;
      if (c / 4 == 0) clock = "running";
      else if (c / 4 == 1) clock = "held low";
      else clock = "held high";
      $display("case %0d: VDD_OK %0d, RANGE %0d, CLK %s: outputs %b, %0d unknown", c, c % 2, (c / 2) % 2,
               clock, outputs[c], in_case);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
