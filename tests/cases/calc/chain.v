// Two inputs through an inverter and a NAND to one output, with an assigned alias
module calc_chain(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire n1;
  wire n2;
  sg13g2_inv_2 u1 (
    .A(a),
    .Y(n1)
  );
  sg13g2_nand2_1 \top.u2  (
    .A(n2),
    .B(b),
    .Y(y)
  );
  assign n2 = n1;
endmodule
