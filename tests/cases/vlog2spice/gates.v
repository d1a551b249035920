module tiny (a, b, clk, rst_n, y, q);
  input a;
  input b;
  input clk;
  input rst_n;
  output y;
  output q;
  wire n1;
  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(n1));
  sg13g2_inv_1 u2 (.A(n1), .Y(y));
  sg13g2_dfrbpq_1 u3 (.CLK(clk), .D(n1), .Q(q), .RESET_B(rst_n));
endmodule
