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

    localparam int PRECHARGE_END = 10;
    localparam int SAR_START     = 100;
    localparam int BIT_CYCLES    = 8;
    localparam int VOTE_FIRST    = 3;
    localparam int SAR_END       = SAR_START + 5 * BIT_CYCLES;
    localparam int GUARD_END     = SAR_END + 1 + 10;
    localparam int RELEASE_COUNT = 16;

    typedef enum logic [2:0] {PRECHARGE, WAIT, SAR, HOLD, GUARD, RUN} phase_t;

    phase_t     phase;
    logic [1:0] enable_sync;
    logic       reset_n;
    logic [7:0] cycle;
    logic [2:0] bit_cycle;
    logic [2:0] bit_index;
    logic [2:0] votes;
    logic [4:0] found;
    logic [4:0] trial;
    logic [4:0] held;
    logic [4:0] held_next;
    logic [4:0] lowered;
    logic       cmp_fall;
    logic       tripped;
    logic [3:0] quiet_count;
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

    // hysteresis: a trip lowers the DAC at once, 16 quiet decisions raise it
    // The falling-edge sample moves the DAC half a period before the next
    // evaluation, so the lowered threshold holds the very next decision.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            tripped     <= 1'b0;
            quiet_count <= '0;
        end else if (phase != RUN) begin
            tripped     <= 1'b0;
            quiet_count <= '0;
        end else if (cmp) begin
            tripped     <= 1'b1;
            quiet_count <= '0;
        end else if (tripped) begin
            if (quiet_count == 4'(RELEASE_COUNT - 1)) begin
                tripped     <= 1'b0;
                quiet_count <= '0;
            end else begin
                quiet_count <= quiet_count + 4'd1;
            end
        end
    end

    assign trial = found | (5'd1 << bit_index);

    // margin added, saturating at 31
    assign held_next = ({1'b0, found} + {3'b000, margin} > 6'd31) ? 5'd31 : found + {2'b00, margin};

    // lowered threshold, never below k0 + 1
    assign lowered = ({1'b0, held} >= {1'b0, found} + 6'd2) ? held - 5'd1 : held;

    // sequence
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase     <= PRECHARGE;
            cycle     <= '0;
            bit_cycle <= '0;
            bit_index <= 3'd4;
            votes     <= '0;
            found     <= '0;
            held      <= '0;
            cmp_busy  <= 1'b0;
        end else begin
            if (phase != RUN) cycle <= cycle + 8'd1;
            cmp_busy <= tripped;

            case (phase)
                PRECHARGE: if (cycle == 8'(PRECHARGE_END - 1)) phase <= WAIT;
                // start every search from a clear state
                WAIT: if (cycle == 8'(SAR_START - 1)) begin
                    phase     <= SAR;
                    bit_cycle <= '0;
                    bit_index <= 3'd4;
                    votes     <= '0;
                    found     <= '0;
                end

                // keep a bit when most settled decisions of the code below it trip
                SAR: begin
                    bit_cycle <= bit_cycle + 3'd1;
                    if (bit_cycle >= 3'(VOTE_FIRST) && cmp_fall) votes <= votes + 3'd1;
                    if (bit_cycle == 3'(BIT_CYCLES - 1)) begin
                        if (votes + {2'b00, cmp_fall} >= 3'd3) found <= trial;
                        votes <= '0;
                        if (bit_index == 3'd0) phase <= HOLD;
                        else bit_index <= bit_index - 3'd1;
                    end
                end

                HOLD: begin
                    held  <= held_next;
                    phase <= GUARD;
                end

                GUARD:   if (cycle == 8'(GUARD_END - 1)) phase <= RUN;
                RUN:     ;

                // restart from an encoding outside the sequence
                default: begin
                    phase <= PRECHARGE;
                    cycle <= '0;
                end
            endcase
        end
    end

    // outputs
    always_comb begin
        short_inputs = (phase == PRECHARGE) || (phase == WAIT) || (phase == SAR);
        precharge    = (phase == PRECHARGE);
        case (phase)
            SAR:     dac = trial - 5'd1;
            HOLD:    dac = held_next;
            RUN:     dac = tripped ? lowered : held;
            default: dac = held;
        endcase
        code = (phase == RUN) ? held : dac;
        busy = (phase == RUN) && cmp_busy;
    end

endmodule
