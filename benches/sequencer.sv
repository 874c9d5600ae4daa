// =============================================================================
// sequencer.sv  reset, enable and supply-wave timing for benches
// =============================================================================

`timescale 1ns / 1ps

// Mode 0 (top): release reset, calibrate, run eight slow cycles, stop.
// Mode 1 (ripple): calibrate quietly, switch the supply wave on at the held
// code, then recalibrate under the wave by an enable toggle, stop.
module sequencer (
    input  logic [2:0] in_bits,    // slow cal_done mode
    output logic [3:0] out_bits    // rst_n en ripple_on finished
);

    localparam int RUN_CYCLES    = 10;
    localparam int WINDOW_CYCLES = 16;
    localparam int TIMEOUT       = 64;

    logic slow, cal_done, mode;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic ripple_on = 1'b0;
    logic finished = 1'b0;

    assign {slow, cal_done, mode} = in_bits;
    assign out_bits = {rst_n, en, ripple_on, finished};

    // Waits for CAL_DONE, counting slow edges up to the time-out.
    task automatic await_done();
        int cycles = 0;
        while (!cal_done && cycles < TIMEOUT) begin
            @(posedge slow);
            cycles++;
        end
    endtask

    initial begin
        #300 rst_n = 1'b1;
        await_done();

        if (mode) begin
            repeat (WINDOW_CYCLES) @(posedge slow);
            ripple_on = 1'b1;
            #700 en = 1'b0;
            #200 en = 1'b1;
            #1 await_done();
            repeat (WINDOW_CYCLES) @(posedge slow);
        end else begin
            repeat (RUN_CYCLES) @(posedge slow);
        end

        #5 finished = 1'b1;
    end

endmodule
