* corrector_settle.sp  corrector settling after code changes

.include ../spice/corrector.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Code 255 is held while the leg biases settle. From first on, the code
* changes every 50 ns, 2 ns after a slow clock rising edge as the calibrator
* gives it: 31, 32, 31, 63, 64, 127, 128, 127, 191 and 192.
.param first  = 372n

* ----------------------------------------------------------------------------
* Supplies, reference and enable
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
iref     vdd      ibias  10u

ven      en_src   0  pwl(0 0 5n 0 6n {vdd})
ren      en_src   en_in  1k
xen1     en_in    0 0 vdd vdd en_n   sky130_fd_sc_hd__inv_2
xen2     en_n     0 0 vdd vdd en     sky130_fd_sc_hd__inv_2

xbias    vdd 0 ibias en vbn vbp      bias
xfast    vdd 0 en vbn vbp fast       fast_osc

* ----------------------------------------------------------------------------
* Code from the logic
* ----------------------------------------------------------------------------

* Every bit has 80 ps edges and a 1.5 kOhm source.
vc0      c0_src  0  pwl(0n {vdd} 422n {vdd} 422.08n 0
+ 472n 0 472.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc1      c1_src  0  pwl(0n {vdd} 422n {vdd} 422.08n 0
+ 472n 0 472.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc2      c2_src  0  pwl(0n {vdd} 422n {vdd} 422.08n 0
+ 472n 0 472.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc3      c3_src  0  pwl(0n {vdd} 422n {vdd} 422.08n 0
+ 472n 0 472.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc4      c4_src  0  pwl(0n {vdd} 422n {vdd} 422.08n 0
+ 472n 0 472.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc5      c5_src  0  pwl(0n {vdd} 372n {vdd} 372.08n 0
+ 422n 0 422.08n {vdd} 472n {vdd} 472.08n 0
+ 522n 0 522.08n {vdd} 572n {vdd} 572.08n 0
+ 622n 0 622.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 822n {vdd} 822.08n 0 )
vc6      c6_src  0  pwl(0n {vdd} 372n {vdd} 372.08n 0
+ 572n 0 572.08n {vdd} 672n {vdd} 672.08n 0
+ 722n 0 722.08n {vdd} 772n {vdd} 772.08n 0
+ 822n 0 822.08n {vdd} 872n {vdd} 872.08n 0 )
vc7      c7_src  0  pwl(0n {vdd} 372n {vdd} 372.08n 0
+ 672n 0 672.08n {vdd} 722n {vdd} 722.08n 0
+ 772n 0 772.08n {vdd} )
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
vslow    slow_src 0  pulse(0 {vdd} 20n 100p 100p 25n 50n)
rslow    slow_src slow_in  1k
xslow1   slow_in  0 0 vdd vdd slow_n  sky130_fd_sc_hd__inv_2
xslow2   slow_n   0 0 vdd vdd slow    sky130_fd_sc_hd__inv_2
xsam     vdd 0 out slow q            sampler
xq       q        0 0 vdd vdd q_l    sky130_fd_sc_hd__inv_2

* monitor input, OPEN and DONE held low
rclose   0        closed  1k
xsplit   vdd 0 out closed closed phase_h phase_l  splitter
cph      phase_h  0  3f
cpl      phase_l  0  3f
cwire    out      0  8f

* A 25 ps step leaves a few picoseconds of numerical drift in the per-period
* edges, which reads as a slow settling tail, so this bench runs at 10 ps.
.save v(out)
.tran 10p {first+500n}

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* Per-period duty after each code change, against the mean of the last two
* periods before the slow clock falls 23 ns later. A failed measurement gives
* a failing figure.
.control
run
meas tran top max v(out) from=100n to=300n > /dev/null
let half = top/2
let first = 372n
let settle_ns = 0
let n = 0
while n < 10
  let tc = first + n*50n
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
