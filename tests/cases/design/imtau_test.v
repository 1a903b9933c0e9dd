// imtau test design

module imtau_adder8 (
    input  wire [7:0] a,
    input  wire [7:0] b,
    input  wire       carry_in,
    output wire [7:0] sum,
    output wire       carry_out
);
    wire carry4_unbuffered;
    wire carry4;

    // ripple chain
    genvar i;
    generate
        for (i = 0; i < 8; i = i + 1) begin : stage
            wire carry_into;
            wire carry_from;

            if (i == 0) begin : first
                assign carry_into = carry_in;
            end else if (i == 4) begin : buffered
                assign carry_into = carry4;
            end else begin : inner
                assign carry_into = stage[i - 1].carry_from;
            end

            assign sum[i]     = a[i] ^ b[i] ^ carry_into;
            assign carry_from = (a[i] & b[i]) | (carry_into & (a[i] ^ b[i]));
        end
    endgenerate

    assign carry4_unbuffered = stage[3].carry_from;
    assign carry_out    = stage[7].carry_from;

    // The carry out of bit 3 will later carry a long wire, so it is driven
    // by a kit buffer that synthesis must keep as written.
    (* keep *)
    sg13g2_buf_8 carry4_driver (
        .A(carry4_unbuffered),
        .X(carry4)
    );
endmodule

module imtau_mux16 (
    input  wire [15:0] data,
    input  wire [3:0]  select,
    output wire        out
);
    // select tree, one level per select bit
    wire [15:0] level0 = data;
    wire [7:0]  level1;
    wire [3:0]  level2;
    wire [1:0]  level3;

    genvar j;
    generate
        for (j = 0; j < 8; j = j + 1) begin : level1_node
            assign level1[j] = select[0] ? level0[2 * j + 1] : level0[2 * j];
        end
        for (j = 0; j < 4; j = j + 1) begin : level2_node
            assign level2[j] = select[1] ? level1[2 * j + 1] : level1[2 * j];
        end
        for (j = 0; j < 2; j = j + 1) begin : level3_node
            assign level3[j] = select[2] ? level2[2 * j + 1] : level2[2 * j];
        end
    endgenerate

    assign out = select[3] ? level3[1] : level3[0];
endmodule

module imtau_test (
    input  wire [7:0]  adder_a,
    input  wire [7:0]  adder_b,
    input  wire        adder_carry_in,
    output wire [7:0]  adder_sum,
    output wire        adder_carry_out,
    input  wire [15:0] mux_data,
    input  wire [3:0]  mux_select,
    output wire        mux_out
);
    imtau_adder8 adder (
        .a(adder_a),
        .b(adder_b),
        .carry_in(adder_carry_in),
        .sum(adder_sum),
        .carry_out(adder_carry_out)
    );

    imtau_mux16 mux (
        .data(mux_data),
        .select(mux_select),
        .out(mux_out)
    );
endmodule
