* corrector.sp  corrector duty over all codes and supply

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The bias cell is enabled at the operating point, so its outputs and the
* corrector's own biases start settled and code 0 is held only until start.
* From start on, the code counts up 1 ns after every third falling edge of
* the fast signal and stops at 255. Each code is measured over its second
* full output period, which ends about 1.5 ns plus two fast periods after the
* code edge, later than the settling time at every corner. Code 128 follows, then
* the supply steps 50 mV up and down.
.options klu
.param start  = 120n

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

bvdd     vdd      0  v = {vdd} + 0.05*v(supply_up)/{vdd} - 0.1*v(supply_down)/{vdd}
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

xbias    vdd 0 ibias vdd vbn vbp     bias
xfast    vdd 0 en vbn vbp ring       fast_osc

* The ring drives the corrector in a first short run, which measures its
* period, duty and edges. The sweep then uses a pulse source with those
* figures and a 10 ps step. With the ring at a 25 ps step a single-period
* duty moved by up to 0.25% from numerical jitter alone, and with the pulse
* at 25 ps the edge times still fell on a grain of about 7 ps (0.15%).
rring    ring     fast  1m
vpulse   pulse_src 0  pulse(0 {vdd} 0 50p 50p 2n 4n)
rpulse   pulse_src fast  1g

* ----------------------------------------------------------------------------
* Code counter
* ----------------------------------------------------------------------------

.model edge_in   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1n fall_delay=1n
.model code_out  dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=1f
.model ramp_out  dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n input_load=1f
.model high      d_pullup   load=1f
.model low       d_pulldown load=1f
.model invert    d_inverter rise_delay=1p fall_delay=1p
.model gate      d_and      rise_delay=1p fall_delay=1p
.model divide    d_fdiv     div_factor=3 high_cycles=1 i_count=0 rise_delay=1p fall_delay=1p
.model toggle    d_tff      clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model hold      d_dff      clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p
.model after128  d_buffer   rise_delay=20n fall_delay=1p
.model after_up  d_buffer   rise_delay=50n fall_delay=1p
.model after_dn  d_buffer   rise_delay=100n fall_delay=1p
.model after_end d_buffer   rise_delay=180n fall_delay=1p

vrun     run      0  pwl(0 0 {start} 0 {start+10p} {vdd})
apu      one      high
apd      zero     low
abfast   [fast run] [fast_d run_d]  edge_in
afastn   fast_d   fast_n  invert

* run is taken on a falling fast edge, so the first code edge is one as well
async    run_d fast_n zero zero      run_sync run_n  hold
agate    [fast_n run_sync counting] tick_in  gate
adiv     tick_in  tick  divide

at0      one tick zero clear         q0 q0n  toggle
at1      one q0n  zero clear         q1 q1n  toggle
at2      one q1n  zero clear         q2 q2n  toggle
at3      one q2n  zero clear         q3 q3n  toggle
at4      one q3n  zero clear         q4 q4n  toggle
at5      one q4n  zero clear         q5 q5n  toggle
at6      one q5n  zero clear         q6 q6n  toggle
at7      one q6n  clear zero         q7 q7n  toggle

* Code 255 stops the count, bits 0 to 6 are cleared and bit 7 set 20 ns
* later for code 128, and the supply steps follow.
aall     [q0 q1 q2 q3 q4 q5 q6 q7] full  gate
adone    one full zero zero          done counting  hold
aclear   done     clear    after128
aup      done     up       after_up
adown    done     down     after_dn
aend     done     finish   after_end

acode    [q0 q1 q2 q3 q4 q5 q6 q7] [c0_src c1_src c2_src c3_src c4_src c5_src c6_src c7_src]  code_out
amark    [tick clear finish] [tick_a clear_a finish_a]  code_out
asupply  [up down] [supply_up supply_down]  ramp_out

* every bit drives through 1.5 kOhm as from the logic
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

* zero-volt source reads the corrector's own current
vcor     vdd      vdd_cor  0
xcor     vdd_cor 0 vbn vbp fast c7 c6 c5 c4 c3 c2 c1 c0 out  corrector

* Sampler held in its tracking phase. Its clock edges move the output edges
* by several picoseconds, which would read as steps where a slow edge falls
* inside a measured period.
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

* Each duty is taken at VDD/2 from the second to the third output rising edge
* after its code edge, and that period must end before the next code edge.
* A failed measurement gives a failing figure.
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
echo "pulse: period $&per, width $&width, rise $&trise, fall $&tfall"
alter @vpulse[pulse] = [ 0 $&vt 0 $&trise $&tfall $&width $&per ]
alter rring = 1e9
alter rpulse = 1e-3
alter @ven[pwl] = [ 0 0 1u 0 ]
save v(out) v(fast) i(vcor) v(tick_a) v(clear_a) v(finish_a)
stop when v(finish_a) > 0.5
tran 10p 5000n
let start = 120n
meas tran top max v(out) from=20n to=$&start > /dev/null
let half = top/2
let duty = vector(256)
let edge = vector(257)
let wait = vector(256)
let bad = 0

* code edges, code 0 one tick period before the first
let k = 1
while k < 256
  let tk = -1
  meas tran tk when v(tick_a)=half rise=$&k > /dev/null
  let edge[k] = tk
  let k = k + 1
end
let tc = -1
meas tran tc when v(clear_a)=half rise=1 > /dev/null
let edge[256] = tc
let edge[0] = 2*edge[1] - edge[2]

* code sweep
let k = 0
while k < 256
  let kn = k + 1
  let t0 = edge[k]
  let tn = edge[kn]
  let r0 = -1
  let r1 = -1
  let f0 = -1
  meas tran r0 when v(out)=half rise=2 from=$&t0 > /dev/null
  meas tran r1 when v(out)=half rise=3 from=$&t0 > /dev/null
  meas tran f0 when v(out)=half fall=1 from=$&r0 > /dev/null
  if (r0 < t0) or (r1 > tn) or (f0 < r0) or (f0 > r1)
    let bad = bad + 1
    let duty[k] = 0
    echo "unmeasured code $&k: r0 $&r0 r1 $&r1 f0 $&f0 t0 $&t0 tn $&tn"
  else
    let duty[k] = 100*(f0 - r0)/(r1 - r0)
    let wait[k] = r0 - t0
    if wait[k] < 6n
      let ws = wait[k]*1e9
      echo "short wait at code $&k: $&ws ns"
    end
  end
  let k = k + 1
end

let step = duty[1,255] - duty[0,254]
let duty_min_pct = duty[0]
let duty_max_pct = duty[255]
let step_max_pct = vecmax(abs(step))
let nonmonotonic = 255*mean(step lt 0)
let wait_min_ns = vecmin(wait)*1e9
let k = 0
while k < 255
  if abs(step[k]) > 0.12
    let kk = k + 1
    let sv = step[k]
    echo "large step to code $&kk: $&sv"
  end
  let k = k + 1
end
if bad > 0
  let duty_min_pct = 100
  let duty_max_pct = 0
  let step_max_pct = 100
  let nonmonotonic = 255
  let wait_min_ns = 0
end

* supply steps at code 128, 30 ns after each step, input pulse unchanged
let dsup = vector(3)
let j = 0
while j < 3
  let ts = tc + 20n + j*50n
  let a0 = -1
  let a1 = -1
  let a2 = -1
  let b0 = -1
  let b1 = -1
  meas tran a0 when v(out)=half rise=1 from=$&ts > /dev/null
  meas tran a1 when v(out)=half rise=2 from=$&ts > /dev/null
  meas tran a2 when v(out)=half rise=3 from=$&ts > /dev/null
  meas tran b0 when v(out)=half fall=1 from=$&a0 > /dev/null
  meas tran b1 when v(out)=half fall=2 from=$&a0 > /dev/null
  if (a0 > ts) and (a2 < ts + 30n) and (b0 > a0) and (b1 > a1)
    let dsup[j] = 100*((b0 - a0) + (b1 - a1))/(a2 - a0)
  else
    let dsup[j] = -100
  end
  let j = j + 1
end
let supply_sens_pct_per_100mv = abs(dsup[1] - dsup[2])
if (dsup[1] < 0) or (dsup[2] < 0)
  let supply_sens_pct_per_100mv = 99
end
let duty_mid_pct = dsup[0]

* ring frequency, and the corrector's power at code 128
let tp = tc + 10n
let tq = tc + 30n
let fr0 = -1
let fr1 = -1
meas tran fr0 when v(fast)=half rise=1 from=$&tc > /dev/null
meas tran fr1 when v(fast)=half rise=5 from=$&tc > /dev/null
let fast_mhz = 4/(fr1 - fr0)/1e6
meas tran i_cor avg i(vcor) from=$&tp to=$&tq > /dev/null
let corrector_uw = i_cor*top*1e6

echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "duty_mid_pct = $&duty_mid_pct"
echo "step_max_pct = $&step_max_pct"
echo "nonmonotonic = $&nonmonotonic"
echo "wait_min_ns = $&wait_min_ns"
echo "supply_sens_pct_per_100mv = $&supply_sens_pct_per_100mv"
echo "fast_mhz = $&fast_mhz"
echo "corrector_uw = $&corrector_uw"
.endc

.end
