ROWEL model block: CTIA drift with no photocurrent after a reset, detector at zero bias, 10 fF range

vsup vdd 0 {vdd}
iref vdd iref 1u
* BOOST held high, which gives the sample's own bias
vboost boost_drive 0 {vdd}
rboost boost_drive boost 1k
xbias iref 0 0 boost 0 vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias

* reset for the first 20 us, then integrating with the S/H open and the row off
vrst rst_drive 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
rrst rst_drive intrst 1k
vrstb rstb_drive 0 pwl(0 0 20u 0 20.01u {vdd})
rrstb rstb_drive intrst_b 1k
vsh sh_drive 0 0
rsh sh_drive sh 1k
vshb shb_drive 0 {vdd}
rshb shb_drive sh_b 1k
vsel sel_drive 0 0
vhrst hrst_drive 0 0
rhrst hrst_drive hrst 1k
vhr vhr_drive 0 1.45
rhr vhr_drive vhr 1k
rsel sel_drive sel 1k
vrange range_drive 0 0
rrange range_drive range5 1k

vref vref_drive 0 1.45
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k
cdet in vref 500f
rdet in vref 1.5T

xpix in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
xcol col out vbcol vbbuf vdd 0 rowel_column
cline col 0 1.3p
cout out 0 2p

.control
set num_threads=1
option numdgt=8
save v(xpix.ctia)
tran 1u 1020u
meas tran ctia_start_v find v(xpix.ctia) at=420u
meas tran ctia_end_v find v(xpix.ctia) at=1020u
let drift_v_per_s = (ctia_end_v - ctia_start_v)/600e-6
echo leakage_drift = $&drift_v_per_s
.endc
.end
