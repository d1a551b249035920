// sd_seq's synthesised netlist with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sd_seq_cosim (
  input  wire [2:0] inputs,    // clk, en, range
  output wire [9:0] outputs    // pu, rst_n, cx_n, pa_in, pa_cm, pb_in, pb_cm, pc_in, pc_cm, ready
);

  // The AND of EN and VDD_OK stays a kit cell outside, so vdd_ok is tied high here.
  sd_seq sequencer (
    .clk(inputs[2]), .en(inputs[1]), .range(inputs[0]), .vdd_ok(1'b1),
    .pu(outputs[9]), .rst_n(outputs[8]), .cx_n(outputs[7]),
    .pa_in(outputs[6]), .pa_cm(outputs[5]), .pb_in(outputs[4]), .pb_cm(outputs[3]),
    .pc_in(outputs[2]), .pc_cm(outputs[1]), .ready(outputs[0])
  );

endmodule
