* balance.sp  monitor balance point over eight start phases

* 12.625 fast periods a slow period, so eight slow cycles visit eight start
* phases spaced by an eighth of a fast period. The first slow cycle after the
* operating point is left out.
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

vslow  slow_src 0 pulse(0 {vdd} 36n 100p 100p {tslow/2-100p} {tslow})
rslow  slow_src slow_a 200
xsa    slow_a 0 0 vdd vdd slow_b sky130_fd_sc_hd__inv_2
xsb    slow_b 0 0 vdd vdd slow   sky130_fd_sc_hd__inv_2

* -----------------------------------------------------------------------------
* Monitor and its loads
* -----------------------------------------------------------------------------

xmon   vdd 0 vbp fast slow 0 win_h win_l monitor
cwh    win_h 0 5f
cwl    win_l 0 5f
xlh    win_h 0 0 vdd vdd win_h_b sky130_fd_sc_hd__inv_1
xll    win_l 0 0 vdd vdd win_l_b sky130_fd_sc_hd__inv_1

.option method=gear
.save v(vdd) v(fast) v(slow) v(xmon.open) v(xmon.done) v(xmon.req_h) v(xmon.req_l) v(win_h) v(win_l)

.control

* -----------------------------------------------------------------------------
* A first run at the nominal duty, then steps down and up across the flip
* point of every start phase
* -----------------------------------------------------------------------------

* vector(n) counts 0 to n-1, so every result starts from zero, and each
* decision marks its slot in filled
let duty_src = 0*vector(3)
let duty_mon = 0*vector(3)
let ran = 0*vector(3)
let ran[0] = 1
let lead = 0*vector(24)
let fire = 0*vector(24)
let windows = 0*vector(24)
let filled = 0*vector(24)
set failed = 0
set disagree = 0
let slow_period = 0
let tstop = 490n
let tstepbench = 50p
let duty_src[0] = 0.4952
let duty_next = duty_src[0]

let pass = 0
while pass < 3
  if ran[pass] gt 0.5
    alterparam duty = $&duty_next
    reset
    tran $&tstepbench $&tstop
    meas tran vsup find v(vdd) at=1n
    let vh = vsup/2

    * duty at the monitor input, over four fast periods
    meas tran tr1 when v(fast)=$&vh rise=1 from=100n
    meas tran tr2 when v(fast)=$&vh rise=2 from=100n
    meas tran tr3 when v(fast)=$&vh rise=3 from=100n
    meas tran tr4 when v(fast)=$&vh rise=4 from=100n
    meas tran tr5 when v(fast)=$&vh rise=5 from=100n
    meas tran tf1 when v(fast)=$&vh fall=1 from=$&tr1
    meas tran tf2 when v(fast)=$&vh fall=2 from=$&tr1
    meas tran tf3 when v(fast)=$&vh fall=3 from=$&tr1
    meas tran tf4 when v(fast)=$&vh fall=4 from=$&tr1
    let duty_mon[pass] = ((tf1-tr1) + (tf2-tr2) + (tf3-tr3) + (tf4-tr4))/(tr5-tr1)

    * the bench's own slow period
    meas tran ts2 when v(slow)=$&vh rise=2
    meas tran ts10 when v(slow)=$&vh rise=10
    let slow_period = (ts10 - ts2)/8

    * one decision a slow cycle; every event is checked for before it is measured
    let k = 0
    while k < 8
      let edge = k + 2
      let index = pass*8 + k
      meas tran ts when v(slow)=$&vh rise=$&edge
      let tnext = ts + slow_period
      let tread = tnext + 1n
      meas tran open_max max v(xmon.open) from=$&ts to=$&tnext
      meas tran done_max max v(xmon.done) from=$&ts to=$&tnext
      meas tran done_min min v(xmon.done) from=$&ts to=$&tnext
      if open_max lt vh
        set failed = 1
      end
      if done_min gt vh
        set failed = 1
      end
      if done_max lt vh
        set failed = 1
      end
      let window = 0
      let tdone = tnext
      if $failed = 0
        meas tran tdown when v(xmon.done)=$&vh fall=1 from=$&ts
        meas tran topen when v(xmon.open)=$&vh rise=1 from=$&ts
        meas tran tdone when v(xmon.done)=$&vh rise=1 from=$&tdown
        let window = tdone - topen
        if (tdown lt ts) or (topen lt tdown) or (tdone lt topen) or (tdone gt tnext)
          set failed = 1
        end
      end
      let windows[index] = window
      if $failed = 0
        meas tran h_max max v(xmon.req_h) from=$&tdone to=$&tread
        meas tran l_max max v(xmon.req_l) from=$&tdone to=$&tread
        meas tran h_min min v(xmon.req_h) from=$&tdone to=$&tnext
        meas tran l_min min v(xmon.req_l) from=$&tdone to=$&tnext
        if h_max lt vh
          set failed = 1
        end
        if l_max lt vh
          set failed = 1
        end
        if h_min gt vh
          set failed = 1
        end
        if l_min gt vh
          set failed = 1
        end
      end
      if $failed = 0
        meas tran th when v(xmon.req_h)=$&vh fall=1 from=$&tdone
        meas tran tl when v(xmon.req_l)=$&vh fall=1 from=$&tdone
        let lead[index] = tl - th
        let filled[index] = 1
        let fire[index] = th - ts
        if tl gt th
          let fire[index] = tl - ts
        end
        meas tran wh find v(win_h) at=$&tread
        meas tran wl find v(win_l) at=$&tread
        if lead[index] gt 10e-12
          if wh lt vh
            set disagree = 1
          end
          if wl gt vh
            set disagree = 1
          end
        end
        if lead[index] lt -10e-12
          if wl lt vh
            set disagree = 1
          end
          if wh gt vh
            set disagree = 1
          end
        end
      end
      let k = k + 1
    end
  end

  * steps from the first run's leads, with ten times the ideal gain's
  * guess and at least 0.2% of duty; only the result is interpolated. The
  * finish current is about five window currents, so the real gain is about
  * a fifth of the ideal one.
  if pass = 0
    let lead_max = vecmax(lead[0,7])
    let lead_min = vecmin(lead[0,7])
    let window_first = mean(windows[0,7])
    if window_first lt 1e-9
      let window_first = 20e-9
    end
    let step_down = 10*lead_max/(2*window_first)
    let step_up = -10*lead_min/(2*window_first)
    if step_down lt 0.002
      let step_down = 0.002
    end
    if step_up lt 0.002
      let step_up = 0.002
    end
    if step_down gt 0.1
      let step_down = 0.1
    end
    if step_up gt 0.1
      let step_up = 0.1
    end
    let duty_src[1] = duty_src[0] - step_down
    let duty_src[2] = duty_src[0] + step_up

    * a first run that failed already decides the result
    if $failed = 0
      if lead_max gt 0
        let ran[1] = 1
      end
      if lead_min le 0
        let ran[2] = 1
      end
    end
  end
  let pass = pass + 1
  if pass lt 3
    let duty_next = duty_src[pass]
  end
end

* -----------------------------------------------------------------------------
* Flip point of each start phase, interpolated between two bracketing runs
* -----------------------------------------------------------------------------

let flip = 0*vector(8)
set bracketed = 1
set missing = 0
let k = 0
while k < 8
  let first = lead[k]
  let other = 1
  if first le 0
    let other = 2
  end
  let second = lead[other*8 + k]
  let flip[k] = 0
  if (filled[k] lt 0.5) or (filled[other*8 + k] lt 0.5)
    set missing = 1
  end
  if first*second gt 0
    set bracketed = 0
  end
  if abs(first - second) gt 1e-15
    let flip[k] = 100*(duty_mon[0] + (duty_mon[other] - duty_mon[0])*first/(first - second))
  end
  let k = k + 1
end

let error_pct = vecmax(abs(flip - 50))
let phase_spread_pct = vecmax(flip) - vecmin(flip)
let duty_in_pct = 100*duty_mon[0]
let fire_ns = vecmax(fire)*1e9
let fire_margin_pct = 100*(slow_period - vecmax(fire))/slow_period
let window_ns = mean(windows[0,7])*1e9
let slow_period_ns = slow_period*1e9
if $failed = 1
  let error_pct = 99
  let fire_margin_pct = -99
end
if $disagree = 1
  let error_pct = 99
end
if $bracketed = 0
  let error_pct = 99
end
if $missing = 1
  let error_pct = 99
end
let k = 0
while k < 8
  let flip_k = flip[k]
  let lead_a = lead[k]*1e12
  let lead_b = lead[k + 8]*1e12
  let lead_c = lead[k + 16]*1e12
  echo "phase $&k: flip $&flip_k %, leads $&lead_a, $&lead_b and $&lead_c ps"
  let k = k + 1
end
let duty_a = duty_mon[0]*100
let duty_b = duty_mon[1]*100
let duty_c = duty_mon[2]*100
echo "duties at the monitor $&duty_a, $&duty_b and $&duty_c %"
echo "bracketed = $bracketed"
echo "disagree = $disagree"
echo "missing = $missing"
echo "window_ns = $&window_ns"
echo "slow_period_ns = $&slow_period_ns"
echo "duty_in_pct = $&duty_in_pct"
echo "phase_spread_pct = $&phase_spread_pct"
echo "fire_ns = $&fire_ns"
echo "fire_margin_pct = $&fire_margin_pct"
echo "error_pct = $&error_pct"
.endc
.end
