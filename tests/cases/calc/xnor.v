// One XNOR between two inputs and an output
module calc_xnor(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  sg13g2_xnor2_1 u1 (
    .A(a),
    .B(b),
    .Y(y)
  );
endmodule
