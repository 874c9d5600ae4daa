* ripple.sp  calibrated duty under a supply square wave
.include macro.spice

* Run by scripts/ripple.py at mode 1 (held code) and mode 3 (calibration under
* the wave), as two ngspice runs started together.
.param mode=1

* -----------------------------------------------------------------------------
* Supply with a switched 100 mV 13 MHz square wave, 1 ns edges
* -----------------------------------------------------------------------------

vsup   sup   0    {vdd}
vwave  wave  0    pulse(-0.05 0.05 0 1n 1n 37.4615n 76.923n)
bwave  wavy  sup  v = v(wave) * v(ripple_on) / {vdd}
rsup   wavy  vdd  0.5

* -----------------------------------------------------------------------------
* Run
* -----------------------------------------------------------------------------

.options klu
.tran 50p 8u
.control
save v(xana.fast) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(cal_done) v(cal_fault) v(en) v(ripple_on) v(clk_slow) v(finished)
stop when v(finished) > 0.5
run
set filetype=binary
write ripple.raw
.endc
.end
