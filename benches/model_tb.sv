// wakdet model step bench
`timescale 1ns / 1ps

module model_tb;

    logic       enable = 1'b0;
    logic       clk = 1'b0;
    logic       short_inputs = 1'b0;
    logic       precharge = 1'b1;
    logic [4:0] dac = 5'd16;
    logic       cmp;

    wakdet_model model (.*);

    real    t_en, t_step, t_stop, step_amplitude;
    string  record;
    integer handle;

    always #50 clk = ~clk;

    initial begin
        if (!$value$plusargs("t_en=%f", t_en)) $fatal(1, "model_tb: plusarg +t_en is missing");
        if (!$value$plusargs("t_step=%f", t_step)) $fatal(1, "model_tb: plusarg +t_step is missing");
        if (!$value$plusargs("t_stop=%f", t_stop)) $fatal(1, "model_tb: plusarg +t_stop is missing");
        if (!$value$plusargs("amplitude=%f", step_amplitude)) $fatal(1, "model_tb: plusarg +amplitude is missing");
        if (!$value$plusargs("record=%s", record)) $fatal(1, "model_tb: plusarg +record is missing");
        handle = $fopen(record, "w");
        if (handle == 0) $fatal(1, "model_tb: cannot write %s", record);
        $fwrite(handle, "time vdet threshold amplitude\n");

        // enable, then precharge for 1.1 us as the logic does
        #(t_en * 1e9) enable = 1'b1;
        #(1.1e3) precharge = 1'b0;

        // one amplitude step, in phase with the model's tone
        #(t_step * 1e9 - $realtime) model.amplitude = step_amplitude;
        #(t_stop * 1e9 - $realtime);
        $fclose(handle);
        $display("model_tb: %0d rows written to %s", $rtoi($realtime / 10.0), record);
        $finish;
    end

    // record every 10 ns, after the model's step
    initial begin
        #1;
        forever begin
            $fwrite(handle, "%.6e %.9e %.9e %.6e\n", $realtime * 1e-9, model.vdet, model.threshold, model.amplitude);
            #10;
        end
    end

endmodule
