// wakdet calibration sequencer

`timescale 1ns / 1ps

module wakdet_cal (
    input  logic       clk,
    input  logic       enable,
    input  logic       cmp,
    input  logic [2:0] margin,
    output logic       short_inputs,
    output logic       precharge,
    output logic [4:0] dac,
    output logic [4:0] code,
    output logic       busy
);

    localparam int PRECHARGE_END = 18;
    localparam int SAR_START     = 100;
    localparam int BIT_CYCLES    = 8;
    localparam int SAR_END       = SAR_START + 5 * BIT_CYCLES;
    localparam int GUARD_END     = SAR_END + 1 + 10;

    typedef enum logic [2:0] {PRECHARGE, WAIT, SAR, HOLD, GUARD, RUN} phase_t;

    phase_t     phase;
    logic [1:0] enable_sync;
    logic       reset_n;
    logic [7:0] cycle;
    logic [2:0] bit_cycle;
    logic [2:0] bit_index;
    logic [4:0] found;
    logic [4:0] trial;
    logic [4:0] held;
    logic       cmp_fall;
    logic       cmp_busy;

    // synchronise enable; low resets at once
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) enable_sync <= 2'b00;
        else         enable_sync <= {enable_sync[0], 1'b1};
    end
    assign reset_n = enable_sync[1];

    // sample cmp half a period after evaluation starts
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) cmp_fall <= 1'b0;
        else          cmp_fall <= cmp;
    end

    assign trial = found | (5'd1 << bit_index);

    // sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= PRECHARGE;
            cycle     <= '0;
            bit_cycle <= '0;
            bit_index <= 3'd4;
            found     <= '0;
            held      <= '0;
            cmp_busy  <= 1'b0;
        end else begin
            if (phase != RUN) cycle <= cycle + 8'd1;
            cmp_busy <= cmp_fall;

            case (phase)
                PRECHARGE: if (cycle == PRECHARGE_END - 1) phase <= WAIT;
                WAIT:      if (cycle == SAR_START - 1) phase <= SAR;

                // keep a bit when the code below it still trips
                SAR: begin
                    bit_cycle <= bit_cycle + 3'd1;
                    if (bit_cycle == BIT_CYCLES - 1) begin
                        if (cmp_fall) found <= trial;
                        if (bit_index == 3'd0) phase <= HOLD;
                        else bit_index <= bit_index - 3'd1;
                    end
                end

                // add the margin, saturating at 31
                HOLD: begin
                    held  <= ({1'b0, found} + {3'b000, margin} > 6'd31)
                             ? 5'd31 : found + {2'b00, margin};
                    phase <= GUARD;
                end

                GUARD:   if (cycle == GUARD_END - 1) phase <= RUN;
                default: ;
            endcase
        end
    end

    // outputs
    always_comb begin
        short_inputs  = (phase == PRECHARGE) || (phase == WAIT) || (phase == SAR);
        precharge = (phase == PRECHARGE);
        dac       = (phase == SAR) ? trial - 5'd1 : held;
        code      = dac;
        busy      = (phase == RUN) && cmp_busy;
    end

endmodule
