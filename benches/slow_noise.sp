* slow_noise.sp  slow ring starver current noise

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------

vdd      vdd      0  {vdd}
iref     vdd      ibias  dc 10u ac 1
xbias    vdd 0 ibias vdd vbn vbp     bias

* ----------------------------------------------------------------------------
* Starvers
* ----------------------------------------------------------------------------

* drains held at VDD/2
vmid     mid      0  {vdd/2}

* typed copy of the slow ring's NMOS starver (xm6 of slow_osc)
xmn      dn vbn 0 0  sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsn      mid      dn  0

* typed copy of the slow ring's PMOS starver (xm1 of slow_osc)
xmp      dp vbp vdd vdd  sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
vsp      dp       mid  0

* Noise output must be a voltage, so each drain current is read at 1 V/A.
hn       noise_n  0  vsn  1
hp       noise_p  0  vsp  1

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The default solver is kept for .noise, because KLU breaks it.

* Each spectrum is fitted as S_white + K/f through two points, the floor at
* 1 GHz and the value at 10 kHz. The floor must lie within 10% of the value
* at 316 MHz. It is not read at 100 MHz, where noise from the bias cell
* still adds 20 to 40% to the PMOS starver's spectrum. The kit's flicker
* falls as about 1/f^0.84, so K is read near the middle of the flicker
* region, and K/f departs from the spectrum by a factor of about two at
* 100 Hz and at 1 MHz.
.control
noise v(noise_n) iref dec 10 1 1g
noise v(noise_p) iref dec 10 1 1g
op

let idn = i(vsn)
let idp = i(vsp)
let freq = noise1.frequency
let sn = noise1.onoise_spectrum^2
let sp = noise3.onoise_spectrum^2

* sweep points
let top = length(freq) - 1
let k_low = -1
let k_mid = -1
let k = 0
while k <= top
  if freq[k] < 1.001e4
    let k_low = k
  end
  if freq[k] < 0.317*freq[top]
    let k_mid = k
  end
  let k = k + 1
end

* two-point fits
let idn_ua = 99
let idp_ua = 99
if idn > 0
  let idn_ua = idn*1e6
end
if idp > 0
  let idp_ua = idp*1e6
end
let white_n = 99
let white_p = 99
let flicker_n = 99
let flicker_p = 99
let corner_n_hz = 99
let corner_p_hz = 99
if (k_low > 0) and (k_mid > k_low)
  let f1 = freq[k_low]
  let f2 = freq[top]
  let kn = (sn[k_low] - sn[top])*f1*f2/(f2 - f1)
  let kp = (sp[k_low] - sp[top])*f1*f2/(f2 - f1)
  let wn = sn[top] - kn/f2
  let wp = sp[top] - kp/f2
  let flat_n = sn[k_mid]/sn[top]
  let flat_p = sp[k_mid]/sp[top]
  if (idn > 0) and (wn > 0) and (kn > 0) and (flat_n > 0.9) and (flat_n < 1.1)
    let white_n = wn/idn^2
    let flicker_n = kn/idn^2
    let corner_n_hz = kn/wn
  end
  if (idp > 0) and (wp > 0) and (kp > 0) and (flat_p > 0.9) and (flat_p < 1.1)
    let white_p = wp/idp^2
    let flicker_p = kp/idp^2
    let corner_p_hz = kp/wp
  end
end

echo "idn_ua = $&idn_ua"
echo "idp_ua = $&idp_ua"
echo "white_n = $&white_n"
echo "white_p = $&white_p"
echo "flicker_n = $&flicker_n"
echo "flicker_p = $&flicker_p"
echo "corner_n_hz = $&corner_n_hz"
echo "corner_p_hz = $&corner_p_hz"
.endc

.end
