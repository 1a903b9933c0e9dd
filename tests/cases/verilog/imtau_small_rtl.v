// Source of imtau_small.v

(* blackbox *)
module sg13g2_nand2_1(input A, input B, output Y); endmodule

(* blackbox *)
module sg13g2_buf_8(input A, output X); endmodule

module part(input a, input b, output y, output c);
  (* keep *) wire carry4;
  (* keep *) sg13g2_buf_8 carry4_driver (.A(a), .X(carry4));
  (* keep *) sg13g2_nand2_1 join (.A(carry4), .B(b), .Y(y));
  assign c = carry4;
endmodule

module imtau_small(input [1:0] adder_a, input mux_in, output [1:0] adder_sum, output mux_out);
  part adder(.a(adder_a[0]), .b(adder_a[1]), .y(mux_out), .c(adder_sum[1]));
  (* keep *) sg13g2_nand2_1 tie (.A(mux_in), .B(1'b1), .Y(adder_sum[0]));
endmodule
