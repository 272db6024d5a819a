// wakdet_cal reset test

`timescale 1ns / 1ps

module reset_tb;

    localparam int OUTPUT_BITS = 13;
    localparam int CASES       = 2;

    logic       clk = 1'b0;
    logic       cmp = 1'b0;
    logic [2:0] margin = 3'd4;

    // one instance per power-up case
    logic                   enable [CASES];
    logic [OUTPUT_BITS-1:0] outputs [CASES];
    logic [OUTPUT_BITS-1:0] unknown [CASES];
    string                  label [CASES];

    for (genvar index = 0; index < CASES; index++) begin : power_up
        logic       short_inputs;
        logic       precharge;
        logic [4:0] dac;
        logic [4:0] code;
        logic       busy;

        wakdet_cal dut (
            .clk(clk), .enable(enable[index]), .cmp(cmp), .margin(margin),
            .short_inputs(short_inputs), .precharge(precharge), .dac(dac), .code(code), .busy(busy)
        );

        assign outputs[index] = {short_inputs, precharge, dac, code, busy};
    end

    // 10 MHz, first rising edge at 50 ns
    always #50 clk = ~clk;

    // The low case holds enable at 0 from power-up with no edge on it, so the
    // reset can only come through the synchroniser on the first clock edge.
    initial begin
        label[0]   = "enable low at power-up";
        label[1]   = "enable high at power-up, then a pulse low";
        unknown[0] = '0;
        unknown[1] = '0;
    end

    logic enable_low = 1'b0;
    logic enable_pulse = 1'b1;
    assign enable[0] = enable_low;
    assign enable[1] = enable_pulse;

    // print one sample of a case, and record it when judged
    task automatic sample(input int index, input string moment, input bit judged = 1'b1);
        logic [OUTPUT_BITS-1:0] value;
        logic [OUTPUT_BITS-1:0] bad;
        string                  verdict;
        value = outputs[index];
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            bad[bit_index] = (value[bit_index] !== 1'b0) && (value[bit_index] !== 1'b1);
        if (judged) unknown[index] |= bad;
        verdict = !judged ? ", not judged" : (bad != '0) ? ", UNKNOWN" : "";
        $display("reset: %0t, %s, %s: short %b precharge %b dac %b code %b busy %b%s",
                 $time, label[index], moment, value[12], value[11], value[10:6], value[5:1], value[0], verdict);
    endtask

    // sample just after each clock edge for a number of cycles
    task automatic follow(input int index, input int cycles, input string moment);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge clk) #1 sample(index, $sformatf("%s, rising edge %0d", moment, cycle + 1));
            @(negedge clk) #1 sample(index, $sformatf("%s, falling edge %0d", moment, cycle + 1));
        end
    endtask

    // run both power-ups, then count the output bits found unknown in each
    initial begin
        int total;
        $timeformat(-9, 0, " ns", 0);
        fork
            begin
                #1 sample(0, "before the first clock edge", 1'b0);
                follow(0, 4, "enable low");
                #24 enable_low = 1'b1;
                $display("reset: %0t, %s: enable raised", $time, label[0]);
                follow(0, 6, "enable high");
            end

            // outputs are not judged before the pulse
            begin
                @(posedge clk) #1 sample(1, "before the pulse", 1'b0);
                @(posedge clk) #1 sample(1, "before the pulse", 1'b0);
                #24 enable_pulse = 1'b0;
                $display("reset: %0t, %s: enable dropped", $time, label[1]);
                #1 sample(1, "as enable falls");
                follow(1, 3, "enable low");
                #24 enable_pulse = 1'b1;
                $display("reset: %0t, %s: enable raised", $time, label[1]);
                follow(1, 6, "enable high");
            end
        join

        total = 0;
        for (int index = 0; index < CASES; index++) begin
            $display("reset: %s: %0d of %0d output bits unknown", label[index], $countones(unknown[index]), OUTPUT_BITS);
            total += $countones(unknown[index]);
        end
        $display("reset: unknown_outputs = %0d", total);
        $finish;
    end

endmodule
