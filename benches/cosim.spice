* =============================================================================
* cosim.spice  calibrator and bench sequencer joined by bridges
* =============================================================================

* -----------------------------------------------------------------------------
* Logic inputs: standard-cell input loads, then threshold bridges
* -----------------------------------------------------------------------------

xload_clk clk_slow 0 0 vlog vlog clk_slow_b sky130_fd_sc_hd__inv_1
xload_wh  win_h    0 0 vlog vlog win_h_b    sky130_fd_sc_hd__inv_1
xload_wl  win_l    0 0 vlog vlog win_l_b    sky130_fd_sc_hd__inv_1

aadc [clk_slow win_h win_l] [d_clk d_win_h d_win_l] logic_input
.model logic_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=150p fall_delay=150p

* -----------------------------------------------------------------------------
* Calibrator with the bench's sequencer
* -----------------------------------------------------------------------------

alogic [d_clk d_win_h d_win_l d_mode1 d_mode0]
+      [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_cal_fault
+       d_rst_n d_en d_ripple_on d_finished]
+      bench_logic
.model bench_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bench_logic.vvp"]

* Sequence: 0 calibrates from RST_N, 1 adds the supply wave, 2 starts from EN
amode [mode1_level mode0_level] [d_mode1 d_mode0] logic_input
vmode1 mode1_level 0 {vdd*floor(mode/2)}
vmode0 mode0_level 0 {vdd*(mode-2*floor(mode/2))}

* -----------------------------------------------------------------------------
* Logic outputs: bridges, then the drive resistance of a small buffer
* -----------------------------------------------------------------------------

adac [d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_en d_cal_done]
+    [b_code7 b_code6 b_code5 b_code4 b_code3 b_code2 b_code1 b_code0 b_en b_hold] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=1f

rcode7 b_code7 code7 1.5k
rcode6 b_code6 code6 1.5k
rcode5 b_code5 code5 1.5k
rcode4 b_code4 code4 1.5k
rcode3 b_code3 code3 1.5k
rcode2 b_code2 code2 1.5k
rcode1 b_code1 code1 1.5k
rcode0 b_code0 code0 1.5k
ren    b_en    en    1.5k
rhold  b_hold  hold  1.5k

* Flags for the measurement only
aflag [d_cal_done d_cal_fault d_rst_n d_ripple_on d_finished]
+     [cal_done cal_fault rst_n_mon ripple_on finished] logic_output
