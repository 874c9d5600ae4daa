// =============================================================================
// calibrator_cosim.sv  calibrator with vector ports for d_cosim
// =============================================================================

`timescale 1ns / 1ps

// One input and one output vector, because Verilator's wrapper generator
// reorders scalar ports and the bridges are declared by position.
module calibrator_cosim (
    input  logic [4:0] in_bits,    // clk rst_n en win_h win_l
    output logic [9:0] out_bits    // code[7:0] cal_done cal_fault
);

    calibrator dut (
        .clk       (in_bits[4]),
        .rst_n     (in_bits[3]),
        .en        (in_bits[2]),
        .win_h     (in_bits[1]),
        .win_l     (in_bits[0]),
        .code      (out_bits[9:2]),
        .cal_done  (out_bits[1]),
        .cal_fault (out_bits[0])
    );

endmodule
