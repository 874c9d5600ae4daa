// =============================================================================
// mikro_toss_logic.sv  calibrator and decimator of the macro
// =============================================================================

`timescale 1ns / 1ps

module mikro_toss_logic (
    input  logic       clk_slow,
    input  logic       rst_n,
    input  logic       en,
    input  logic       win_h,
    input  logic       win_l,
    input  logic       bit_in,
    output logic [7:0] code,
    output logic       cal_done,
    output logic       cal_fault,
    output logic       rnd,
    output logic       rnd_valid
);

    calibrator calibrator (
        .clk       (clk_slow),
        .rst_n, .en, .win_h, .win_l, .code, .cal_done, .cal_fault
    );

    decimator decimator (
        .clk       (clk_slow),
        .rst_n, .en, .cal_done, .cal_fault, .bit_in, .rnd, .rnd_valid
    );

endmodule
