ROWEL leakage: CTIA drift under NDR with no photocurrent, detector at zero bias, 10 fF range

.param code=1 ndr=1 test=0 vtestl=0.8
.include benches/rowel_timing_logic.spice
.include cells/rowel_channel.spice
.include benches/channel_stimulus.spice
.include benches/row_line.spice

IREF vdd iref 1u
XCHAN intrst_l sh_l inj_l boost_l hrst_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

VRANGE5 range5_src 0 0
RRANGE5 range5_src range5 1k
VSEL sel_drive 0 0
XROW sel_drive sel rowel_row_line
XDET in vref rowel_detector iph=0
XPIX in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(in)=1.45 v(xpix.ctia)=1.45 v(xpix.hold)=1.45

.control
set num_threads=1
save v(xpix.ctia) v(intrst)
tran 0.5u 1700u

* NDR is held, so only the first frame resets (INTRST falls at 196 us). The slope
* is taken in the second frame from 1100 us to 1700 us, in the low state that
* integrates, once the bias lines have settled from BOOST's fall at 998 us.
meas tran intrst_max_v max v(intrst) from=860u to=1700u
meas tran ctia_start_v find v(xpix.ctia) at=1100u
meas tran ctia_end_v find v(xpix.ctia) at=1700u
let leakage_signed_pa = 10e-15*(ctia_end_v - ctia_start_v)/600e-6*1e12
let leakage_pa = abs(leakage_signed_pa)

* a reset in the second frame would spoil the slope, so the figure is left out
if intrst_max_v < 1.5
  print leakage_signed_pa leakage_pa
else
  echo "leakage void: INTRST rose in the second frame under NDR"
end
.endc
.end
