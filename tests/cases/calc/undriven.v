// An inverter reads a net that nothing drives
module calc_undriven(a, y);
  input a;
  wire a;
  output y;
  wire y;
  wire floating;
  sg13g2_inv_2 u1 (
    .A(floating),
    .Y(y)
  );
endmodule
