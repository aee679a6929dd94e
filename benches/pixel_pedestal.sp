ROWEL pixel pedestal: the pixel alone, CTIA output step across the fall of INTRST, 10 fF range

* supply and the bias generator's four OTA replicas, fed at code x1 from the
* bench, so that only the drawn pixel is simulated
vsup vdd 0 {vdd}
xrp vbp vbp vdd vdd sg13_hv_pmos w=6u l=4u      $ tail replica, as in rowel_bias
ibp vbp 0 1u
xrn vbn vbn 0 0 sg13_hv_nmos w=2.25u l=13.5u     $ sink replica
ibn vdd vbn 1u
xrnc vbnc vbnc 0 0 sg13_hv_nmos w=1u l=30u      $ NMOS cascode gate diode
ibnc vdd vbnc 0.5u
xrpc vbpc vbpc vdd vdd sg13_hv_pmos w=2u l=4u   $ PMOS cascode gate diode
ibpc vbpc 0 0.5u

* reference, test plate line and static controls through source resistance
vref vref_drive 0 1.45
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k
vsel sel_drive 0 0
rsel sel_drive sel 2k
csel sel 0 1.5p
vrange range_drive 0 0
rrange range_drive range5 1k
vhrst hrst_drive 0 0
rhrst hrst_drive hrst 1k
vhr vhr_drive 0 1.45
rhr vhr_drive vhr 1k
vsh sh_drive 0 0
rsh sh_drive sh 1k
csh sh 0 1.5p
vshb shb_drive 0 {vdd}
rshb shb_drive sh_b 1k
cshb sh_b 0 1.5p

* INTRST and its complement as the shifter drives them: 3 ns edges on the
* 1.5 pF control lines, reset from 5 us to 25 us
vrst rst_drive 0 pwl(0 0 5u 0 5.003u {vdd} 25u {vdd} 25.003u 0)
rrst rst_drive intrst 1k
crst intrst 0 1.5p
vrstb rstb_drive 0 pwl(0 {vdd} 5u {vdd} 5.003u 0 25u 0 25.003u {vdd})
rrstb rstb_drive intrst_b 1k
crstb intrst_b 0 1.5p

* detector at zero bias, no light, and the column line on the follower
cdet in vref 500f
rdet in vref 1.5T
ccol col 0 1.3p
xpix in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(in)=1.45 v(xpix.ctia)=1.45 v(xpix.hold)=1.45

.control
set num_threads=1
save v(xpix.ctia) v(intrst) v(vref)
tran 20n 35u

* the step is taken 10 us after INTRST falls, once the loop has settled
meas tran intrst_fall when v(intrst)=1.5 fall=1
meas tran ctia_reset_v find v(xpix.ctia) at=24.5u
meas tran ctia_open_v find v(xpix.ctia) at=35u
let pedestal_signed_mv = (ctia_open_v - ctia_reset_v)*1e3
let pedestal_mv = abs(pedestal_signed_mv)
print pedestal_signed_mv pedestal_mv
.endc
.end
