module tiny (a, b, y);
  input a;
  input b;
  output y;
  sg13g2_nand2_1 u1 (.A(a), .B(), .Y(y));
endmodule
