* balance.sp  monitor balance point over eight start phases
.include ../spice/monitor.spice

* 12.625 fast periods a slow period, so eight slow cycles visit eight start
* phases spaced by an eighth of a fast period. The source duty is set so the
* duty at the monitor input, after the two buffers, sits near 50% at tt.
.param tslow = 50n
.param tfast = {tslow/12.625}
.param duty  = 0.4952
.param tedge = 50p

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------

vdd    vdd   0 {vdd}
iref   vdd   ibias 10u
xbias  vdd 0 ibias vdd vbn vbp bias

* -----------------------------------------------------------------------------
* Clocks through kit buffers
* -----------------------------------------------------------------------------

vfast  fast_src 0 pulse(0 {vdd} 0.7n {tedge} {tedge} {duty*tfast-tedge} {tfast})
rfast  fast_src fast_a 200
xfa    fast_a 0 0 vdd vdd fast_b sky130_fd_sc_hd__inv_2
xfb    fast_b 0 0 vdd vdd fast   sky130_fd_sc_hd__inv_4

* the first cycle after the operating point is left out
vslow  slow_src 0 pulse(0 {vdd} 36n 100p 100p {tslow/2-100p} {tslow})
rslow  slow_src slow_a 200
xsa    slow_a 0 0 vdd vdd slow_b sky130_fd_sc_hd__inv_2
xsb    slow_b 0 0 vdd vdd slow   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Monitor and its loads
* -----------------------------------------------------------------------------

xmon   vdd 0 vbp fast slow win_h win_l monitor
cwh    win_h 0 5f
cwl    win_l 0 5f
xlh    win_h 0 0 vdd vdd win_h_b sky130_fd_sc_hd__inv_1
xll    win_l 0 0 vdd vdd win_l_b sky130_fd_sc_hd__inv_1

.option method=gear
.save v(vdd) v(fast) v(slow) v(xmon.open) v(xmon.done) v(xmon.req_h) v(xmon.req_l) v(win_h) v(win_l)

.control
let slow_period = 50e-9
tran 50p 490n

meas tran vsup find v(vdd) at=1n
let vh = vsup/2

* duty at the monitor input, over four fast periods
meas tran tr1 when v(fast)=$&vh rise=1 from=100n
meas tran tf1 when v(fast)=$&vh fall=1 from=$&tr1
meas tran tf4 when v(fast)=$&vh fall=4 from=$&tr1
meas tran tr5 when v(fast)=$&vh rise=5 from=100n
meas tran tf2 when v(fast)=$&vh fall=2 from=$&tr1
meas tran tf3 when v(fast)=$&vh fall=3 from=$&tr1
meas tran tr2 when v(fast)=$&vh rise=2 from=100n
meas tran tr3 when v(fast)=$&vh rise=3 from=100n
meas tran tr4 when v(fast)=$&vh rise=4 from=100n
let duty_in = ((tf1-tr1) + (tf2-tr2) + (tf3-tr3) + (tf4-tr4))/(tr5-tr1)

* one decision a slow cycle. The lead between the requests is (2D - 1) times the
* window, so each cycle gives its flip duty directly, and the arbiter's decision
* must agree with the sign of any lead over 10 ps (0.025% of duty).
let flip = vector(8)
let lead_ps = vector(8)
set failed = 0
set disagree = 0
let k = 0
while k < 8
  let edge = k + 2
  let ts = -1
  let th = -1
  let tl = -1
  let topen = -1
  let tdone = -1
  meas tran ts when v(slow)=$&vh rise=$&edge
  meas tran topen when v(xmon.open)=$&vh rise=1 from=$&ts
  meas tran tdone when v(xmon.done)=$&vh rise=1 from=$&ts
  let window = tdone - topen
  if window < 1e-9
    set failed = 1
    let window = 1
  end
  meas tran th when v(xmon.req_h)=$&vh fall=1 from=$&ts
  meas tran tl when v(xmon.req_l)=$&vh fall=1 from=$&ts
  let tread = ts + slow_period - 1n
  meas tran wh find v(win_h) at=$&tread
  meas tran wl find v(win_l) at=$&tread
  if th < ts
    set failed = 1
  end
  if tl < ts
    set failed = 1
  end
  let lead = tl - th
  let lead_ps[k] = lead*1e12
  let flip[k] = 100*(duty_in - lead/(2*window))
  if lead > 10e-12
    if wh < vh
      set disagree = 1
    end
  end
  if lead < -10e-12
    if wl < vh
      set disagree = 1
    end
  end
  let k = k + 1
end

let error_pct = vecmax(abs(flip - 50))
let phase_spread_pct = vecmax(flip) - vecmin(flip)
let duty_in_pct = duty_in*100
if $failed = 1
  let error_pct = 99
end
if $disagree = 1
  let error_pct = 99
end
print flip lead_ps
echo "duty_in_pct = $&duty_in_pct"
echo "phase_spread_pct = $&phase_spread_pct"
echo "error_pct = $&error_pct"
.endc
.end
