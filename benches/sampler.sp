* sampler.sp  sampler aperture and clock-to-Q

* ----------------------------------------------------------------------------
* Supply and stimulus
* ----------------------------------------------------------------------------

.param start = 0
.param delay = 0

vdd      vdd      0  {vdd}

* Slow clock: a conditioning edge at 1 ns, the edge under test at 5 ns.
vclk     clk_src  0  pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0 5n 0 5.1n {vdd})
rclk     clk_src  clk_in  1k
xclk1    clk_in   0 0 vdd vdd clk_n  sky130_fd_sc_hd__inv_1
xclk2    clk_n    0 0 vdd vdd clk    sky130_fd_sc_hd__inv_1
xclk3    clk      0 0 vdd vdd clk_l1 sky130_fd_sc_hd__inv_2
xclk4    clk      0 0 vdd vdd clk_l2 sky130_fd_sc_hd__inv_2

* D holds {start} through the conditioning edge and flips near the edge under test.
* Its last buffer carries the monitor's share of the corrector output load.
vd       d_src    0  pwl(0 {start*vdd} {4n+delay} {start*vdd} {4.04n+delay} {(1-start)*vdd})
rd       d_src    d_in  1k
xd1      d_in     0 0 vdd vdd d_n    sky130_fd_sc_hd__inv_2
xd2      d_n      0 0 vdd vdd d      sky130_fd_sc_hd__inv_4
xdl1     d        0 0 vdd vdd d_l1   sky130_fd_sc_hd__inv_1
xdl2     d        0 0 vdd vdd d_l2   sky130_fd_sc_hd__inv_1
xdl3     d        0 0 vdd vdd d_l3   sky130_fd_sc_hd__inv_1

* ----------------------------------------------------------------------------
* Sampler and its logic bridge load
* ----------------------------------------------------------------------------

xdut     vdd 0 d clk q  sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

.save v(vdd) v(clk) v(d) v(q)

* ----------------------------------------------------------------------------
* Aperture search
* ----------------------------------------------------------------------------

* For each direction of D the source delay is bisected until Q flips within
* 0.3 ps, and the aperture is the D-to-CLK offset at the pins at that point.
* An offset is positive when D crosses VDD/2 after CLK does. Results are kept
* in the constant plot, because each run makes a new current plot.

.control
let aperture = vector(2)
let edge_ps = vector(2)
let bracket_ok = vector(2)

let dir = 0
while dir < 2
  alterparam start = $&dir
  let lo = 0.4e-9
  let hi = 1.6e-9

* bracket check: the early end must take the new level, the late end must not
  alterparam delay = $&lo
  reset
  tran 1p 8n
  meas tran q_end find v(q) at=7.9n > /dev/null
  let taken = (q_end gt v(vdd)[0]/2)
  set lo_taken = $&taken
  setplot const
  destroy all
  alterparam delay = $&hi
  reset
  tran 1p 8n
  meas tran q_end find v(q) at=7.9n > /dev/null
  let taken = (q_end gt v(vdd)[0]/2)
  set hi_taken = $&taken
  setplot const
  destroy all
  let good = ($lo_taken ne dir) and ($hi_taken eq dir)

  let step = 0
  while (step < 12) and good
    let mid = (lo + hi)/2
    alterparam delay = $&mid
    reset
    tran 1p 8n
    meas tran q_end find v(q) at=7.9n > /dev/null
    let taken = (q_end gt v(vdd)[0]/2)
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

* offset at the pins, from a run at the flip point
  alterparam delay = $&lo
  reset
  tran 1p 8n
  let half = v(vdd)[0]/2
  let low = v(vdd)[0]/10
  let high = v(vdd)[0]*0.9
  let t_clk = -1
  let t_d = -1
  let t_d10 = -1
  let t_d90 = -1
  meas tran t_clk when v(clk)=half rise=2 > /dev/null
  if dir eq 0
    meas tran t_d when v(d)=half rise=1 > /dev/null
    meas tran t_d10 when v(d)=$&low rise=1 > /dev/null
    meas tran t_d90 when v(d)=$&high rise=1 > /dev/null
  else
    meas tran t_d when v(d)=half fall=1 > /dev/null
    meas tran t_d10 when v(d)=$&low fall=1 > /dev/null
    meas tran t_d90 when v(d)=$&high fall=1 > /dev/null
  end
  let offset = (t_d - t_clk)*1e12
  let edge = abs(t_d90 - t_d10)*1e12
  set offset = $&offset
  set edge = $&edge
  setplot const
  destroy all
  let aperture[dir] = $offset
  let edge_ps[dir] = $edge
  let bracket_ok[dir] = good
  let dir = dir + 1
end

* clock-to-Q with D settled well before the edge
alterparam start = 0
alterparam delay = -1.5e-9
reset
tran 1p 8n
let half = v(vdd)[0]/2
let t_clk = -1
let t_q = -1
meas tran t_clk when v(clk)=half rise=2 > /dev/null
meas tran t_q when v(q)=half rise=1 > /dev/null
let clk_to_q = (t_q - t_clk)*1e12
if (t_q < t_clk) or (t_clk < 0)
  let clk_to_q = 9999
end
set clk_to_q = $&clk_to_q
setplot const
destroy all

let aperture_rise_ps = aperture[0]
let aperture_fall_ps = aperture[1]
let aperture_asym_ps = aperture[0] - aperture[1]
if (bracket_ok[0] eq 0) or (bracket_ok[1] eq 0)
  let aperture_asym_ps = 9999
end
let clk_to_q_ps = $clk_to_q
let d_rise_ps = edge_ps[0]
let d_fall_ps = edge_ps[1]
echo "aperture_rise_ps = $&aperture_rise_ps"
echo "aperture_fall_ps = $&aperture_fall_ps"
echo "aperture_asym_ps = $&aperture_asym_ps"
echo "clk_to_q_ps = $&clk_to_q_ps"
echo "d_rise_ps = $&d_rise_ps"
echo "d_fall_ps = $&d_fall_ps"
.endc

.end
