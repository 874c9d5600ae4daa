// =============================================================================
// logic_tb.sv  calibrator and decimator around the real-number model
// =============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam int RATIO   = 400;
    localparam int TIMEOUT = 60;

    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       clk_slow, bit_out, win_h, win_l;
    logic [7:0] code;
    logic       cal_done, cal_fault, rnd, rnd_valid;

    int failures = 0;
    int unknowns = 0;

    mikro_toss_model model (.*);

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (code %0d done %b fault %b valid %b)", $time, what, code, cal_done, cal_fault, rnd_valid);
        end
    endtask

    task automatic count_unknowns(input string when);
        if ((^{code, cal_done, cal_fault, rnd, rnd_valid}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t after %s: code %b done %b fault %b rnd %b valid %b",
                     $time, when, code, cal_done, cal_fault, rnd, rnd_valid);
        end
    endtask

    // Largest code whose duty the monitor calls low
    function automatic int expected_code();
        int best = 0;
        for (int value = 0; value < 256; value++)
            if (model.duty_pct(8'(value)) < model.balance_pct) best = value;
        return best;
    endfunction

    // RND_VALID is never asserted before CAL_DONE or with CAL_FAULT.
    always @(posedge rnd_valid)
        check(cal_done === 1'b1 && cal_fault === 1'b0, "RND_VALID only after a clean calibration");

    // ---------------------------------------------------------------------
    // Window overrides
    // ---------------------------------------------------------------------

    // From the chosen slow edges on, a window votes against the model or gives
    // no decision, as a disturbed or dead monitor would.
    int  cycle = 0;
    bit  contrary = 1'b0;
    int  blind_from = -1;
    int  blind_count = 0;
    real lead_now;

    always @(posedge clk_slow) begin
        cycle = (rst_n && en) ? cycle + 1 : 0;
        if (contrary && cycle % 3 == 1) begin
            #30 lead_now = model.lead_ps(code);
            if (lead_now < 0.0) force win_h = 1'b1;
            else                force win_h = 1'b0;
            if (lead_now > 0.0) force win_l = 1'b1;
            else                force win_l = 1'b0;
            @(posedge clk_slow) #1;
            release win_h;
            release win_l;
        end else if (blind_count > 0 && blind_from >= 0 && cycle >= blind_from) begin
            blind_count--;
            #1;
            force win_h = 1'b0;
            force win_l = 1'b0;
            @(posedge clk_slow) #1;
            release win_h;
            release win_l;
        end
    end

    // ---------------------------------------------------------------------
    // Sequences
    // ---------------------------------------------------------------------

    // Releases reset and counts slow edges up to CAL_DONE.
    task automatic calibrate(output int cycles);
        #100 rst_n = 1'b1;
        en = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge clk_slow);
            #1 cycles++;
        end
    endtask

    task automatic restart();
        #20 rst_n = 1'b0;
        #20;
        check(!cal_done && !rnd_valid, "reset clears CAL_DONE and RND_VALID");
        count_unknowns("reset pin");
    endtask

    // Counts slow edges from CAL_DONE to the first RND_VALID and checks the bit
    // against the sampler's output at the falling edge before it.
    task automatic first_bit(input string label);
        int   edges;
        logic taken;
        edges = 0;
        while (rnd_valid !== 1'b1 && edges < RATIO + 10) begin
            @(negedge clk_slow) taken = bit_out;
            @(posedge clk_slow) #1 edges++;
        end
        check(edges == RATIO, $sformatf("%s: first RND_VALID %0d slow edges after CAL_DONE", label, edges));
        check(rnd === taken, $sformatf("%s: RND is the bit taken on the falling edge", label));
        @(posedge clk_slow) #1;
        check(!rnd_valid, $sformatf("%s: RND_VALID lasts one slow cycle", label));
        edges = 1;
        while (rnd_valid !== 1'b1 && edges < RATIO + 10) @(posedge clk_slow) #1 edges++;
        check(edges == RATIO, $sformatf("%s: next RND_VALID %0d slow edges later", label, edges));
    endtask

    task automatic no_bits(input string label, input int span);
        int edges;
        bit seen;
        edges = 0;
        seen = 1'b0;
        while (edges < span) begin
            @(posedge clk_slow) #1 edges++;
            seen |= rnd_valid === 1'b1;
        end
        check(!seen, $sformatf("%s: no RND_VALID in %0d slow cycles", label, span));
    endtask

    int    cycles;
    int    expected;
    string corners[3] = '{"model_tt.txt", "model_ss.txt", "model_ff.txt"};
    string folder;

    initial begin
        if (!$value$plusargs("cases=%s", folder)) $fatal(1, "no +cases=FOLDER");

        // Reset with no clock edge yet
        model.load({folder, "/", corners[0]});
        #1 rst_n = 1'b0;
        #2;
        count_unknowns("asynchronous reset");
        check(code == 8'd128 && !cal_done && !cal_fault && !rnd_valid, "reset values");

        // Convergence at three model corners, and the first bits
        foreach (corners[index]) begin
            model.load({folder, "/", corners[index]});
            expected = expected_code();
            calibrate(cycles);
            count_unknowns(corners[index]);
            check(cal_done && !cal_fault, {corners[index], ": clean calibration"});
            check(code == 8'(expected), $sformatf("%s: code %0d, search over the model gives %0d", corners[index], code, expected));
            check(cycles == 33, $sformatf("%s: 33 slow cycles, took %0d", corners[index], cycles));
            first_bit(corners[index]);
            check(code == 8'(expected) && cal_done, {corners[index], ": code held"});
            restart();
        end

        // Enable toggle: disable resets at once, enable recalibrates
        model.load({folder, "/", corners[0]});
        calibrate(cycles);
        repeat (5) @(posedge clk_slow);
        model.load({folder, "/", corners[1]});
        expected = expected_code();
        #7 en = 1'b0;
        #1 check(!cal_done && !rnd_valid && code == 8'd128, "disable: asynchronous reset");
        count_unknowns("disable");
        #500;
        calibrate(cycles);
        check(cal_done && !cal_fault && code == 8'(expected), "enable: recalibrates at the new corner");
        check(cycles == 33, $sformatf("enable: 33 slow cycles, took %0d", cycles));
        first_bit("after enable");
        restart();

        // End stops: no balance inside the range
        model.load({folder, "/", corners[0]});
        model.balance_pct = 39.0;
        calibrate(cycles);
        check(cal_done && code == 8'd0 && cal_fault, "end stop low: code 0 with fault");
        no_bits("end stop low", RATIO + 20);
        restart();
        model.balance_pct = 63.0;
        calibrate(cycles);
        check(cal_done && code == 8'd255 && cal_fault, "end stop high: code 255 with fault");
        no_bits("end stop high", RATIO + 20);
        restart();

        // Window with no decision: no vote, fault, taken again
        model.load({folder, "/", corners[0]});
        expected = expected_code();
        blind_from = 15;
        blind_count = 1;
        calibrate(cycles);
        check(cal_done && code == 8'(expected), "no decision: still converges");
        check(cal_fault, "no decision: fault set");
        check(cycles == 34, $sformatf("no decision: window taken again, 34 cycles, took %0d", cycles));
        no_bits("no decision", RATIO + 20);
        restart();

        // One window in three votes the wrong way: the majority holds
        contrary = 1'b1;
        calibrate(cycles);
        check(cal_done && !cal_fault && code == 8'(expected), "contrary window: majority still gives the code");
        contrary = 1'b0;
        restart();

        // Chains firing past the next edge: every window blind
        model.fire_ns = 80.0;
        calibrate(cycles);
        check(!cal_done && cal_fault, "dead monitor: fault and no CAL_DONE");
        no_bits("dead monitor", RATIO + 20);
        count_unknowns("dead monitor");

        $display("bench_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
