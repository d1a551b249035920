module blend (first, second, out, held);
  input first;
  input second;
  output out;
  output held;
  wire [1:0] mid;
  nokit_blend2 \cell.one  (.A(first), .B(second), .Z(mid[0]));
  nokit_keep keeper (.D(mid[0]), .Q(mid[1]));
  assign held = mid[1];
  nokit_blend2 last (.Z(out), .A(mid[1]), .B(mid[0]));
endmodule
