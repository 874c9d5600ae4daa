// =============================================================================
// calibrator.sv  duty-cycle calibration by successive approximation
// =============================================================================

`timescale 1ns / 1ps

module calibrator #(
    parameter int SETTLE_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       win_h,
    input  logic       win_l,
    output logic [7:0] code,
    output logic       cal_done,
    output logic       cal_fault
);

    // ---------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------

    logic reset_n;

    reset_sync reset (.clk, .rst_n, .en, .reset_n);

    // ---------------------------------------------------------------------
    // Search
    // ---------------------------------------------------------------------

    typedef enum logic [1:0] {SETTLE, SEARCH, FINISH, DONE} state_t;

    state_t     state;
    logic [3:0] settle_count;
    logic [2:0] bit_index;
    logic [1:0] windows;
    logic [1:0] low_votes;

    logic decided;
    logic low;
    logic keep;
    logic [7:0] kept;

    // Neither chain (or both) first: no vote.
    assign decided = win_h ^ win_l;
    assign low     = win_l;
    assign keep    = (low_votes + {1'b0, low}) >= 2'd2;
    assign kept    = keep ? code : (code & ~(8'd1 << bit_index));

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= SETTLE;
            settle_count <= 4'd0;
            bit_index    <= 3'd7;
            windows      <= 2'd0;
            low_votes    <= 2'd0;
            code         <= 8'd128;
            cal_done     <= 1'b0;
            cal_fault    <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    settle_count <= settle_count + 4'd1;
                    if (settle_count == 4'(SETTLE_CYCLES - 1)) state <= SEARCH;
                end

                SEARCH: begin
                    if (!decided) begin
                        cal_fault <= 1'b1;
                    end else if (windows != 2'd2) begin
                        windows   <= windows + 2'd1;
                        low_votes <= low_votes + {1'b0, low};
                    end else begin
                        windows   <= 2'd0;
                        low_votes <= 2'd0;
                        if (bit_index == 3'd0) begin
                            code  <= kept;
                            state <= FINISH;
                        end else begin
                            code      <= kept | (8'd1 << (bit_index - 3'd1));
                            bit_index <= bit_index - 3'd1;
                        end
                    end
                end

                FINISH: begin
                    cal_done <= 1'b1;
                    if (code == 8'd0 || code == 8'd255) cal_fault <= 1'b1;
                    state <= DONE;
                end

                default: ;
            endcase
        end
    end

endmodule
