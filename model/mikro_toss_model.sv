// =============================================================================
// mikro_toss_model.sv  real-number model of the macro
// =============================================================================

`timescale 1ns / 1ps

// The analog blocks are equations clocked by the slow edges, and the logic is
// the real calibrator and decimator. Parameters are loaded from a file of
// "name value" lines written from block simulations at one corner.
module mikro_toss_model (
    input  logic       rst_n,
    input  logic       en,
    output logic       clk_slow,
    output logic       bit_out,
    output logic       win_h,
    output logic       win_l,
    output logic [7:0] code,
    output logic       cal_done,
    output logic       cal_fault,
    output logic       rnd,
    output logic       rnd_valid
);

    // ---------------------------------------------------------------------
    // Parameters
    // ---------------------------------------------------------------------

    localparam int GRID_POINTS = 17;
    localparam int FLICKER_POLES = 4;

    real fast_period_ns;                 // fast ring period
    real duty_grid [0:GRID_POINTS-1];    // duty (%) at codes 0, 16, ... 240, 255
    real balance_pct;                    // monitor flip point, duty at its input
    real window_periods;                 // window length in fast periods
    real window_ns;                      // window of the balance bench
    real fire_ns;                        // later request after the edge, balance bench
    real hold_ns;                        // WIN held after the slow edge
    real asymmetry_ps;                   // sampler aperture, rising against falling D
    real clk_to_q_ns;                    // sampler
    real slow_period_ns;                 // slow ring period
    real jitter_ps;                      // slow ring thermal period jitter (estimate)
    real flicker_h;                      // slow ring flicker, S_y(f) = h/f (estimate)
    int  seed;

    // Icarus compares strings in a case statement by width, so an if chain
    // is used.
    task automatic set_parameter(input string name, input real value);
        int point;
        if      (name == "fast_period_ns") fast_period_ns = value;
        else if (name == "balance_pct")    balance_pct    = value;
        else if (name == "window_periods") window_periods = value;
        else if (name == "window_ns")      window_ns      = value;
        else if (name == "fire_ns")        fire_ns        = value;
        else if (name == "hold_ns")        hold_ns        = value;
        else if (name == "asymmetry_ps")   asymmetry_ps   = value;
        else if (name == "clk_to_q_ns")    clk_to_q_ns    = value;
        else if (name == "slow_period_ns") slow_period_ns = value;
        else if (name == "jitter_ps")      jitter_ps      = value;
        else if (name == "flicker_h")      flicker_h      = value;
        else if (name == "seed")           seed           = int'(value);
        else if ($sscanf(name, "duty_%d", point) == 1 && point >= 0 && point <= 255
                 && (point % 16 == 0 || point == 255))
            duty_grid[point == 255 ? GRID_POINTS - 1 : point / 16] = value;
        else
            $fatal(1, "model: unknown parameter %s", name);
    endtask

    task automatic load(input string path);
        int    file, loaded;
        string line, name;
        real   value;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: no parameter file %s", path);
        loaded = 0;
        while ($fgets(line, file)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            if ($sscanf(line, "%s %f", name, value) != 2) $fatal(1, "model: garbled line in %s: %s", path, line);
            set_parameter(name, value);
            loaded++;
        end
        $fclose(file);
        if (loaded != 12 + GRID_POINTS) $fatal(1, "model: %0d parameters in %s, %0d needed", loaded, path, 12 + GRID_POINTS);
    endtask

    // ---------------------------------------------------------------------
    // Noise sources
    // ---------------------------------------------------------------------

    function automatic real uniform();
        return ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller
    function automatic real gauss();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Flicker as one Lorentzian a decade, 10 Hz to 10 kHz, each carrying the
    // variance h ln 10 of a decade of h/f.
    real flicker_state [0:FLICKER_POLES-1];

    function automatic real flicker_step(input real step_ns);
        real total = 0.0;
        for (int pole = 0; pole < FLICKER_POLES; pole++) begin
            real corner_hz = 10.0 ** (pole + 1);
            real decay = $exp(-6.283185307179586 * corner_hz * step_ns * 1e-9);
            real sigma = $sqrt(flicker_h * $ln(10.0));
            flicker_state[pole] = decay * flicker_state[pole] + $sqrt(1.0 - decay * decay) * sigma * gauss();
            total += flicker_state[pole];
        end
        return total;
    endfunction

    task automatic start_flicker();
        for (int pole = 0; pole < FLICKER_POLES; pole++)
            flicker_state[pole] = $sqrt(flicker_h * $ln(10.0)) * gauss();
    endtask

    // ---------------------------------------------------------------------
    // Corrector
    // ---------------------------------------------------------------------

    // Duty against code, linear between the simulated codes
    function automatic real duty_pct(input logic [7:0] value);
        int  index;
        real fraction;
        if (value <= 8'd240) begin
            index    = value / 16;
            fraction = (value % 16) / 16.0;
        end else begin
            index    = GRID_POINTS - 2;
            fraction = (value - 240) / 15.0;
        end
        if (index == GRID_POINTS - 1) return duty_grid[index];
        return duty_grid[index] + fraction * (duty_grid[index + 1] - duty_grid[index]);
    endfunction

    // ---------------------------------------------------------------------
    // Sampler
    // ---------------------------------------------------------------------

    // The sampler sees the high phase lengthened by its aperture asymmetry.
    function automatic real p_one(input logic [7:0] value);
        return duty_pct(value) / 100.0 + asymmetry_ps * 1e-3 / fast_period_ns;
    endfunction

    real fast_start_ns;

    function automatic logic sample(input real when_ns, input logic [7:0] value);
        real cycles = (when_ns - fast_start_ns) / fast_period_ns;
        return (cycles - $floor(cycles)) < p_one(value);
    endfunction

    // ---------------------------------------------------------------------
    // Monitor
    // ---------------------------------------------------------------------

    // Lead of chain H over chain L at the end of the window
    function automatic real lead_ps(input logic [7:0] value);
        return 2.0 * (duty_pct(value) - balance_pct) / 100.0 * window_periods * fast_period_ns * 1e3;
    endfunction

    // The finish after the window is fixed in time, the window is whole periods.
    function automatic real fire_after_edge_ns();
        return fire_ns - window_ns + window_periods * fast_period_ns;
    endfunction

    // ---------------------------------------------------------------------
    // Slow oscillator with the monitor's and sampler's events in a period
    // ---------------------------------------------------------------------

    real period_ns;
    real flicker_y;

    task automatic wait_until(input real when_ns);
        if (when_ns > $realtime) #(when_ns - $realtime);
    endtask

    task automatic decide();
        real lead = lead_ps(code);
        win_h = lead > 0.0;
        win_l = lead < 0.0;
    endtask

    initial begin
        {clk_slow, bit_out, win_h, win_l} = 4'b0000;
        forever begin
            real edge_ns;
            real fire;
            wait (en === 1'b1);
            fast_start_ns = $realtime;
            start_flicker();
            #(slow_period_ns / 2);
            while (en === 1'b1) begin
                flicker_y = flicker_step(period_ns);
                period_ns = slow_period_ns * (1.0 + flicker_y) + jitter_ps * 1e-3 * gauss();
                edge_ns   = $realtime;
                fire      = fire_after_edge_ns();
                clk_slow  = 1'b1;
                #(clk_to_q_ns) bit_out = sample(edge_ns, code);
                wait_until(edge_ns + hold_ns);
                {win_h, win_l} = 2'b00;
                if (fire < period_ns / 2) begin
                    wait_until(edge_ns + fire);
                    decide();
                end
                wait_until(edge_ns + period_ns / 2);
                clk_slow = 1'b0;
                if (fire >= period_ns / 2 && fire < period_ns) begin
                    wait_until(edge_ns + fire);
                    decide();
                end
                wait_until(edge_ns + period_ns);
            end
            clk_slow = 1'b0;
        end
    end

    // ---------------------------------------------------------------------
    // Logic
    // ---------------------------------------------------------------------

    mikro_toss_logic logic_core (
        .clk_slow, .rst_n, .en, .win_h, .win_l, .bit_in (bit_out),
        .code, .cal_done, .cal_fault, .rnd, .rnd_valid
    );

    // ---------------------------------------------------------------------
    // Decimated bit stream
    // ---------------------------------------------------------------------

    // Every ratio-th slow edge, with the thermal jitter of ratio periods
    // accumulated in one draw, at the code held now. One character a bit.
    task automatic stream(input int count, input int ratio, input int file);
        real when_ns = $realtime;
        for (int index = 0; index < count; index++) begin
            real span_ns = ratio * slow_period_ns;
            flicker_y = flicker_step(span_ns);
            when_ns += span_ns * (1.0 + flicker_y) + $sqrt(ratio) * jitter_ps * 1e-3 * gauss();
            $fwrite(file, "%0d", sample(when_ns, code));
        end
        $fwrite(file, "\n");
    endtask

endmodule
