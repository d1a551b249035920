// Pins named in an order unlike the kit's
module tiny (a, b, clk, rst_n, y, q);
  input a, b, clk, rst_n;
  output y, q;
  wire n1;
  sg13g2_nand2_1 u1 (.Y(n1), .B(b), .A(a));
  sg13g2_inv_1 u2 (
    .Y(y),
    .A(n1)
  );
  sg13g2_dfrbpq_1 u3 (.RESET_B(rst_n), .Q(q), .D(n1), .CLK(clk));
endmodule
