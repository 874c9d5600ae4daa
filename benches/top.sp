* top.sp  whole circuit, calibration from reset release
.include ../spice/mikro_toss_analog.spice
.include cosim.spice

.param mode=0

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------

vsup   sup   0    {vdd}
rsup   sup   vdd  0.5
vlogic vlog  0    {vdd}
iref   vdd   ibias 10u

* -----------------------------------------------------------------------------
* Macro
* -----------------------------------------------------------------------------

xana vdd 0 ibias en code7 code6 code5 code4 code3 code2 code1 code0
+    clk_slow bit win_h win_l mikro_toss_analog

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.tran 10p 8u
.control
save v(vdd) i(vsup) v(clk_slow) v(xana.fast) v(xana.fast_raw) v(bit) v(win_h) v(win_l)
+ v(xana.xmon.req_h) v(xana.xmon.req_l) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) v(cal_done) v(cal_fault) v(rst_n_mon) v(en) v(ripple_on)
stop when v(finished) > 0.5
run
set filetype=binary
write top.raw
.endc
.end
