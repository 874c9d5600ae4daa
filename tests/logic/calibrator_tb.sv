// =============================================================================
// calibrator_tb.sv  self-checking calibrator bench, behavioural monitor
// =============================================================================

`timescale 1ns / 1ps

module calibrator_tb;

    localparam real PERIOD = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       win_h = 1'b0;
    logic       win_l = 1'b0;
    logic [7:0] code;
    logic       cal_done;
    logic       cal_fault;

    int failures = 0;
    int unknowns = 0;

    calibrator dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------
    // Behavioural monitor
    // ---------------------------------------------------------------------

    // Duty in percent = duty_base + duty_slope * code. The decision of the
    // window in one slow cycle is seen at the next rising edge.
    real duty_base  = 44.0;
    real duty_slope = 12.0 / 255.0;
    int  blind_windows = 0;    // windows left with no decision
    int  blind_after   = 0;    // cycles after release before the first blind window
    bit  contrary      = 1'b0; // one window in three votes the wrong way
    int  cycle = 0;

    always @(posedge clk) begin
        real duty;
        bit  blind;
        cycle = (rst_n && en) ? cycle + 1 : 0;
        blind = blind_windows > 0 && cycle > blind_after;
        if (blind) blind_windows--;
        #5 {win_h, win_l} = 2'b00;
        duty = duty_base + duty_slope * code;
        #35 if (!blind) begin
            win_h = duty > 50.0;
            win_l = duty < 50.0;
            if (contrary && cycle % 3 == 1) {win_h, win_l} = {win_l, win_h};
        end
    end

    // ---------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (code %0d done %b fault %b)", $time, what, code, cal_done, cal_fault);
        end
    endtask

    task automatic count_unknowns(input string when);
        if ((^{code, cal_done, cal_fault}) === 1'bx) begin
            unknowns++;
            $display("UNKNOWN at %0t after %s: code %b done %b fault %b", $time, when, code, cal_done, cal_fault);
        end
    endtask

    // Releases reset and counts slow rising edges up to CAL_DONE.
    task automatic calibrate(output int cycles, input int limit = 60);
        cycles = 0;
        @(negedge clk);
        rst_n = 1'b1;
        en = 1'b1;
        while (!cal_done && cycles < limit) begin
            @(posedge clk);
            cycles++;
            #1;
        end
    endtask

    function automatic int expected_code(input real base, input real slope);
        int best = 0;
        for (int c = 0; c < 256; c++)
            if (base + slope * c < 50.0) best = c;
        return best;
    endfunction

    int cycles;

    initial begin
        // Reset with no clock edge yet
        #1 rst_n = 1'b0;
        #2;
        count_unknowns("asynchronous reset");
        check(code == 8'd128 && !cal_done && !cal_fault, "reset values");

        // Normal convergence
        calibrate(cycles);
        check(cal_done, "normal: CAL_DONE rises");
        check(!cal_fault, "normal: no fault");
        check(code == 8'd127, "normal: final code 127");
        check(cycles == 33, $sformatf("normal: 33 slow cycles, took %0d", cycles));
        count_unknowns("normal calibration");

        // Code held after calibration
        repeat (8) @(posedge clk);
        #1 check(code == 8'd127 && cal_done, "normal: code held");

        // Enable toggle recalibrates at another balance
        duty_base = 46.45;
        @(negedge clk) en = 1'b0;
        #1 check(!cal_done && code == 8'd128, "disable: asynchronous reset");
        repeat (3) @(posedge clk);
        calibrate(cycles);
        check(code == 8'(expected_code(46.45, duty_slope)) && code == 8'd75, "enable: recalibrates to 75");
        check(!cal_fault && cycles == 33, "enable: clean in 33 cycles");

        // Reset pin alone also restarts
        @(negedge clk) rst_n = 1'b0;
        #1 check(!cal_done, "reset: CAL_DONE cleared");
        count_unknowns("reset pin");

        // End stops
        duty_base = 57.0;
        calibrate(cycles);
        check(cal_done && code == 8'd0 && cal_fault, "end stop low: code 0 with fault");
        @(negedge clk) rst_n = 1'b0;
        duty_base = 30.0;
        calibrate(cycles);
        check(cal_done && code == 8'd255 && cal_fault, "end stop high: code 255 with fault");

        // Window with no decision: no vote, fault, taken again
        @(negedge clk) rst_n = 1'b0;
        duty_base = 44.0;
        blind_windows = 1;
        blind_after = 15;
        calibrate(cycles);
        check(cal_done && code == 8'd127, "no decision: still converges to 127");
        check(cal_fault, "no decision: fault set");
        check(cycles == 34, $sformatf("no decision: window taken again, 34 cycles, took %0d", cycles));

        // Majority vote outweighs one contrary window a bit
        @(negedge clk) rst_n = 1'b0;
        contrary = 1'b1;
        calibrate(cycles);
        check(cal_done && !cal_fault && code == 8'd127, "contrary window: majority still gives 127");
        contrary = 1'b0;

        // Monitor dead: no CAL_DONE, fault set
        @(negedge clk) rst_n = 1'b0;
        blind_windows = 1000;
        blind_after = 0;
        calibrate(cycles, 60);
        check(!cal_done && cal_fault, "dead monitor: fault and no CAL_DONE");
        blind_windows = 0;

        $display("bench_failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
