* =============================================================================
* mikro_toss_analog.spice  analog top of mikro-toss
* =============================================================================

* HOLD is CAL_DONE from the logic: it stops the monitor once the code is held.

.include corrector.spice

.subckt mikro_toss_analog VDD VSS IBIAS EN CODE7 CODE6 CODE5 CODE4 CODE3 CODE2
+ CODE1 CODE0 HOLD CLK_SLOW BIT WIN_H WIN_L

xbias    VDD VSS IBIAS EN vbn vbp                                bias
xfast    VDD VSS EN vbn vbp fast_raw                             fast_osc
xcorr    VDD VSS vbn vbp fast_raw CODE7 CODE6 CODE5 CODE4 CODE3
+        CODE2 CODE1 CODE0 fast                                  corrector
xslow    VDD VSS EN vbn vbp CLK_SLOW                             slow_osc
xmon     VDD VSS vbp fast CLK_SLOW HOLD WIN_H WIN_L              monitor
xsample  VDD VSS fast CLK_SLOW BIT                               sampler

* -----------------------------------------------------------------------------
* Estimated wire loads
* -----------------------------------------------------------------------------

cw_fast_raw  fast_raw  VSS  4f
cw_fast      fast      VSS  8f
cw_clk_slow  CLK_SLOW  VSS  8f
cw_vbn       vbn       VSS  10f
cw_vbp       vbp       VSS  10f

.ends
