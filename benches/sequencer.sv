// =============================================================================
// sequencer.sv  reset, enable and supply-wave timing for benches
// =============================================================================

`timescale 1ns / 1ps

// Mode 0: release RST_N, calibrate, run five slow cycles, enough for the
// duty and the power window of the top bench's measurement.
// Mode 1: as mode 0, then switch the supply wave on at the held code.
// Mode 2: RST_N high throughout, raise EN with the bias at zero, calibrate,
// run five slow cycles.
// Mode 3: the supply wave on from the start, calibrate under it.
module sequencer (
    input  logic slow,
    input  logic cal_done,
    input  logic [1:0] mode,
    output logic rst_n,
    output logic en,
    output logic ripple_on = 1'b0,
    output logic finished = 1'b0
);

    localparam int RUN_CYCLES    = 5;
    localparam int WINDOW_CYCLES = 8;
    localparam int TIMEOUT       = 64;

    // Waits for CAL_DONE, counting slow edges up to the time-out.
    task automatic await_done();
        int cycles = 0;
        while (cal_done !== 1'b1 && cycles < TIMEOUT) begin
            @(posedge slow);
            cycles++;
        end
    endtask

    // RST_N or EN leaves the unknown power-up state as a falling edge, so
    // the calibrator's asynchronous reset takes effect in simulation. The mode
    // is read after the bridges have settled. The release comes at 150 ns,
    // when the bias has settled and the rings are starting; the calibrator's
    // six settling cycles follow it.
    initial begin
        {rst_n, en} = 2'bxx;
        #1 {rst_n, en} = (mode == 2'd2) ? 2'b10 : 2'b01;
        ripple_on = (mode == 2'd3);
        #149 {rst_n, en} = 2'b11;
        await_done();

        if (mode == 2'd1) begin
            repeat (WINDOW_CYCLES) @(posedge slow);
            ripple_on = 1'b1;
            repeat (WINDOW_CYCLES) @(posedge slow);
        end else if (mode == 2'd3) begin
            repeat (WINDOW_CYCLES + 1) @(posedge slow);
        end else begin
            repeat (RUN_CYCLES) @(posedge slow);
        end

        #5 finished = 1'b1;
    end

endmodule
