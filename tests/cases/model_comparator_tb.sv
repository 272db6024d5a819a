// wakdet model comparator and controls test
`timescale 1ns / 1ps

module model_comparator_tb;

    logic       enable = 1'b0;
    logic       clk = 1'b0;
    logic       short_inputs = 1'b0;
    logic       precharge = 1'b1;
    logic [4:0] dac = 5'd0;
    logic       cmp;
    integer     failures = 0;
    real        step;

    wakdet_model model (.*);

    always #50 clk = ~clk;

    // compare one sampled decision
    task automatic expect_cmp(input logic wanted, input string what);
        @(negedge clk);
        @(negedge clk);
        if (cmp !== wanted) begin
            failures++;
            $display("model_comparator_tb: FAILED %s: cmp %b, wanted %b (vdet %.4f V, threshold %.4f V)",
                     what, cmp, wanted, model.vdet, model.threshold);
        end else begin
            $display("model_comparator_tb: %s: cmp %b", what, cmp);
        end
    endtask

    initial begin
        #500 enable = 1'b1;
        #1900 precharge = 1'b0;
        step = model.vl / 64.0;

        // taps beside the no-signal level at code 12
        dac = 5'd11;
        expect_cmp(1'b1, "one step under the quiet level");
        dac = 5'd13;
        expect_cmp(1'b0, "one step over the quiet level");
        if (model.threshold != 13 * step) begin
            failures++;
            $display("model_comparator_tb: FAILED threshold %.6f V at code 13", model.threshold);
        end

        // offset, positive trips at a lower vdet
        model.offset = 1.5 * step;
        expect_cmp(1'b1, "code 13 with an offset of +1.5 steps");
        model.offset = -1.5 * step;
        dac = 5'd11;
        expect_cmp(1'b0, "code 11 with an offset of -1.5 steps");
        model.offset = 0.0;

        // the decision holds until the next rising edge
        expect_cmp(1'b1, "code 11 again");
        @(posedge clk);
        #5 dac = 5'd13;
        #40;
        if (cmp !== 1'b1) begin
            failures++;
            $display("model_comparator_tb: FAILED cmp changed between rising edges");
        end

        // a tone raises vdet, the short removes it
        model.amplitude = 20e-3;
        #10000;
        if (!(model.vdet > 13 * step)) begin
            failures++;
            $display("model_comparator_tb: FAILED vdet %.4f V with a 20 mV tone", model.vdet);
        end
        expect_cmp(1'b1, "code 13 with a 20 mV tone");
        short_inputs = 1'b1;
        #10000;
        if (model.vdet > 12.05 * step || model.vdet < 11.95 * step) begin
            failures++;
            $display("model_comparator_tb: FAILED vdet %.4f V with the inputs shorted", model.vdet);
        end
        expect_cmp(1'b0, "code 13 with the inputs shorted");

        // precharge holds the gates at their bias, so the tone gives no step
        short_inputs = 1'b0;
        precharge = 1'b1;
        #10000;
        if (model.vdet > 12.05 * step || model.vdet < 11.95 * step) begin
            failures++;
            $display("model_comparator_tb: FAILED vdet %.4f V with precharge high", model.vdet);
        end
        precharge = 1'b0;
        #10000;
        expect_cmp(1'b1, "code 13 with the tone after precharge");

        // enable low returns the quiet state
        #3000 enable = 1'b0;
        #10;
        if (cmp !== 1'b0 || model.vdet != 12 * step) begin
            failures++;
            $display("model_comparator_tb: FAILED reset: cmp %b, vdet %.4f V", cmp, model.vdet);
        end

        $display("model_comparator_tb: %0d failures", failures);
        if (failures != 0) $fatal(1, "model_comparator_tb: failed");
        $finish;
    end

endmodule
