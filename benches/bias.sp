* bias.sp  bias levels and supply current with the starver loads
.include ../spice/corrector.spice

* -----------------------------------------------------------------------------
* Supplies: the bias cell on its own source, every starved block on another
* -----------------------------------------------------------------------------

vbias  vdd_bias 0 {vdd}
vload  vdd      0 {vdd}
vref   vdd_ref  0 {vdd}
iref   vdd_ref  ibias 10u

ven    en_src 0 pwl(0 0 10n {vdd})
ren    en_src en_in 1k
xen1   en_in 0 0 vdd vdd en_n sky130_fd_sc_hd__inv_2
xen2   en_n  0 0 vdd vdd en   sky130_fd_sc_hd__inv_2

xdut   vdd_bias 0 ibias en vbn vbp bias

* -----------------------------------------------------------------------------
* Starver loads: every block that VBN and VBP feed, running
* -----------------------------------------------------------------------------

xfast  vdd 0 en vbn vbp fast_raw                       fast_osc
xcorr  vdd 0 vbn vbp fast_raw 0 vdd vdd 0 0 vdd vdd 0 fast  corrector
xslow  vdd 0 en vbn vbp slow                           slow_osc
xmon   vdd 0 vbp fast slow 0 win_h win_l               monitor
xsam   vdd 0 fast slow bit                             sampler
cw_vbn vbn 0 10f
cw_vbp vbp 0 10f

.save v(vbn) v(vbp) v(ibias) i(vbias)

* -----------------------------------------------------------------------------
* Figures
* -----------------------------------------------------------------------------

.tran 0.1n 600n
.control
run
let vbn_v = -1
let vbp_v = -1
let idd_ua = 9999
let t_vbn_ns = 9999
meas tran vbn_v   avg v(vbn) from=500n to=600n > /dev/null
meas tran vbp_v   avg v(vbp) from=500n to=600n > /dev/null
meas tran v_ibias avg v(ibias) from=500n to=600n > /dev/null
meas tran i_bias  avg i(vbias) from=500n to=600n > /dev/null
meas tran t_vbn   when v(vbn)=0.5 cross=1 > /dev/null
let idd_ua = -i_bias*1e6
let t_vbn_ns = t_vbn*1e9
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "v_ibias = $&v_ibias"
echo "idd_ua = $&idd_ua"
echo "t_vbn_ns = $&t_vbn_ns"
.endc
.end
