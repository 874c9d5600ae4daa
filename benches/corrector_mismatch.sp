* corrector_mismatch.sp  corrector steps at the major code transitions

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

* The bias cell is enabled at the operating point, so code 31 is held for
* 120 ns only.
xbias    vdd 0 ibias vdd vbn vbp     bias
xfast    vdd 0 en vbn vbp ring       fast_osc

* The ring drives the corrector in a first short run, which measures its
* period, duty and edges. The code run then uses a pulse source with those
* figures, so the ring's cycle-to-cycle numerical jitter does not reach the
* steps.
rring    ring     fast  1m
vpulse   pulse_src 0  pulse(0 {vdd} 0 50p 50p 2n 4n)
rpulse   pulse_src fast  1g

* ----------------------------------------------------------------------------
* Code from the logic
* ----------------------------------------------------------------------------

* Codes 31, 32, 63, 64, 127, 128, 84, 85, 86 and 87 in turn. A code reached
* by a large jump is held 30 ns and its neighbour 24 ns, so both are read at
* least 10 ns after their edge. Edges are 80 ps behind 1.5 kOhm.
vc0      c0_src  0  pwl(0n {vdd} 120n {vdd} 120.08n 0 144n 0 144.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0 282n 0 282.08n {vdd} 306n {vdd} 306.08n 0 330n 0 330.08n {vdd})
vc1      c1_src  0  pwl(0n {vdd} 120n {vdd} 120.08n 0 144n 0 144.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0 306n 0 306.08n {vdd})
vc2      c2_src  0  pwl(0n {vdd} 120n {vdd} 120.08n 0 144n 0 144.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0 252n 0 252.08n {vdd})
vc3      c3_src  0  pwl(0n {vdd} 120n {vdd} 120.08n 0 144n 0 144.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0)
vc4      c4_src  0  pwl(0n {vdd} 120n {vdd} 120.08n 0 144n 0 144.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0 252n 0 252.08n {vdd})
vc5      c5_src  0  pwl(0n 0 120n 0 120.08n {vdd} 174n {vdd} 174.08n 0 198n 0 198.08n {vdd} 228n {vdd} 228.08n 0)
vc6      c6_src  0  pwl(0n 0 174n 0 174.08n {vdd} 228n {vdd} 228.08n 0 252n 0 252.08n {vdd})
vc7      c7_src  0  pwl(0n 0 228n 0 228.08n {vdd} 252n {vdd} 252.08n 0)
rc0      c0_src   c0  1.5k
rc1      c1_src   c1  1.5k
rc2      c2_src   c2  1.5k
rc3      c3_src   c3  1.5k
rc4      c4_src   c4  1.5k
rc5      c5_src   c5  1.5k
rc6      c6_src   c6  1.5k
rc7      c7_src   c7  1.5k

* ----------------------------------------------------------------------------
* Corrector and its loads
* ----------------------------------------------------------------------------

xcor     vdd 0 vbn vbp fast c7 c6 c5 c4 c3 c2 c1 c0 out  corrector

* sampler held in its tracking phase, as in the code sweep
rslow    0        slow_in  1k
xslow1   slow_in  0 0 vdd vdd slow_n  sky130_fd_sc_hd__inv_2
xslow2   slow_n   0 0 vdd vdd slow    sky130_fd_sc_hd__inv_2
xsam     vdd 0 out slow q            sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

rclose   0        closed  1k
xsplit   vdd 0 out closed closed closed phase_h phase_l  splitter
cph      phase_h  0  3f
cpl      phase_l  0  3f
cwire    out      0  8f

.options klu

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Each duty is the mean of the last two periods before its code ends.
.control
save v(fast) v(vdd)
tran 25p 120n
meas tran vt avg v(vdd) from=40n to=120n > /dev/null
let lo = 0.1*vt
let mid = 0.5*vt
let hi = 0.9*vt
meas tran ra when v(fast)=mid rise=1 from=50n > /dev/null
meas tran rb when v(fast)=mid rise=9 from=50n > /dev/null
meas tran fa when v(fast)=mid fall=1 from=$&ra > /dev/null
let ta = ra - 150p
let tb = fa - 150p
meas tran ua when v(fast)=lo rise=1 from=$&ta > /dev/null
meas tran ub when v(fast)=hi rise=1 from=$&ta > /dev/null
meas tran wa when v(fast)=hi fall=1 from=$&tb > /dev/null
meas tran wb when v(fast)=lo fall=1 from=$&tb > /dev/null
let per = (rb - ra)/8
let trise = (ub - ua)/0.8
let tfall = (wb - wa)/0.8
let width = fa - ra - (trise + tfall)/2
alter @vpulse[pulse] = [ 0 $&vt 0 $&trise $&tfall $&width $&per ]
alter rring = 1e9
alter rpulse = 1e-3
alter @ven[pwl] = [ 0 0 1u 0 ]
save v(out)
tran 25p 354n
meas tran top max v(out) from=20n to=120n > /dev/null
let half = top/2
compose ends values 120n 144n 174n 198n 228n 252n 282n 306n 330n 354n
let duty = vector(10)
let bad = 0
let k = 0
while k < 10
  let t0 = ends[k] - 14n
  let a0 = -1
  let a1 = -1
  let a2 = -1
  let b0 = -1
  let b1 = -1
  meas tran a0 when v(out)=half rise=1 from=$&t0 > /dev/null
  meas tran a1 when v(out)=half rise=2 from=$&t0 > /dev/null
  meas tran a2 when v(out)=half rise=3 from=$&t0 > /dev/null
  meas tran b0 when v(out)=half fall=1 from=$&a0 > /dev/null
  meas tran b1 when v(out)=half fall=2 from=$&a0 > /dev/null
  * A crossing in the time step that holds t0 is reported a little before it.
  if (a0 > t0 - 50p) and (a2 < ends[k]) and (b0 > a0) and (b1 > a1)
    let duty[k] = 100*((b0 - a0) + (b1 - a1))/(a2 - a0)
  else
    let bad = bad + 1
  end
  let k = k + 1
end

compose steps values 0 0 0 0 0 0
let steps[0] = duty[1] - duty[0]
let steps[1] = duty[3] - duty[2]
let steps[2] = duty[5] - duty[4]
let steps[3] = duty[7] - duty[6]
let steps[4] = duty[8] - duty[7]
let steps[5] = duty[9] - duty[8]
let mismatch_step_pct = vecmax(abs(steps))
let min_step_pct = vecmin(steps)
if bad > 0
  let mismatch_step_pct = 100
  let min_step_pct = -100
end
let step_128_pct = steps[2]
let duty_85_pct = duty[7]

echo "mismatch_step_pct = $&mismatch_step_pct"
echo "min_step_pct = $&min_step_pct"
echo "step_128_pct = $&step_128_pct"
echo "duty_85_pct = $&duty_85_pct"
.endc

.end
