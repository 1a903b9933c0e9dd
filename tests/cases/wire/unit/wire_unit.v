// Wire unit test netlist

module wire_unit(a_in, b_in, y_out, bus_out);
  input a_in;
  wire a_in;
  input b_in;
  wire b_in;
  output y_out;
  wire y_out;
  output [1:0] bus_out;
  wire [1:0] bus_out;
  wire \bus.trunk ;
  wire _05_;
  sg13g2_buf_8 \bus.driver  (
    .A(a_in),
    .X(\bus.trunk )
  );
  sg13g2_nand2_1 _10_ (
    .A(\bus.trunk ),
    .B(b_in),
    .Y(_05_)
  );
  sg13g2_nand2_1 _11_ (
    .A(_05_),
    .B(\bus.trunk ),
    .Y(y_out)
  );
  sg13g2_buf_8 _12_ (
    .A(_05_),
    .X(bus_out[0])
  );
  assign bus_out[1] = \bus.trunk ;
endmodule
