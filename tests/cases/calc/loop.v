// Two NANDs that feed each other
module calc_loop(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire q;
  wire qn;
  sg13g2_nand2_1 u1 (
    .A(a),
    .B(qn),
    .Y(q)
  );
  sg13g2_nand2_1 u2 (
    .A(b),
    .B(q),
    .Y(qn)
  );
  sg13g2_inv_2 u3 (
    .A(q),
    .Y(y)
  );
endmodule
