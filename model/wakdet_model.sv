// wakdet channel model
`timescale 1ns / 1ps

module wakdet_model (
    input  logic       enable,
    input  logic       clk,
    input  logic       short_inputs,
    input  logic       precharge,
    input  logic [4:0] dac,
    output logic       cmp
);

    localparam real STEP_NS = 2.0;
    localparam real IF_HZ = 1.2e6;
    localparam real PI = 3.141592653589793;

    // stimulus and comparator, set by the bench
    real    amplitude = 0.0;
    real    phase_error = 0.0;
    real    offset = 0.0;
    real    noise = 0.0;
    integer seed = 1;

    // outputs, in volts above tap 0
    real vdet;
    real threshold;

    // parameters from the block simulations
    real gain, hp_hz, nvt, vl, tau1, tau2, rep_code;

    // state
    real hold_i, hold_q;
    real gate_i, gate_q;
    real rectified;
    real pole1;
    real quiet_level;
    real decay_hp, decay1, decay2;
    real drawn;

    // read one required parameter
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "wakdet_model: plusarg +%s is missing", name);
        return value;
    endfunction

    initial begin
        gain = required("gain");
        hp_hz = required("hp_hz");
        nvt = required("nvt");
        vl = required("vl");
        tau1 = required("tau1");
        tau2 = required("tau2");
        rep_code = required("rep_code");
        if (!(gain > 0.0 && hp_hz > 0.0 && nvt > 0.0 && vl > 0.0 && tau1 > 0.0 && tau2 > 0.0))
            $fatal(1, "wakdet_model: gain, hp_hz, nvt, vl, tau1 and tau2 must be positive");

        // Each pole is advanced with its exact decay over one step, so the
        // response does not depend on the step as long as the input is held.
        decay_hp = $exp(-2.0 * PI * hp_hz * STEP_NS * 1e-9);
        decay1 = $exp(-STEP_NS * 1e-9 / tau1);
        decay2 = $exp(-STEP_NS * 1e-9 / tau2);
        quiet_level = rep_code * vl / 64.0;
        reset_state();
    end

    task automatic reset_state();
        hold_i = 0.0;
        hold_q = 0.0;
        gate_i = 0.0;
        gate_q = 0.0;
        rectified = quiet_level;
        pole1 = quiet_level;
        vdet = quiet_level;
    endtask

    // channel, one fixed step at a time
    real t, tone_i, tone_q, x_i, x_q;
    initial begin
        #0;
        forever begin
            #(STEP_NS);
            t = $realtime * 1e-9;
            if (!enable) begin
                reset_state();
            end else begin
                // differential tone at the pins, Q lagging I by 90 degrees less the phase error
                if (short_inputs) begin
                    tone_i = 0.0;
                    tone_q = 0.0;
                end else begin
                    tone_i = amplitude * $sin(2.0 * PI * IF_HZ * t);
                    tone_q = amplitude * $sin(2.0 * PI * IF_HZ * t - PI / 2.0 + phase_error * PI / 180.0);
                end
                x_i = gain * tone_i;
                x_q = gain * tone_q;

                // coupling capacitors: the high-pass as the input less its low-passed copy
                if (precharge) begin
                    hold_i = x_i;
                    hold_q = x_q;
                end else begin
                    hold_i = x_i + (hold_i - x_i) * decay_hp;
                    hold_q = x_q + (hold_q - x_q) * decay_hp;
                end
                gate_i = x_i - hold_i;
                gate_q = x_q - hold_q;

                // four rectifier units less the replica, into R_L
                rectified = quiet_level + vl / 4.0 * ($exp(gate_i / (2.0 * nvt)) + $exp(-gate_i / (2.0 * nvt))
                                                     + $exp(gate_q / (2.0 * nvt)) + $exp(-gate_q / (2.0 * nvt)) - 4.0);

                // two filter poles
                pole1 = rectified + (pole1 - rectified) * decay1;
                vdet = pole1 + (vdet - pole1) * decay2;
            end
        end
    end

    // tap of the selected code
    always @(dac or vl) threshold = dac * vl / 64.0;

    // comparator: decide on the rising edge, hold until the next one
    always @(posedge clk or negedge enable) begin
        if (!enable) begin
            cmp <= 1'b0;
        end else begin
            drawn = (noise > 0.0) ? noise * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
            cmp <= (vdet + offset + drawn > threshold);
        end
    end

endmodule
