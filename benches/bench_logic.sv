// =============================================================================
// bench_logic.sv  calibrator and sequencer as one d_cosim instance
// =============================================================================

`timescale 1ns / 1ps

// ngspice runs one Icarus design a simulation, so the bench's sequencer
// shares the calibrator's instance.
module bench_logic (
    input  logic [4:0]  in_bits,    // clk win_h win_l mode[1:0]
    output logic [13:0] out_bits    // code[7:0] cal_done cal_fault rst_n en ripple_on finished
);

    logic rst_n, en, ripple_on, finished;
    logic [9:0] calibrator_out;

    sequencer stimulus (
        .slow      (in_bits[4]),
        .cal_done  (calibrator_out[1]),
        .mode      (in_bits[1:0]),
        .rst_n     (rst_n),
        .en        (en),
        .ripple_on (ripple_on),
        .finished  (finished)
    );

    calibrator_cosim calibrator (
        .in_bits  ({in_bits[4], rst_n, en, in_bits[3:2]}),
        .out_bits (calibrator_out)
    );

    assign out_bits = {calibrator_out, rst_n, en, ripple_on, finished};

endmodule
