// wakdet_cal bench around the channel model

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_NS      = 100.0;
    localparam real IF_HZ         = 1.2e6;
    localparam int  SYNC_EDGES    = 2;
    localparam int  PRECHARGE_END = 10;
    localparam int  SEARCH_CYCLE  = 100;
    localparam int  BIT_CYCLES    = 8;
    localparam int  VOTE_FIRST    = 3;
    localparam int  HOLD_CYCLE    = 140;
    localparam int  RUN_CYCLE     = 151;
    localparam int  RELEASE_COUNT = 16;
    localparam int  DETECT_CYCLES = 80;
    localparam int  CYCLE_LIMIT   = 40000;
    localparam int  MISSES_SHOWN  = 4;

    logic       clk = 1'b0;
    logic       enable = 1'b0;
    logic [2:0] margin = 3'd4;
    logic       short_inputs;
    logic       precharge;
    logic [4:0] dac;
    logic [4:0] code;
    logic       busy;
    logic       cmp;

    wakdet_cal dut (.*);
    wakdet_model model (.*);

    always #(CLOCK_NS / 2) clk = ~clk;

    // channel figures
    real noise_uv;
    real step;
    real sigma_steps;
    real hp_gain;

    // case state
    string case_name;
    int    case_number = 0;
    int    failures = 0;
    int    case_misses;
    string first_miss;
    real   level;
    int    margin_code;
    int    k0_low;
    int    k0_high;
    int    found_ref;
    int    votes_ref;
    int    split_votes;
    int    held_seen;
    bit    checking = 1'b0;
    bit    show_cycles = 1'b0;
    bit    show_votes = 1'b0;
    int    edges = 0;
    int    total_edges = 0;
    bit    ref_tripped;
    int    ref_quiet;
    int    rises;
    int    falls;
    int    rise_cycle;
    real   rise_level;
    real   fall_level;

    // count clock edges from enable; guard the run length
    always @(posedge clk or negedge enable) begin
        if (!enable) edges <= 0;
        else         edges <= edges + 1;
    end

    always @(posedge clk) begin
        total_edges++;
        if (total_edges > CYCLE_LIMIT) $fatal(1, "logic_tb: no end after %0d clock cycles", CYCLE_LIMIT);
    end

    function automatic int cycle_now();
        return edges - SYNC_EDGES;
    endfunction

    // level at the comparator input, in steps above tap 0
    function automatic real level_now();
        return (model.vdet + model.offset) / step;
    endfunction

    function automatic real bessel_i0(input real x);
        real term;
        real sum;
        term = 1.0;
        sum = 1.0;
        for (int k = 1; k < 30; k++) begin
            term = term * x * x / (4.0 * k * k);
            sum += term;
        end
        return sum;
    endfunction

    // tone amplitude whose settled vdet sits the given steps above the no-signal level
    function automatic real amplitude_for(input real steps);
        real low;
        real high;
        real x;
        if (steps <= 0.0) return 0.0;
        low = 0.0;
        high = 8.0;
        repeat (40) begin
            x = (low + high) / 2.0;
            if (64.0 * (bessel_i0(x) - 1.0) < steps) low = x;
            else high = x;
        end
        return 2.0 * model.nvt * x / (model.gain * hp_gain);
    endfunction

    function automatic int clamp_code(input int value);
        return (value < 0) ? 0 : (value > 31) ? 31 : value;
    endfunction

    // record a failed check of the running case
    task automatic miss(input string reason);
        if (case_misses == 0) first_miss = reason;
        if (case_misses < MISSES_SHOWN) $display("logic:   miss at %0t: %s", $time, reason);
        case_misses++;
    endtask

    // outputs in the enable-low state
    task automatic check_reset(input string moment);
        if (short_inputs !== 1'b1 || precharge !== 1'b1 || dac !== 5'd0 || code !== 5'd0 || busy !== 1'b0)
            miss($sformatf("%s: short %b precharge %b dac %b code %b busy %b, not the reset state",
                           moment, short_inputs, precharge, dac, code, busy));
    endtask

    // check one cycle a quarter period after the falling-edge sample
    always @(negedge clk) begin
        #(CLOCK_NS / 4);
        if (checking && enable) check_cycle();
    end

    task automatic check_cycle();
        int cycle;
        int lowered;
        cycle = cycle_now();
        if (show_cycles && cycle >= HOLD_CYCLE - 3 && cycle <= RUN_CYCLE + 1)
            $display("logic:   cycle %0d: short %b dac %0d code %0d busy %b", cycle, short_inputs, dac, code, busy);

        // sequence of the calibration
        if (cycle < RUN_CYCLE && busy !== 1'b0) miss($sformatf("busy %b in calibration cycle %0d", busy, cycle));
        if (short_inputs !== (cycle < HOLD_CYCLE)) miss($sformatf("short %b in cycle %0d", short_inputs, cycle));
        if (precharge !== (cycle < PRECHARGE_END)) miss($sformatf("precharge %b in cycle %0d", precharge, cycle));
        if (cycle < RUN_CYCLE && code !== dac) miss($sformatf("code %b and dac %b differ in cycle %0d", code, dac, cycle));

        if (cycle >= SEARCH_CYCLE && cycle < HOLD_CYCLE) check_search(cycle);

        // held code from the hold cycle on
        if (cycle == HOLD_CYCLE) begin
            held_seen = clamp_code(found_ref + margin_code);
            $display("logic:   k0 %0d, held code %0d in cycle %0d", found_ref, code, cycle);
            if (found_ref < k0_low || found_ref > k0_high)
                miss($sformatf("search found k0 %0d, expected %0d to %0d from the no-signal level", found_ref, k0_low, k0_high));
            if (code !== held_seen) miss($sformatf("held code %b, expected %0d", code, held_seen));
        end
        if (cycle > HOLD_CYCLE && code !== held_seen)
            miss($sformatf("code %b in cycle %0d, held %0d", code, cycle, held_seen));
        if (cycle >= HOLD_CYCLE && cycle < RUN_CYCLE && dac !== held_seen)
            miss($sformatf("dac %b in cycle %0d, held %0d", dac, cycle, held_seen));
        if (cycle < RUN_CYCLE) return;

        // busy from the previous decision, then this decision's hysteresis
        if (busy !== ref_tripped) miss($sformatf("busy %b in cycle %0d, expected %b", busy, cycle, ref_tripped));
        if (cmp === 1'b1) begin
            ref_tripped = 1'b1;
            ref_quiet = 0;
        end else if (cmp !== 1'b0) begin
            miss($sformatf("cmp %b in cycle %0d", cmp, cycle));
        end else if (ref_tripped) begin
            ref_quiet++;
            if (ref_quiet == RELEASE_COUNT) begin
                ref_tripped = 1'b0;
                ref_quiet = 0;
            end
        end
        lowered = (held_seen >= found_ref + 2) ? held_seen - 1 : held_seen;
        if (dac !== (ref_tripped ? lowered : held_seen))
            miss($sformatf("dac %0d in cycle %0d, expected %0d", dac, cycle, ref_tripped ? lowered : held_seen));
    endtask

    // Each decision is made with the DAC of the cycle before, so a bit counts
    // the decisions of its cycles 3 to 7 and keeps its bit on three trips.
    task automatic check_search(input int cycle);
        int bit_cycle;
        int trial;
        if (cycle == SEARCH_CYCLE) found_ref = 0;
        bit_cycle = (cycle - SEARCH_CYCLE) % BIT_CYCLES;
        trial = found_ref | (16 >> ((cycle - SEARCH_CYCLE) / BIT_CYCLES));
        if (dac !== 5'(trial - 1)) miss($sformatf("dac %b in search cycle %0d, expected trial code %0d", dac, cycle, trial - 1));
        if (bit_cycle == 0) votes_ref = 0;
        if (bit_cycle >= VOTE_FIRST) begin
            if ($isunknown(cmp)) miss($sformatf("cmp %b in search cycle %0d", cmp, cycle));
            votes_ref += (cmp === 1'b1);
        end
        if (bit_cycle == BIT_CYCLES - 1) begin
            if (votes_ref > 0 && votes_ref < 5) split_votes++;
            if (votes_ref >= 3) found_ref = trial;
            if (show_votes) $display("logic:   trial code %0d: %0d of 5 decisions trip", trial - 1, votes_ref);
        end
    endtask

    // busy's edges while enabled
    always @(posedge busy) begin
        if (checking && enable) begin
            rises++;
            rise_cycle = cycle_now();
            rise_level = level_now();
            $display("logic:   busy rises in cycle %0d, level %.2f steps above tap 0", rise_cycle, rise_level);
        end
    end

    always @(negedge busy) begin
        if (checking && enable) begin
            falls++;
            fall_level = level_now();
            $display("logic:   busy falls in cycle %0d, level %.2f steps above tap 0", cycle_now(), fall_level);
        end
    end

    // wait until the given cycle from the synchronised enable has begun
    task automatic wait_cycle(input int cycle);
        while (cycle_now() < cycle) begin
            @(posedge clk);
            #1;
        end
    endtask

    task automatic wait_cycles(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    // set up a case and raise enable
    task automatic begin_case(input string name, input real no_signal, input int margin_value, input bit noisy);
        real spread;
        case_number++;
        case_name = name;
        case_misses = 0;
        first_miss = "";
        level = no_signal;
        margin_code = margin_value;
        margin = 3'(margin_value);
        model.offset = (no_signal - model.rep_code) * step;
        model.noise = noisy ? noise_uv * 1e-6 : 0.0;
        model.seed = 1000 + case_number;
        model.amplitude = 0.0;

        // The search takes the lowest code that does not trip, so the
        // expected k0 is the level rounded up; noise widens it by 3 sigma.
        spread = noisy ? 3.0 * sigma_steps : 0.0;
        k0_low = clamp_code(int'($ceil(no_signal - spread)));
        k0_high = clamp_code(int'($ceil(no_signal + spread)));
        held_seen = -1;
        found_ref = 0;
        votes_ref = 0;
        split_votes = 0;
        ref_tripped = 1'b0;
        ref_quiet = 0;
        rises = 0;
        falls = 0;
        rise_cycle = -1;

        $display("logic: case %0d, %s: level %.2f steps, margin %0d, noise %0s, k0 %0d to %0d expected",
                 case_number, name, no_signal, margin_value, noisy ? "on" : "off", k0_low, k0_high);
        @(negedge clk);
        #10 enable = 1'b1;
        checking = 1'b1;
    endtask

    // judge busy's edges, drop enable, check the reset state and report
    task automatic end_case(input int rises_expected, input int falls_expected);
        if (rises != rises_expected) miss($sformatf("busy rose %0d times, expected %0d", rises, rises_expected));
        if (falls != falls_expected) miss($sformatf("busy fell %0d times, expected %0d", falls, falls_expected));
        drop_enable();
        checking = 1'b0;
        show_cycles = 1'b0;
        show_votes = 1'b0;
        if (case_misses == 0) begin
            $display("logic: case %0d, %s: PASS", case_number, case_name);
        end else begin
            failures++;
            $display("logic: case %0d, %s: MISS, %0d checks failed, first: %s",
                     case_number, case_name, case_misses, first_miss);
        end
    endtask

    task automatic drop_enable();
        @(negedge clk);
        #10 enable = 1'b0;
        #1 check_reset("as enable falls");
        repeat (3) begin
            @(posedge clk);
            #1 check_reset("with enable low");
        end
        model.amplitude = 0.0;
    endtask

    // a tone burst after calibration: busy within 8 us, high to the end, low after
    task automatic burst(input real amplitude, input int on_cycles, input int off_cycles);
        int start;
        wait_cycle(RUN_CYCLE + 20);
        start = cycle_now();
        model.amplitude = amplitude;
        $display("logic:   tone of %.1f mV in cycle %0d", amplitude * 1e3, start);
        wait_cycles(on_cycles);
        if (busy !== 1'b1) miss($sformatf("busy %b at the end of the tone", busy));
        if (rise_cycle < start || rise_cycle > start + DETECT_CYCLES)
            miss($sformatf("busy rose in cycle %0d, not within %0d cycles of the tone", rise_cycle, DETECT_CYCLES));
        model.amplitude = 0.0;
        $display("logic:   tone off in cycle %0d", cycle_now());
        wait_cycles(off_cycles);
        if (busy !== 1'b0) miss($sformatf("busy %b %0d cycles after the tone", busy, off_cycles));
    endtask

    // a tone kept through calibration: busy from the first decisions of the run
    task automatic tone_through_calibration();
        wait_cycle(RUN_CYCLE + 100);
        if (busy !== 1'b1) miss($sformatf("busy %b with the tone on", busy));
        if (rise_cycle < RUN_CYCLE || rise_cycle > RUN_CYCLE + DETECT_CYCLES)
            miss($sformatf("busy rose in cycle %0d, not within %0d cycles of calibration's end", rise_cycle, DETECT_CYCLES));
        model.amplitude = 0.0;
        $display("logic:   tone off in cycle %0d", cycle_now());
        wait_cycles(100);
        if (busy !== 1'b0) miss($sformatf("busy %b 100 cycles after the tone", busy));
    endtask

    // cases
    initial begin
        real rep;
        $timeformat(-9, 0, " ns", 0);
        if (!$value$plusargs("noise_uv=%f", noise_uv)) $fatal(1, "logic_tb: plusarg +noise_uv is missing");

        // let the model read its parameters
        #1;
        rep = model.rep_code;
        step = model.vl / 64.0;
        sigma_steps = noise_uv * 1e-6 / step;
        hp_gain = 1.0 / $sqrt(1.0 + (model.hp_hz / IF_HZ) ** 2);
        $display("logic: gain %.3g, hp_hz %.3g, nvt %.3g V, vl %.3g V, tau1 %.3g s, tau2 %.3g s, rep_code %.2f",
                 model.gain, model.hp_hz, model.nvt, model.vl, model.tau1, model.tau2, rep);
        $display("logic: step %.3f mV, comparator noise %.0f uV, %.2f steps sigma", step * 1e3, noise_uv, sigma_steps);
        wait_cycles(2);

        begin_case("no-signal level near code 0", 0.5, 4, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("no-signal level below tap 0, k0 = 0, margin 0", -0.5, 0, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("no-signal level mid-range", 15.5, 4, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("no-signal level near code 31, saturated", 30.5, 4, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("margin 0", rep, 0, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("margin 1", rep, 1, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("margin 7", rep, 7, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("margin 7, saturated at 31", 26.5, 7, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("margin 4, the benches' code", rep, 4, 1'b0);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        // held code on code and dac from the hold cycle, never 0 (DR-14)
        begin_case("held code from the hold cycle", rep, 4, 1'b0);
        show_cycles = 1'b1;
        wait_cycle(RUN_CYCLE + 50);
        end_case(0, 0);

        begin_case("noisy slow crossing", rep, 4, 1'b1);
        slow_crossing();
        end_case(1, 1);

        begin_case("tone present at enable", rep, 4, 1'b0);
        model.amplitude = 20e-3;
        tone_through_calibration();
        end_case(1, 1);

        begin_case("tone arriving during the search", rep, 4, 1'b0);
        wait_cycle(115);
        model.amplitude = 20e-3;
        $display("logic:   tone of 20.0 mV in cycle %0d", cycle_now());
        tone_through_calibration();
        end_case(1, 1);

        begin_case("enable dropped mid-search", rep, 4, 1'b0);
        drop_and_restart(120);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("tone near the threshold", rep, 4, 1'b1);
        near_threshold();
        end_case(1, 1);

        // encodings outside the sequence restart calibration from precharge (DR-14)
        begin_case("state outside the sequence in the run", rep, 4, 1'b0);
        stray_state(3'd6, RUN_CYCLE + 20);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        begin_case("state outside the sequence in the wait", rep, 4, 1'b0);
        stray_state(3'd7, 60);
        burst(20e-3, 100, 100);
        end_case(1, 1);

        // split votes, with the no-signal level on a tap
        begin_case("noisy searches at a tap", 12.0, 4, 1'b1);
        repeat_search(8);
        end_case(0, 0);

        $display("logic: failures = %0d", failures);
        $finish;
    end

    // ramp the tone slowly through the threshold and back with noise on
    task automatic slow_crossing();
        real peak;
        int  lowered;
        wait_cycle(RUN_CYCLE + 20);
        peak = held_seen + 2.0 - level;
        $display("logic:   ramp to %.2f steps above the no-signal level over 400 cycles and back", peak);
        for (int index = 0; index <= 800; index++) begin
            model.amplitude = amplitude_for(peak * (index <= 400 ? index : 800 - index) / 400.0);
            wait_cycles(1);
        end
        wait_cycles(100);

        // rise near the held tap, fall near the lowered one after 16 quiet decisions
        lowered = (held_seen >= found_ref + 2) ? held_seen - 1 : held_seen;
        if (rises > 0 && (rise_level < held_seen - 4.0 * sigma_steps - 0.25 || rise_level > held_seen + 4.0 * sigma_steps + 0.25))
            miss($sformatf("busy rose at %.2f steps, held tap %0d", rise_level, held_seen));
        if (falls > 0 && (fall_level < lowered - 4.0 * sigma_steps - 0.5 || fall_level > lowered + 0.25))
            miss($sformatf("busy fell at %.2f steps, lowered tap %0d", fall_level, lowered));
    endtask

    // hold a tone whose level settles just above the held tap, with noise on
    task automatic near_threshold();
        real above;
        wait_cycle(RUN_CYCLE + 20);
        above = held_seen + 0.7 - level;
        model.amplitude = amplitude_for(above);
        $display("logic:   tone of %.2f mV, %.2f steps above the no-signal level, in cycle %0d",
                 model.amplitude * 1e3, above, cycle_now());
        wait_cycles(200);
        if (busy !== 1'b1) miss($sformatf("busy %b with the tone on", busy));
        model.amplitude = 0.0;
        $display("logic:   tone off in cycle %0d", cycle_now());
        wait_cycles(100);
        if (busy !== 1'b0) miss($sformatf("busy %b 100 cycles after the tone", busy));
    endtask

    // calibrate again and again, and require some bits decided by split votes
    task automatic repeat_search(input int count);
        show_votes = 1'b1;
        for (int index = 1; index < count; index++) begin
            wait_cycle(RUN_CYCLE + 20);
            drop_enable();
            @(negedge clk);
            #10 enable = 1'b1;
            $display("logic:   search %0d of %0d", index + 1, count);
        end
        wait_cycle(RUN_CYCLE + 20);
        $display("logic:   %0d bits decided by split votes", split_votes);
        if (split_votes == 0) miss("no bit was decided by a split vote");
    endtask

    // Put the sequencer's phase register at an encoding outside the sequence in
    // the given cycle, as a stray upset would. The next clock edge must restart
    // the sequence from precharge, at its cycle 0, so the checks go on from there.
    task automatic stray_state(input logic [2:0] encoding, input int cycle);
        wait_cycle(cycle);
        @(negedge clk);
        #10 checking = 1'b0;
        $deposit(dut.phase, encoding);
        $display("logic:   phase register set to %0d in cycle %0d", encoding, cycle_now());
        @(posedge clk);
        #1 edges = SYNC_EDGES;
        if (precharge !== 1'b1 || short_inputs !== 1'b1 || busy !== 1'b0)
            miss($sformatf("precharge %b short %b busy %b after the edge that saw encoding %0d",
                           precharge, short_inputs, busy, encoding));
        held_seen = -1;
        found_ref = 0;
        ref_tripped = 1'b0;
        ref_quiet = 0;
        checking = 1'b1;
    endtask

    // drop enable in the given cycle, check the reset state, then calibrate again
    task automatic drop_and_restart(input int cycle);
        wait_cycle(cycle);
        $display("logic:   enable dropped in cycle %0d", cycle_now());
        drop_enable();
        if (rises != 0) miss("busy rose before the drop");
        @(negedge clk);
        #10 enable = 1'b1;
        $display("logic:   enable raised again");
    endtask

endmodule
