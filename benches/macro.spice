* =============================================================================
* macro.spice  the macro with its bias, logic and bench loads
* =============================================================================

.include ../spice/mikro_toss_analog.spice
.include cosim.spice

vlogic vlog  0     {vdd}
iref   vdd   ibias 10u

xana vdd 0 ibias en code7 code6 code5 code4 code3 code2 code1 code0
+    hold clk_slow bit win_h win_l mikro_toss_analog
