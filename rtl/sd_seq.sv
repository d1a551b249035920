// Wake-up sequencer of segue-drive: bias, gate reset, plate switching and READY.
module sd_seq #(
  parameter int N_RST = 16,
  parameter int N_SET = 12
) (
  input  logic clk,
  input  logic en,
  input  logic range,   // 0 = x1, 1 = x4
  input  logic vdd_ok,
  output logic pu,
  output logic rst_n,
  output logic cx_n,
  output logic pa_in,
  output logic pa_cm,
  output logic pb_in,
  output logic pb_cm,
  output logic pc_in,
  output logic pc_cm,
  output logic ready
);

  // Count from the first cycle with every plate at VCM. The counter stops at LAST,
  // the cycle READY rises: N_RST of reset, one of release, one idle cycle for break
  // before make, then N_SET of settling with the plates on VIN.
  localparam int LAST = N_RST + N_SET + 3;
  localparam int WIDTH = $clog2(LAST + 1);

  // RESET SYNCHRONISER
  logic arst_n;
  logic en_meta;

  assign arst_n = en & vdd_ok;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      en_meta <= 1'b0;
      pu      <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      pu      <= en_meta;
    end

  // RANGE SYNCHRONISER
  logic range_meta, range_sync;

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      range_meta <= 1'b0;
      range_sync <= 1'b0;
    end else begin
      range_meta <= range;
      range_sync <= range_meta;
    end

  // SEQUENCE
  // Every flop below is cleared by pu, so the off pattern follows a disable at once.
  logic             range_q;    // latched range
  logic [WIDTH-1:0] count;
  logic             ready_q;
  logic             pbc_in, pbc_cm;  // groups B and C move together
  logic             restart, amplify_next, sel_a, sel_bc;

  assign restart      = range_sync != range_q;
  assign amplify_next = !restart && count >= N_RST + 1;
  assign sel_a        = amplify_next;
  assign sel_bc       = amplify_next && range_q;

  always_ff @(posedge clk or negedge pu)
    if (!pu) begin
      range_q <= 1'b0;
      count   <= '0;
      rst_n   <= 1'b0;
      cx_n    <= 1'b0;
      ready_q <= 1'b0;
      pa_in   <= 1'b0;
      pa_cm   <= 1'b0;
      pbc_in  <= 1'b0;
      pbc_cm  <= 1'b0;
    end else begin
      range_q <= range_sync;
      if (restart)
        count <= '0;
      else if (count != WIDTH'(LAST))
        count <= count + 1'b1;
      rst_n   <= !restart && count >= N_RST;
      cx_n    <= amplify_next;
      ready_q <= !restart && range_meta == range_q && count >= LAST - 1;

      // A switch closes only once its partner was open for a whole cycle.
      pa_in  <= sel_a && !pa_cm;
      pa_cm  <= !sel_a && !pa_in;
      pbc_in <= sel_bc && !pbc_cm;
      pbc_cm <= !sel_bc && !pbc_in;
    end

  assign pb_in = pbc_in;
  assign pc_in = pbc_in;
  assign pb_cm = pbc_cm;
  assign pc_cm = pbc_cm;

  // READY
  // ready_q falls on the edge after range_meta moves, one edge before range_q, so READY
  // never depends on which of two flops switches first. The pin term can only pull READY
  // low, which covers a range change with CLK stopped.
  assign ready = ready_q && range == range_q;

endmodule
