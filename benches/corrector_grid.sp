* corrector_grid.sp  settled corrector duty on a grid of codes

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The bias cell is enabled at the operating point. The ring drives the
* corrector for the first 80 ns, and a pulse source then takes over. Code 0
* is held until 240 ns, because the corrector's slow biases settle with a
* time constant of about 50 ns, both after the start and after the change of
* source. Codes 16 to 240 in steps of 16, and then 255, follow every 40 ns.
.options klu

* The charge tolerance is set far below its default, because the
* corrector's ramp nodes hold only a few fC and the step control would
* otherwise ignore them. With the default tolerances a duty moved by up to
* 0.1% between a 2.5 ps and a 10 ps step, and by up to 0.3% at 25 ps.
.options chgtol=1e-16 trtol=2

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

xbias    vdd 0 ibias vdd vbn vbp     bias
xfast    vdd 0 en vbn vbp ring       fast_osc

* The ring's period, duty and edges are measured while it drives the
* corrector. A pulse source with those figures then takes over, so that a
* settled duty repeats from period to period and the ring's numerical jitter
* does not reach the figures.
rring    ring     fast  1m
vpulse   pulse_src 0  pulse(0 {vdd} 0 50p 50p 2n 4n)
rpulse   pulse_src fast  1g

* ----------------------------------------------------------------------------
* Code from the logic
* ----------------------------------------------------------------------------

* Every bit has 80 ps edges and a 1.5 kOhm source.
vc0      c0_src  0  pwl(0n 0 840n 0 840.08n {vdd})
vc1      c1_src  0  pwl(0n 0 840n 0 840.08n {vdd})
vc2      c2_src  0  pwl(0n 0 840n 0 840.08n {vdd})
vc3      c3_src  0  pwl(0n 0 840n 0 840.08n {vdd})
vc4      c4_src  0  pwl(0n 0 240n 0 240.08n {vdd} 280n {vdd} 280.08n 0
+ 320n 0 320.08n {vdd} 360n {vdd} 360.08n 0 400n 0 400.08n {vdd}
+ 440n {vdd} 440.08n 0 480n 0 480.08n {vdd} 520n {vdd} 520.08n 0
+ 560n 0 560.08n {vdd} 600n {vdd} 600.08n 0 640n 0 640.08n {vdd}
+ 680n {vdd} 680.08n 0 720n 0 720.08n {vdd} 760n {vdd} 760.08n 0
+ 800n 0 800.08n {vdd})
vc5      c5_src  0  pwl(0n 0 280n 0 280.08n {vdd} 360n {vdd} 360.08n 0
+ 440n 0 440.08n {vdd} 520n {vdd} 520.08n 0 600n 0 600.08n {vdd}
+ 680n {vdd} 680.08n 0 760n 0 760.08n {vdd})
vc6      c6_src  0  pwl(0n 0 360n 0 360.08n {vdd} 520n {vdd} 520.08n 0
+ 680n 0 680.08n {vdd})
vc7      c7_src  0  pwl(0n 0 520n 0 520.08n {vdd})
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

* Sampler held in its tracking phase, as in the code sweep. A clock edge
* inside a measured period would move the output edges by several ps.
rslow    0        slow_in  1k
xslow1   slow_in  0 0 vdd vdd slow_n  sky130_fd_sc_hd__inv_2
xslow2   slow_n   0 0 vdd vdd slow    sky130_fd_sc_hd__inv_2
xsam     vdd 0 out slow q            sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

* monitor input, OPEN, DONE and HOLD held low
rclose   0        closed  1k
xsplit   vdd 0 out closed closed closed phase_h phase_l  splitter
cph      phase_h  0  3f
cpl      phase_l  0  3f
cwire    out      0  8f

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Crossings are taken at VDD/2. A failed measurement gives 99.
.control
let step = 25p

* ring period, duty and edges over four periods
let ra = -1
let rb = -1
let fa = -1
let ua = -1
let ub = -1
let wa = -1
let wb = -1
* ngspice reports the first stop as a convergence failure, a message left
* over from the gmin stepping of the operating point. The run goes on.
save v(fast) v(vdd) v(out)
stop when time > 80n
tran $&step 880n
meas tran vt avg v(vdd) from=40n to=80n > /dev/null
let lo = 0.1*vt
let mid = 0.5*vt
let hi = 0.9*vt
meas tran ra when v(fast)=mid rise=1 from=50n > /dev/null
meas tran rb when v(fast)=mid rise=5 from=50n > /dev/null
meas tran fa when v(fast)=mid fall=1 from=$&ra > /dev/null
let high = 0
let got = 0
let m = 0
while m < 4
  let r0 = -1
  let f0 = -1
  let r1 = -1
  let idx = m + 1
  meas tran r0 when v(fast)=mid rise=$&idx from=50n > /dev/null
  meas tran f0 when v(fast)=mid fall=1 from=$&r0 > /dev/null
  let idx = m + 2
  meas tran r1 when v(fast)=mid rise=$&idx from=50n > /dev/null
  if (r0 > 0) and (f0 > r0) and (r1 > f0)
    let high = high + (f0 - r0)
    let got = got + 1
  end
  let m = m + 1
end
let ta = ra - 150p
let tb = fa - 150p
meas tran ua when v(fast)=lo rise=1 from=$&ta > /dev/null
meas tran ub when v(fast)=hi rise=1 from=$&ta > /dev/null
meas tran wa when v(fast)=hi fall=1 from=$&tb > /dev/null
meas tran wb when v(fast)=lo fall=1 from=$&tb > /dev/null

let per = (rb - ra)/4
let trise = (ub - ua)/0.8
let tfall = (wb - wa)/0.8
let width = high/4 - (trise + tfall)/2
let ring_ok = (got eq 4) and (ra gt 0) and (rb gt ra) and (fa gt ra) and (ua gt 0) and (ub gt ua) and (wa gt 0) and (wb gt wa) and (width gt 0)
let period_ns = 99
let ring_duty_pct = 99
if ring_ok
  let period_ns = per*1e9
  let ring_duty_pct = 100*high/4/per
else
  let per = 4n
end

* The pulse source takes over within the same run, in the middle of a high
* phase and in step with the ring's measured edges. A second run would start
* the corrector's slow biases again from the operating point.
if ring_ok
  let delay = ra - trise/2
  let turns = ceil((81n - ra)/per)
  let t_switch = ra + turns*per + high/8
  alter @vpulse[pulse] = [ 0 $&vt $&delay $&trise $&tfall $&width $&per ]
  delete all
  stop when time > $&t_switch
  resume
  alter rring = 1e9
  alter rpulse = 1e-3
  alter @ven[pwl] = [ 0 0 1u 0 ]
  delete all
  resume
end

* Each code is read over its last four to six whole output periods, as many
* as fit in 20 ns, and only if the first and the last of them agree within
* 0.05%.
compose codes values 0 16 32 48 64 80 96 112 128 144 160 176 192 208 224 240 255
let edges = vector(18)*40n + 200n
let edges[0] = 0
let nper = floor(20n/per)
if nper < 4
  let nper = 4
end
if nper > 6
  let nper = 6
end
let edge_at = vector(7)
let duty = 0*vector(17) + 99
let k = 0
while k < 17
  let t0 = edges[k]
  let kn = k + 1
  let tn = edges[kn]
  let tw = tn - 3*per
  let rl = -1
  meas tran rl when v(out)=mid rise=last from=$&tw to=$&tn > /dev/null
  let ts = rl - (nper + 0.5)*per
  let m = 0
  while m <= nper
    let r0 = -1
    let idx = m + 1
    meas tran r0 when v(out)=mid rise=$&idx from=$&ts > /dev/null
    let edge_at[m] = r0
    let m = m + 1
  end
  let high = 0
  let first_pct = 0
  let last_pct = 0
  let bad = 1 - ring_ok
  let m = 0
  while m < nper
    let f0 = -1
    let r0 = edge_at[m]
    let mn = m + 1
    let r1 = edge_at[mn]
    meas tran f0 when v(out)=mid fall=1 from=$&r0 > /dev/null
    if (r0 > ts) and (f0 > r0) and (r1 > f0)
      let high = high + (f0 - r0)
      if m eq 0
        let first_pct = 100*(f0 - r0)/(r1 - r0)
      end
      let last_pct = 100*(f0 - r0)/(r1 - r0)
    else
      let bad = bad + 1
    end
    let m = m + 1
  end
  let first = edge_at[0]
  let last = edge_at[nper]
  if (rl < tw) or (abs(last - rl) > 0.25*per) or (first < t0) or (abs(last_pct - first_pct) > 0.05)
    let bad = bad + 1
  end
  if bad eq 0
    let duty[k] = 100*high/(last - first)
  end
  let code = codes[k]
  let value = duty[k]
  echo "grid $&code $&value"
  let k = k + 1
end

echo "period_ns = $&period_ns"
echo "ring_duty_pct = $&ring_duty_pct"
.endc

.end
