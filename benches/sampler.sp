* sampler.sp  sampler aperture, clock-to-Q and hold

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

.param start  = 0
.param delay  = 0
.param toggle = 0
.param tphase = 5.6n

vdd      vdd      0  {vdd}
vsamp    vdd_s    0  {vdd}

* Slow clock: a conditioning edge at 1 ns, the edge under test at 5 ns, and
* one whole slow cycle after it for the hold run.
vclk     clk_src  0  pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd}
+                        30n {vdd} 30.1n 0 55n 0 55.1n {vdd})
rclk     clk_src  clk_in  1k
xclk1    clk_in   0 0 vdd vdd clk_n  sky130_fd_sc_hd__inv_2
xclk2    clk_n    0 0 vdd vdd clk    sky130_fd_sc_hd__inv_4
xclk3    clk      0 0 vdd vdd clk_l1 sky130_fd_sc_hd__inv_2
xclk4    clk      0 0 vdd vdd clk_l2 sky130_fd_sc_hd__inv_2

* D holds {start} through the conditioning edge and flips near the edge under
* test. The hold run adds a 250 MHz square wave instead, and the DC offset
* source serves the trip-point sweep.
vd       d_src    d_a  pwl(0 {start*vdd} {4n+delay} {start*vdd} {4.04n+delay} {(1-start)*vdd})
vtoggle  d_a      d_b  pulse(0 {toggle*vdd} {tphase} 40p 40p 1.96n 4n)
voff     d_b      0    0
rd       d_src    d_in  1k
xd1      d_in     0 0 vdd vdd d_n    sky130_fd_sc_hd__inv_2
xd2      d_n      0 0 vdd vdd d      sky130_fd_sc_hd__clkinv_4

* ----------------------------------------------------------------------------
* Sampler and the other loads of the fast net
* ----------------------------------------------------------------------------

* The monitor's splitter is the real cell, with its window closed. A kit
* inverter stands in for the window gate's clock input.
xdut     vdd_s 0 d clk q  sampler
xmon     vdd 0 d 0 0 0 phase_h phase_l  splitter
xgate    d        0 0 vdd vdd d_l1   sky130_fd_sc_hd__inv_1
cwire    d        0  8f

* logic input
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

.save v(vdd) v(clk) v(d) v(q) v(q_l) v(xmon.x) i(vsamp)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The monitor decides where D crosses its splitter's trip point, so the
* apertures are taken at that level. The trip comes from a DC sweep of the
* real load, coarse and then fine, because two buffers lie between the swept
* source and D.

.control
set trip = 9999
dc voff 0 1.98 1m
let src_at = -1
meas dc src_at when v(xmon.x)=v(d) > /dev/null
if src_at > 0
  let from = src_at - 2m
  let to = src_at + 2m
  dc voff $&from $&to 2u
  let trip_at = 9999
  meas dc trip_at find v(d) when v(xmon.x)=v(d) > /dev/null
  set trip = $&trip_at
end
setplot const
let trip_v = $trip

let aperture = vector(2)
let aperture_half = vector(2)
let edge_ps = vector(2)
let bracket_ok = vector(2)

* For each direction of D the source delay is bisected until Q flips within
* 0.3 ps. Q is read at the logic input, 2.8 ns after the edge. Results are
* kept in the constant plot, because each run makes a new current plot.
let dir = 0
while dir < 2
  alterparam start = $&dir
  let lo = 0.4e-9
  let hi = 1.6e-9

  alterparam delay = $&lo
  reset
  tran 2p 8n
  meas tran q_end find v(q_l) at=7.9n > /dev/null
  let taken = (q_end lt v(vdd)[0]/2)
  set lo_taken = $&taken
  setplot const
  destroy all
  alterparam delay = $&hi
  reset
  tran 2p 8n
  meas tran q_end find v(q_l) at=7.9n > /dev/null
  let taken = (q_end lt v(vdd)[0]/2)
  set hi_taken = $&taken
  setplot const
  destroy all
  let good = ($lo_taken ne dir) and ($hi_taken eq dir)

  let step = 0
  while (step < 12) and good
    let mid = (lo + hi)/2
    alterparam delay = $&mid
    reset
    tran 2p 8n
    meas tran q_end find v(q_l) at=7.9n > /dev/null
    let taken = (q_end lt v(vdd)[0]/2)
    set mid_taken = $&taken
    setplot const
    destroy all
    if $mid_taken ne dir
      let lo = mid
    else
      let hi = mid
    end
    let step = step + 1
  end

* D-to-CLK offsets from a run at the flip point
  alterparam delay = $&lo
  reset
  tran 2p 8n
  let half = v(vdd)[0]/2
  let low = v(vdd)[0]/10
  let high = v(vdd)[0]*0.9
  let t_clk = -1
  let t_d = -1
  let t_dh = -1
  let t_d10 = -1
  let t_d90 = -1
  meas tran t_clk when v(clk)=half rise=2 > /dev/null
  if dir eq 0
    meas tran t_d when v(d)=$trip rise=1 > /dev/null
    meas tran t_dh when v(d)=half rise=1 > /dev/null
    meas tran t_d10 when v(d)=$&low rise=1 > /dev/null
    meas tran t_d90 when v(d)=$&high rise=1 > /dev/null
  else
    meas tran t_d when v(d)=$trip fall=1 > /dev/null
    meas tran t_dh when v(d)=half fall=1 > /dev/null
    meas tran t_d10 when v(d)=$&low fall=1 > /dev/null
    meas tran t_d90 when v(d)=$&high fall=1 > /dev/null
  end
  let offset = (t_d - t_clk)*1e12
  let offset_half = (t_dh - t_clk)*1e12
  let edge = abs(t_d90 - t_d10)*1e12
  if (t_d < 0) or (t_dh < 0) or (t_clk < 0)
    let good = 0
  end
  set offset = $&offset
  set offset_half = $&offset_half
  set edge = $&edge
  set good = $&good
  setplot const
  destroy all
  let aperture[dir] = $offset
  let aperture_half[dir] = $offset_half
  let edge_ps[dir] = $edge
  let bracket_ok[dir] = $good
  let dir = dir + 1
end

* Clock-to-Q for both output edges, D settled 1.5 ns before the clock
let cq = vector(2)
let dir = 0
while dir < 2
  alterparam start = $&dir
  alterparam delay = -1.5e-9
  reset
  tran 2p 8n
  let half = v(vdd)[0]/2
  let t_clk = -1
  let t_q = -1
  meas tran t_clk when v(clk)=half rise=2 > /dev/null
  if dir eq 0
    meas tran t_q when v(q)=half rise=1 td=4n > /dev/null
  else
    meas tran t_q when v(q)=half fall=1 td=4n > /dev/null
  end
  let clk_to_q = (t_q - t_clk)*1e12
  if (t_q < t_clk) or (t_clk < 0)
    let clk_to_q = 9999
  end
  set clk_to_q = $&clk_to_q
  setplot const
  destroy all
  let cq[dir] = $clk_to_q
  let dir = dir + 1
end

* Hold over one whole slow cycle with D toggling at 250 MHz, once in each
* phase so that both levels are captured. Q must stay at its rail from the
* read time, 2.8 ns after the edge, until the next edge.
let droop = vector(2)
let power = vector(2)
alterparam start = 0
alterparam delay = 100e-9
alterparam toggle = 1
let phase = 0
while phase < 2
  if phase eq 1
    alterparam tphase = 3.6e-9
  end
  reset
  tran 20p 56n
  let supply = v(vdd)[0]
  let q_max = -1
  let q_min = -1
  let i_avg = 1
  let q_at = -1
  meas tran q_max max v(q) from=7.9n to=55n > /dev/null
  meas tran q_min min v(q) from=7.9n to=55n > /dev/null
  meas tran i_avg avg i(vsamp) from=5.1n to=55.1n > /dev/null
  meas tran q_at find v(q) at=7.9n > /dev/null
  if q_at gt supply/2
    let worst = (supply - q_min)*1000
  else
    let worst = q_max*1000
  end
  if q_max < 0
    let worst = 9999
  end
  let p_uw = -i_avg*supply*1e6
  set worst = $&worst
  set p_uw = $&p_uw
  setplot const
  destroy all
  let droop[phase] = $worst
  let power[phase] = $p_uw
  let phase = phase + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let aperture_rise_ps = aperture[0]
let aperture_fall_ps = aperture[1]
let aperture_asym_ps = aperture[0] - aperture[1]
let asym_half_ps = aperture_half[0] - aperture_half[1]
if (bracket_ok[0] eq 0) or (bracket_ok[1] eq 0) or (trip_v > 10)
  let aperture_asym_ps = 9999
  let asym_half_ps = 9999
end
let asym_abs_ps = abs(aperture_asym_ps)
let clk_to_q_ps = cq[0]
if cq[1] > cq[0]
  let clk_to_q_ps = cq[1]
end
let d_rise_ps = edge_ps[0]
let d_fall_ps = edge_ps[1]
let hold_droop_mv = droop[0]
if droop[1] > droop[0]
  let hold_droop_mv = droop[1]
end
let sampler_uw = (power[0] + power[1])/2
echo "trip_v = $&trip_v"
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "aperture_asym_ps = $&aperture_asym_ps"
echo "asym_abs_ps = $&asym_abs_ps"
echo "asym_half_ps = $&asym_half_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "d_rise_ps = $&d_rise_ps"
echo "d_fall_ps = $&d_fall_ps"
echo "hold_droop_mv = $&hold_droop_mv"
echo "sampler_uw = $&sampler_uw"
.endc

.end
