* window.sp  monitor timing in one slow cycle, and its decision
.include ../spice/monitor.spice

.param duty  = 0.5
.param tfast = 4n
.param tslow = 50n
.param tedge = 50p

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
vmon   vddm  0 {vdd}
iref   vdd   ibias 10u
xbias  vdd 0 ibias vdd vbn vbp bias

* -----------------------------------------------------------------------------
* Clocks through kit buffers
* -----------------------------------------------------------------------------

* FAST rises just before SLOW reaches the synchroniser, within 0.5 ns of the latest
* start of the window
vfast  fast_src 0 pulse(0 {vdd} 1.5n {tedge} {tedge} {duty*tfast-tedge} {tfast})
rfast  fast_src fast_a 200
xfa    fast_a 0 0 vdd vdd fast_b sky130_fd_sc_hd__inv_2
xfb    fast_b 0 0 vdd vdd fast   sky130_fd_sc_hd__inv_4

vslow  slow_src 0 pulse(0 {vdd} 20n 100p 100p {tslow/2-100p} {tslow})
rslow  slow_src slow_a 200
xsa    slow_a 0 0 vdd vdd slow_b sky130_fd_sc_hd__inv_2
xsb    slow_b 0 0 vdd vdd slow   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Monitor and its loads
* -----------------------------------------------------------------------------

xmon   vddm 0 vbp fast slow 0 win_h win_l monitor
cwh    win_h 0 5f
cwl    win_l 0 5f
xlh    win_h 0 0 vdd vdd win_h_b sky130_fd_sc_hd__inv_1
xll    win_l 0 0 vdd vdd win_l_b sky130_fd_sc_hd__inv_1

.option method=gear
.save v(vdd) v(slow) v(xmon.open) v(xmon.done) v(xmon.rst) v(xmon.req_h) v(xmon.req_l) v(win_h) v(win_l) i(vmon)

.control
let slow_period = 50e-9

* timing at 50%
tran 20p 125n
meas tran vsup   find v(vdd) at=60n
let vh = vsup/2
set half = "$&vh"

* events that never come stay a second away, which fails the margin
let t_rst = 1
let t_open = 1
let t_shut = 1
let t_h = 1
let t_l = 1
meas tran t_slow when v(slow)=$&vh rise=2
meas tran t_rst  when v(xmon.rst)=$&vh rise=1 from=$&t_slow
meas tran t_open when v(xmon.open)=$&vh rise=1 from=$&t_slow
meas tran t_shut when v(xmon.done)=$&vh rise=1 from=$&t_slow
meas tran t_h    when v(xmon.req_h)=$&vh fall=1 from=$&t_slow
meas tran t_l    when v(xmon.req_l)=$&vh fall=1 from=$&t_slow
meas tran i_mon  avg i(vmon) from=$&t_slow to=120n
let reset_start_ns = (t_rst - t_slow)*1e9
let open_ns  = (t_open - t_slow)*1e9
let close_ns = (t_shut - t_slow)*1e9
let fire_h_ns = (t_h - t_slow)*1e9
let fire_l_ns = (t_l - t_slow)*1e9
let later = fire_h_ns
if fire_l_ns > fire_h_ns
  let later = fire_l_ns
end
let fire_margin_pct = (slow_period*1e9 - later)/(slow_period*1e9)*100
let power_uw = -i_mon*vsup*1e6
echo "reset_start_ns = $&reset_start_ns"
echo "open_ns = $&open_ns"
echo "close_ns = $&close_ns"
echo "fire_h_ns = $&fire_h_ns"
echo "fire_l_ns = $&fire_l_ns"
echo "fire_margin_pct = $&fire_margin_pct"
echo "power_uw = $&power_uw"

* decision at 47% and 53%
set win_ok = 1
alterparam duty = 0.47
reset
tran 20p 125n
meas tran wh47 find v(win_h) at=119n
meas tran wl47 find v(win_l) at=119n
if wh47 > $half
  set win_ok = 0
end
if wl47 < $half
  set win_ok = 0
end
alterparam duty = 0.53
reset
tran 20p 125n
meas tran wh53 find v(win_h) at=119n
meas tran wl53 find v(win_l) at=119n
if wh53 < $half
  set win_ok = 0
end
if wl53 > $half
  set win_ok = 0
end
echo "win_ok = $win_ok"
.endc
.end
