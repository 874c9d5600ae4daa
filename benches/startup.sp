* startup.sp  oscillator start after supply ramp and enable

* ----------------------------------------------------------------------------
* Supply ramp, reference and enable
* ----------------------------------------------------------------------------

vramp    vdd_src  0  pwl(0 0 100n {vdd})
rsupply  vdd_src  vdd  10
csupply  vdd      0  20p

* The bench current comes up with the supply, as an outside mirror would.
iref     vdd      ibias  pwl(0 0 100n 10u)

* EN follows the supply, drops at 500 ns and returns at 650 ns.
ven      en_src   0  pwl(0 0 100n {vdd} 500n {vdd} 501n 0 650n 0 651n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n  sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en    sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Blocks and loads
* ----------------------------------------------------------------------------

xbias    vdd 0 ibias en vbn vbp               bias
xfast    vdd 0 en vbn vbp fast                fast_osc
xslow    vdd 0 en vbn vbp slow                slow_osc
xload_f  fast 0 0 vdd vdd fast_load           sky130_fd_sc_hd__inv_2
cload_f  fast 0  5f
xload_s  slow 0 0 vdd vdd slow_load           sky130_fd_sc_hd__inv_4
cload_s  slow 0  10f

.save v(vdd) v(en) v(vbn) v(vbp) v(fast) v(slow)
.tran 50p 1100n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
run
meas tran supply find v(vdd) at=1090n > /dev/null
meas tran vbn_end find v(vbn) at=1090n > /dev/null
let vsg = v(vdd) - v(vbp)
meas tran vsg_end find vsg at=1090n > /dev/null

* outputs while disabled
meas tran fast_off find v(fast) at=640n > /dev/null
meas tran slow_off find v(slow) at=640n > /dev/null
let half = supply/2
let low  = supply*0.1
let high = supply*0.9
let vbn_lo = vbn_end*0.98
let vbn_hi = vbn_end*1.02
let vsg_lo = vsg_end*0.98
let vsg_hi = vsg_end*1.02

* Failed measures keep old values, so every result starts at a failing mark.
let t_ramp = -1
let t_en = -1
let tf_a = -1
let tf_b = -1
let ts_a = -1
let ts_b = -1
let tf_c = -1
let tf_d = -1
let ts_c = -1
let ts_d = -1
let tn_lo = 0
let tn_hi = 0
let tp_lo = 0
let tp_hi = 0

meas tran t_ramp when v(vdd)=$&high rise=1 > /dev/null
meas tran t_en when v(en)=$&half rise=1 td=600n > /dev/null

* second full-swing rising edge (10% then 90%) of each output
meas tran tf_a when v(fast)=$&low rise=1 td=$&t_ramp > /dev/null
meas tran tf_b when v(fast)=$&high rise=2 td=$&tf_a > /dev/null
meas tran ts_a when v(slow)=$&low rise=1 td=$&t_ramp > /dev/null
meas tran ts_b when v(slow)=$&high rise=2 td=$&ts_a > /dev/null
meas tran tf_c when v(fast)=$&low rise=1 td=$&t_en > /dev/null
meas tran tf_d when v(fast)=$&high rise=2 td=$&tf_c > /dev/null
meas tran ts_c when v(slow)=$&low rise=1 td=$&t_en > /dev/null
meas tran ts_d when v(slow)=$&high rise=2 td=$&ts_c > /dev/null

* last exit from the 2% band after the second enable
* The upper edge is crossed only after an overshoot, so it is looked for only then.
meas tran vbn_max max v(vbn) from=$&t_en to=1090n > /dev/null
meas tran vsg_max max vsg from=$&t_en to=1090n > /dev/null
meas tran tn_lo when v(vbn)=$&vbn_lo cross=last > /dev/null
meas tran tp_lo when vsg=$&vsg_lo cross=last > /dev/null
if vbn_max gt vbn_hi
  meas tran tn_hi when v(vbn)=$&vbn_hi cross=last > /dev/null
end
if vsg_max gt vsg_hi
  meas tran tp_hi when vsg=$&vsg_hi cross=last > /dev/null
end

let ramp_ok = (t_ramp gt 0) and (tf_b gt t_ramp) and (ts_b gt t_ramp) and (tf_b lt 500n) and (ts_b lt 500n)
let en_ok = (t_en gt 0) and (tf_d gt t_en) and (ts_d gt t_en)
if ramp_ok
  let ramp_start_ns = ((tf_b gt ts_b)*tf_b + (ts_b ge tf_b)*ts_b - t_ramp)*1e9
else
  let ramp_start_ns = 1e4
end
if en_ok
  let enable_start_ns = ((tf_d gt ts_d)*tf_d + (ts_d ge tf_d)*ts_d - t_en)*1e9
else
  let enable_start_ns = 1e4
end
let start_ns = (ramp_start_ns gt enable_start_ns)*ramp_start_ns + (enable_start_ns ge ramp_start_ns)*enable_start_ns

let t_settle = t_en
if tn_lo gt t_settle
  let t_settle = tn_lo
end
if tn_hi gt t_settle
  let t_settle = tn_hi
end
if tp_lo gt t_settle
  let t_settle = tp_lo
end
if tp_hi gt t_settle
  let t_settle = tp_hi
end
if t_en gt 0
  let bias_settle_ns = (t_settle - t_en)*1e9
else
  let bias_settle_ns = 1e4
end

echo "ramp_start_ns = $&ramp_start_ns"
echo "enable_start_ns = $&enable_start_ns"
echo "start_ns = $&start_ns"
echo "bias_settle_ns = $&bias_settle_ns"
echo "fast_off_v = $&fast_off"
echo "slow_off_v = $&slow_off"
echo "vbn_v = $&vbn_end"
echo "vbp_vsg_v = $&vsg_end"
.endc

.end
