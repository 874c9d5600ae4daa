* osc.sp  fast and slow oscillators with their loads

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vbias    vdd_bias 0  {vdd}
vfast    vdd_fast 0  {vdd}
vslow    vdd_slow 0  {vdd}
vload    vdd_load 0  {vdd}
iref     vdd_bias ibias 10u

* ----------------------------------------------------------------------------
* Enable through a kit buffer
* ----------------------------------------------------------------------------

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd_load vdd_load en_n  sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd_load vdd_load en    sky130_fd_sc_hd__inv_2

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------

xbias    vdd_bias 0 ibias en vbn vbp          bias
xfast    vdd_fast 0 en vbn vbp fast           fast_osc
xslow    vdd_slow 0 en vbn vbp slow           slow_osc

* corrector input
xload_f  fast     0 0 vdd_load vdd_load fast_load  sky130_fd_sc_hd__inv_2
cload_f  fast     0  5f

* sampler clock, window gate and bridge
xload_s  slow     0 0 vdd_load vdd_load slow_load  sky130_fd_sc_hd__inv_4
cload_s  slow     0  10f

.save v(fast) v(slow) v(vdd) i(vbias) i(vfast) i(vslow)
.tran 20p 530n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

.control
run
meas tran supply find v(vdd) at=10n > /dev/null
let half = supply/2
let low  = supply*0.1
let high = supply*0.9

* Failed measures keep old values, so every result starts at a failing mark.
let ts1 = -1
let ts5 = -1
let tf1 = -1
let tf41 = -1
let tff = -1
let tfr = -1
let tfr90 = -1
let tff90 = -1
let tff10 = -1
let tsr = -1
let tsr90 = -1
let tsf90 = -1
let tsf10 = -1

* four slow periods after the bias has settled
meas tran ts1 when v(slow)=$&half rise=1 td=200n > /dev/null
meas tran ts5 when v(slow)=$&half rise=5 td=200n > /dev/null
meas tran tf1 when v(fast)=$&half rise=1 td=200n > /dev/null
meas tran tf41 when v(fast)=$&half rise=41 td=200n > /dev/null
meas tran tff when v(fast)=$&half fall=1 td=$&tf1 > /dev/null

* edges, 10% to 90%, one of each after the window opens
meas tran tfr when v(fast)=$&low rise=1 td=$&tf1 > /dev/null
meas tran tfr90 when v(fast)=$&high rise=1 td=$&tfr > /dev/null
meas tran tff90 when v(fast)=$&high fall=1 td=$&tf1 > /dev/null
meas tran tff10 when v(fast)=$&low fall=1 td=$&tff90 > /dev/null
meas tran tsr when v(slow)=$&low rise=1 td=$&ts1 > /dev/null
meas tran tsr90 when v(slow)=$&high rise=1 td=$&tsr > /dev/null
meas tran tsf90 when v(slow)=$&high fall=1 td=$&ts1 > /dev/null
meas tran tsf10 when v(slow)=$&low fall=1 td=$&tsf90 > /dev/null

let ok = (ts1 gt 0) and (ts5 gt ts1) and (tf1 gt 0) and (tf41 gt tf1) and (tff gt tf1)
let edges_ok = (tfr90 gt tfr) and (tff10 gt tff90) and (tsr90 gt tsr) and (tsf10 gt tsf90)
if ok
  meas tran fast_max max v(fast) from=$&ts1 to=$&ts5 > /dev/null
  meas tran fast_min min v(fast) from=$&ts1 to=$&ts5 > /dev/null
  meas tran slow_max max v(slow) from=$&ts1 to=$&ts5 > /dev/null
  meas tran slow_min min v(slow) from=$&ts1 to=$&ts5 > /dev/null
  meas tran i_bias avg i(vbias) from=$&ts1 to=$&ts5 > /dev/null
  meas tran i_fast avg i(vfast) from=$&ts1 to=$&ts5 > /dev/null
  meas tran i_slow avg i(vslow) from=$&ts1 to=$&ts5 > /dev/null
  let fast_mhz = 40/(tf41 - tf1)/1e6
  let slow_mhz = 4/(ts5 - ts1)/1e6
  let fast_duty_pct = 100*(tff - tf1)/((tf41 - tf1)/40)
  let fast_swing_v = fast_max - fast_min
  let slow_swing_v = slow_max - slow_min
  let bias_uw = -i_bias*supply*1e6
  let fast_uw = -i_fast*supply*1e6
  let slow_uw = -i_slow*supply*1e6
  let power_uw = bias_uw + fast_uw + slow_uw
else
  let fast_mhz = 0
  let slow_mhz = 0
  let fast_duty_pct = 0
  let fast_swing_v = 0
  let slow_swing_v = 0
  let bias_uw = 1e6
  let fast_uw = 1e6
  let slow_uw = 1e6
  let power_uw = 1e6
end
if ok and edges_ok
  let fast_rise_ps = (tfr90 - tfr)*1e12
  let fast_fall_ps = (tff10 - tff90)*1e12
  let slow_rise_ps = (tsr90 - tsr)*1e12
  let slow_fall_ps = (tsf10 - tsf90)*1e12
else
  let fast_rise_ps = 1e6
  let fast_fall_ps = 1e6
  let slow_rise_ps = 1e6
  let slow_fall_ps = 1e6
end
let ratio = fast_mhz/(slow_mhz + 1e-9)

echo "fast_mhz = $&fast_mhz"
echo "slow_mhz = $&slow_mhz"
echo "fast_slow_ratio = $&ratio"
echo "fast_duty_pct = $&fast_duty_pct"
echo "fast_swing_v = $&fast_swing_v"
echo "slow_swing_v = $&slow_swing_v"
echo "fast_rise_ps = $&fast_rise_ps"
echo "fast_fall_ps = $&fast_fall_ps"
echo "slow_rise_ps = $&slow_rise_ps"
echo "slow_fall_ps = $&slow_fall_ps"
echo "bias_uw = $&bias_uw"
echo "fast_uw = $&fast_uw"
echo "slow_uw = $&slow_uw"
echo "power_uw = $&power_uw"
.endc

.end
