* bias.sp  bias levels and supply current

vdd  vdd 0 {vdd}
ven  en_src 0 pwl(0 0 10n {vdd})
ren  en_src en 1k
iref vdd ibias 10u
xdut vdd 0 ibias en vbn vbp bias
cvbn vbn 0 1f

.tran 1n 400n
.meas tran vbn_v   find v(vbn) at=390n
.meas tran vbp_v   find v(vbp) at=390n
.meas tran idd_ua  avg i(vdd) from=300n to=390n
.meas tran t_vbn   when v(vbn)=0.5 cross=1
.meas tran v_ibias find v(ibias) at=390n
.end
