// =============================================================================
// decimator.sv  one random bit every RATIO slow cycles
// =============================================================================

`timescale 1ns / 1ps

module decimator #(
    parameter int RATIO = 400
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic cal_done,
    input  logic cal_fault,
    input  logic bit_in,
    output logic rnd,
    output logic rnd_valid
);

    logic reset_n;

    reset_sync reset (.clk, .rst_n, .en, .reset_n);

    // ---------------------------------------------------------------------
    // Raw bit
    // ---------------------------------------------------------------------

    // BIT changes just after the slow rising edge, so it is taken on the
    // falling edge, half a slow period away from the sampler's decision.
    logic sampled;

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) sampled <= 1'b0;
        else          sampled <= bit_in;
    end

    // ---------------------------------------------------------------------
    // Decimation
    // ---------------------------------------------------------------------

    // The count starts at CAL_DONE, so the first bit comes RATIO cycles after
    // it, and a fault stops and clears it.
    logic running;
    logic [$clog2(RATIO)-1:0] count;

    assign running = cal_done & ~cal_fault;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count     <= '0;
            rnd       <= 1'b0;
            rnd_valid <= 1'b0;
        end else if (!running) begin
            count     <= '0;
            rnd_valid <= 1'b0;
        end else if (count == ($clog2(RATIO))'(RATIO - 1)) begin
            count     <= '0;
            rnd       <= sampled;
            rnd_valid <= 1'b1;
        end else begin
            count     <= count + 1'b1;
            rnd_valid <= 1'b0;
        end
    end

endmodule
