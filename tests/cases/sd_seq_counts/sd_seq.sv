// Sequencer header with short counts, for the edge count of the wake bench.
module sd_seq #(
  parameter int N_RST = 10,
  parameter int N_SET = 4
) (
  input  logic clk,
  output logic ready
);

  localparam int LAST = N_RST + N_SET + 3;  // N_RST = 99 in a comment is not read

endmodule
