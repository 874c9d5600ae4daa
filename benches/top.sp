* top.sp  whole circuit, calibration from reset or enable release
.include macro.spice

.param mode=0

* -----------------------------------------------------------------------------
* Supply
* -----------------------------------------------------------------------------

vsup   sup   0    {vdd}
rsup   sup   vdd  0.5

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.options klu
.tran 50p 8u
.control
save v(vdd) i(vsup) v(clk_slow) v(xana.fast) v(xana.fast_raw) v(bit) v(win_h) v(win_l)
+ v(xana.xmon.req_h) v(xana.xmon.req_l) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0) v(cal_done) v(cal_fault) v(rst_n_mon) v(en) v(finished)
stop when v(finished) > 0.5
run
set filetype=binary
write top.raw
.endc
.end
