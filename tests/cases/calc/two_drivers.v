// Two inverters drive one net
module calc_two_drivers(a, y);
  input a;
  wire a;
  output y;
  wire y;
  sg13g2_inv_2 u1 (
    .A(a),
    .Y(y)
  );
  sg13g2_inv_2 u2 (
    .A(a),
    .Y(y)
  );
endmodule
