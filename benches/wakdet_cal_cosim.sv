// wakdet_cal for d_cosim

`timescale 1ns / 1ps

// pack the ports into one input and one output vector
// d_cosim gives the first node of each list the vector's leftmost bit, so the
// pins of the instance run from bit 5 and bit 12 down.
module wakdet_cal_cosim (
    input  logic [5:0]  in_vec,
    output logic [12:0] out_vec
);
    logic       short_inputs;
    logic       precharge;
    logic [4:0] dac;
    logic [4:0] code;
    logic       busy;

    wakdet_cal cal (
        .clk          (in_vec[5]),
        .enable       (in_vec[4]),
        .cmp          (in_vec[3]),
        .margin       ({in_vec[0], in_vec[1], in_vec[2]}),
        .short_inputs (short_inputs),
        .precharge    (precharge),
        .dac          (dac),
        .code         (code),
        .busy         (busy)
    );

    assign out_vec = {short_inputs, precharge,
                      dac[0], dac[1], dac[2], dac[3], dac[4],
                      code[0], code[1], code[2], code[3], code[4], busy};
endmodule
