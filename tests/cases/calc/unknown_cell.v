// An instance of a cell that the library does not hold
module calc_unknown(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire n1;
  sg13g2_inv_2 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_nor2_1 u2 (
    .A(n1),
    .B(a),
    .Y(y)
  );
endmodule
