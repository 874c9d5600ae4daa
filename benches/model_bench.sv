// =============================================================================
// model_bench.sv  model calibration and decimated bit stream
// =============================================================================

`timescale 1ns / 1ps

module model_bench;

    localparam int TIMEOUT_CYCLES = 64;
    localparam int RATIO          = 400;

    logic       rst_n = 1'b0;
    logic       en = 1'b1;
    logic       clk_slow, bit_out, win_h, win_l;
    logic [7:0] code;
    logic       cal_done, cal_fault, rnd, rnd_valid;

    mikro_toss_model model (.*);

    initial begin
        string params, bits_path;
        int    bits, cycles, file;

        if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=FILE");
        if (!$value$plusargs("count=%d", bits)) $fatal(1, "no +count=N");
        model.load(params);

        // Calibration from reset release
        #300 rst_n = 1'b1;
        cycles = 0;
        while (cal_done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge clk_slow);
            #1 cycles++;
            $display("trace %0d %0d %.3f", cycles, code, $realtime);
        end
        #1;
        $display("cal_done = %0d", cal_done === 1'b1);
        $display("cal_fault = %0d", cal_fault === 1'b1);
        $display("cal_cycles = %0d", cycles);
        $display("final_code = %0d", code);
        $display("duty_pct = %.6f", model.duty_pct(code));
        $display("p_one_pct = %.6f", 100.0 * model.p_one(code));
        $display("fire_ns = %.4f", model.fire_after_edge_ns());

        // Decimated stream at the held code
        file = $fopen(bits_path, "w");
        if (file == 0) $fatal(1, "cannot write %s", bits_path);
        model.stream(bits, RATIO, file);
        $fclose(file);
        $display("stream_bits = %0d", bits);
        $finish;
    end

endmodule
