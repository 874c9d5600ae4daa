// =============================================================================
// reset_sync.sv  asynchronous assert, synchronous release
// =============================================================================

`timescale 1ns / 1ps

module reset_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic reset_n
);

    // Disabling is a reset too, so every enable starts afresh.
    logic arst_n;
    logic [1:0] stages;

    assign arst_n = rst_n & en;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) stages <= 2'b00;
        else         stages <= {stages[0], 1'b1};
    end

    assign reset_n = stages[1];

endmodule
