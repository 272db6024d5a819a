// wakdet_cal for d_cosim

`timescale 1ns / 1ps

// pack the ports into one input and one output vector
// d_cosim gives the first node of each list the vector's leftmost bit, so the
// vectors count up from the left and buses are wired bit by bit.
module wakdet_cal_cosim (
    input  logic [0:5]  in_vec,
    output logic [0:12] out_vec
);
    logic       short_inputs;
    logic       precharge;
    logic [4:0] dac;
    logic [4:0] code;
    logic       busy;

    wakdet_cal cal (
        .clk          (in_vec[0]),
        .enable       (in_vec[1]),
        .cmp          (in_vec[2]),
        .margin       ({in_vec[5], in_vec[4], in_vec[3]}),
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
