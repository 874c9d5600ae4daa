* corrector.sp  corrector duty over all 256 codes

* ----------------------------------------------------------------------------
* Timing of the code sweep
* ----------------------------------------------------------------------------

* Code k is applied from settle + k*hold. Each hold covers one fast period of
* settling after the code edge and two measured periods at the slowest corner.
.param settle = 300n
.param hold   = 20n

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
vcor     vdd_cor  0  {vdd}
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

xbias    vdd 0 ibias en vbn vbp      bias
xfast    vdd 0 en vbn vbp fast       fast_osc

* ----------------------------------------------------------------------------
* Code counter
* ----------------------------------------------------------------------------

* Bit i is a square wave of period 2^(i+1)*hold, so the code counts up once
* per hold. Edges are 100 ps and every bit enters through 1 kOhm.
vc0      c0_src   0  pulse(0 {vdd} {settle+1*hold}   100p 100p {1*hold-100p}   {2*hold})
vc1      c1_src   0  pulse(0 {vdd} {settle+2*hold}   100p 100p {2*hold-100p}   {4*hold})
vc2      c2_src   0  pulse(0 {vdd} {settle+4*hold}   100p 100p {4*hold-100p}   {8*hold})
vc3      c3_src   0  pulse(0 {vdd} {settle+8*hold}   100p 100p {8*hold-100p}   {16*hold})
vc4      c4_src   0  pulse(0 {vdd} {settle+16*hold}  100p 100p {16*hold-100p}  {32*hold})
vc5      c5_src   0  pulse(0 {vdd} {settle+32*hold}  100p 100p {32*hold-100p}  {64*hold})
vc6      c6_src   0  pulse(0 {vdd} {settle+64*hold}  100p 100p {64*hold-100p}  {128*hold})
vc7      c7_src   0  pulse(0 {vdd} {settle+128*hold} 100p 100p {128*hold-100p} {256*hold})
rc0      c0_src   c0  1k
rc1      c1_src   c1  1k
rc2      c2_src   c2  1k
rc3      c3_src   c3  1k
rc4      c4_src   c4  1k
rc5      c5_src   c5  1k
rc6      c6_src   c6  1k
rc7      c7_src   c7  1k

* ----------------------------------------------------------------------------
* Corrector and its loads
* ----------------------------------------------------------------------------

xcor     vdd_cor 0 vbn vbp fast c7 c6 c5 c4 c3 c2 c1 c0 out  corrector

* sampler, clocked by a 20 MHz slow clock, with its logic bridge
vslow    slow_src 0  pulse(0 {vdd} 20n 100p 100p 25n 50n)
rslow    slow_src slow_in  1k
xslow1   slow_in  0 0 vdd vdd slow_n  sky130_fd_sc_hd__inv_2
xslow2   slow_n   0 0 vdd vdd slow    sky130_fd_sc_hd__inv_2
xsam     vdd 0 out slow q            sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

* Monitor inputs (splitter and window gate clock). Kit gates stand in for them,
* because the whole monitor would take this bench far past its CPU budget.
xmon1    out      0 0 vdd vdd mon1   sky130_fd_sc_hd__inv_1
xmon2    out      0 0 vdd vdd mon2   sky130_fd_sc_hd__inv_1
xmon3    out      0 0 vdd vdd mon3   sky130_fd_sc_hd__inv_1

.save v(out) v(fast) i(vcor)
.tran 20p {settle+257*hold}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The duty of code k is taken at VDD/2 between two rising edges of OUT two
* periods apart, the first one at least 3 ns after the code edge.
.control
run
meas tran supply max v(out) > /dev/null
let half = supply/2
let settle = 300n
let hold = 20n
let duty = vector(256)
let bad = 0

let k = 0
while k < 256
  let from = settle + k*hold + 3n
  let r0 = -1
  let r1 = -1
  let r2 = -1
  let f1 = -1
  let f2 = -1
  meas tran r0 when v(out)=half rise=1 from=$&from > /dev/null
  meas tran r1 when v(out)=half rise=2 from=$&from > /dev/null
  meas tran r2 when v(out)=half rise=3 from=$&from > /dev/null
  meas tran f1 when v(out)=half fall=1 from=$&r0 > /dev/null
  meas tran f2 when v(out)=half fall=2 from=$&r0 > /dev/null
  let span = r2 - r0
  if (r0 < from - 1n) or (r2 > settle + (k+1)*hold) or (f1 < r0) or (f2 < r1) or (span <= 0)
    let bad = bad + 1
    let duty[k] = 0
    echo "unmeasured code $&k: r0 $&r0 r2 $&r2 f1 $&f1 f2 $&f2"
  else
    let duty[k] = 100*((f1 - r0) + (f2 - r1))/span
  end
  let k = k + 1
end

let step = duty[1,255] - duty[0,254]
let duty_min_pct = duty[0]
let duty_max_pct = duty[255]
let duty_mid_pct = duty[75]
let step_max_pct = vecmax(abs(step))
let step_down_max_pct = -vecmin(step)
if step_down_max_pct < 0
  let step_down_max_pct = 0
end
let nonmonotonic_steps = 255*mean(step lt 0)
if bad > 0
  let duty_min_pct = 100
  let duty_max_pct = 0
  let step_max_pct = 100
end
let bad_codes = bad

* input duty and corrector power over the sweep
let t_end = settle + 256*hold
let fr0 = -1
let fr1 = -1
let ff0 = -1
meas tran fr0 when v(fast)=half rise=1 from=$&settle > /dev/null
meas tran fr1 when v(fast)=half rise=41 from=$&settle > /dev/null
meas tran ff0 when v(fast)=half fall=1 from=$&fr0 > /dev/null
let input_duty_pct = 100*(ff0 - fr0)/((fr1 - fr0)/40)
let fast_mhz = 40/(fr1 - fr0)/1e6
meas tran i_cor avg i(vcor) from=$&settle to=$&t_end > /dev/null
let corrector_uw = -i_cor*supply*1e6

echo "duty_min_pct = $&duty_min_pct"
echo "duty_mid_pct = $&duty_mid_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_down_max_pct = $&step_down_max_pct"
echo "nonmonotonic_steps = $&nonmonotonic_steps"
echo "bad_codes = $&bad_codes"
echo "input_duty_pct = $&input_duty_pct"
echo "fast_mhz = $&fast_mhz"
echo "corrector_uw = $&corrector_uw"
.endc

.end
