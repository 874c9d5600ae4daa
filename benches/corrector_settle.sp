* corrector_settle.sp  corrector settling after code changes

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* The bias cell is enabled at the operating point, so the biases start
* settled and code 255 is held for 150 ns only. From 152 ns on, the code
* changes every 30 ns, 2 ns after a slow clock rising edge as the
* calibrator gives it: 31, 32, 31, 63, 64, 127, 128, 127, 191 and 192. The
* slow clock stays high for 25 ns of its 30 ns period, so every change sees
* the same slow edges as in a 50 ns cycle, the rising one 2 ns before it and
* the falling one 23 ns after it.
.options klu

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

* The ring drives the corrector in a first short run, which measures its
* period, duty and edges. The settling run then uses a pulse source with
* those figures, so a settled duty repeats exactly from period to period and
* the ring's cycle-to-cycle numerical jitter does not read as settling.
rring    ring     fast  1m
vpulse   pulse_src 0  pulse(0 {vdd} 0 50p 50p 2n 4n)
rpulse   pulse_src fast  1g

* ----------------------------------------------------------------------------
* Code from the logic
* ----------------------------------------------------------------------------

* Every bit has 80 ps edges and a 1.5 kOhm source.
vc0      c0_src  0  pwl(0n {vdd} 182n {vdd} 182.08n 0 212n 0 212.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc1      c1_src  0  pwl(0n {vdd} 182n {vdd} 182.08n 0 212n 0 212.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc2      c2_src  0  pwl(0n {vdd} 182n {vdd} 182.08n 0 212n 0 212.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc3      c3_src  0  pwl(0n {vdd} 182n {vdd} 182.08n 0 212n 0 212.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc4      c4_src  0  pwl(0n {vdd} 182n {vdd} 182.08n 0 212n 0 212.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc5      c5_src  0  pwl(0n {vdd} 152n {vdd} 152.08n 0 182n 0 182.08n {vdd}
+ 212n {vdd} 212.08n 0 242n 0 242.08n {vdd}
+ 272n {vdd} 272.08n 0 302n 0 302.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 422n {vdd} 422.08n 0 )
vc6      c6_src  0  pwl(0n {vdd} 152n {vdd} 152.08n 0 272n 0 272.08n {vdd}
+ 332n {vdd} 332.08n 0 362n 0 362.08n {vdd}
+ 392n {vdd} 392.08n 0 422n 0 422.08n {vdd} )
vc7      c7_src  0  pwl(0n {vdd} 152n {vdd} 152.08n 0 332n 0 332.08n {vdd}
+ 362n {vdd} 362.08n 0 392n 0 392.08n {vdd} )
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

* sampler on a 20 MHz clock
vslow    slow_src 0  pulse(0 {vdd} 0n 100p 100p 25n 30n)
rslow    slow_src slow_in  1k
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

* Per-period duty after each code change, against the mean of the last two
* periods before the slow clock falls 23 ns later. A failed measurement gives
* a failing figure.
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
save v(out)
tran 25p 452n
meas tran top max v(out) from=100n to=300n > /dev/null
let half = top/2
let first = 152n
let settle_ns = 0
let n = 0
while n < 10
  let tc = first + n*30n
  let tlim = tc + 23n
  let per = vector(8)
  let tper = vector(8)
  let m = 0
  let got = 0
  while m < 8
    let a0 = -1
    let a1 = -1
    let b0 = -1
    let idx = m + 1
    meas tran a0 when v(out)=half rise=$&idx from=$&tc > /dev/null
    let idx = m + 2
    meas tran a1 when v(out)=half rise=$&idx from=$&tc > /dev/null
    meas tran b0 when v(out)=half fall=1 from=$&a0 > /dev/null
    if (a0 > tc) and (a1 < tlim) and (b0 > a0) and (b0 < a1)
      let per[m] = 100*(b0 - a0)/(a1 - a0)
      let tper[m] = a1 - tc
      let got = got + 1
    end
    let m = m + 1
  end
  if got < 3
    let settle_ns = 99
  else
    let final = (per[got-1] + per[got-2])/2
    let m = 0
    while m < got
      if abs(per[m] - final) > 0.05
        let ts = tper[m]*1e9
        if ts > settle_ns
          let settle_ns = ts
        end
      end
      let m = m + 1
    end
  end
  echo "settling pair $&n: $&settle_ns"
  let n = n + 1
end

echo "settle_ns = $&settle_ns"
.endc

.end
