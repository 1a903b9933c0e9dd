// Wire unit test netlist: two drivers on the input port's net

module wire_contention(a_in, y_out);
  input a_in;
  wire a_in;
  output y_out;
  wire y_out;
  sg13g2_buf_8 back (
    .A(y_out),
    .X(a_in)
  );
  sg13g2_buf_8 fore (
    .A(a_in),
    .X(y_out)
  );
endmodule
