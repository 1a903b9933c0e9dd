// A NAND with its B input left open
module calc_unconnected(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_nand2_1 u1 (
    .A(a),
    .B(),
    .Y(y)
  );
endmodule
