// An inverter tied low feeds one input of a NAND, so only B can switch the output
module calc_tied(b, y);
  input b;
  wire b;
  output y;
  wire y;
  wire high;
  sg13g2_inv_2 u1 (
    .A(1'b0),
    .Y(high)
  );
  sg13g2_nand2_1 u2 (
    .A(high),
    .B(b),
    .Y(y)
  );
endmodule
