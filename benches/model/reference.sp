ROWEL model reference: 5 fF range, a dark pixel and one at 5 pA over a frame and its readout, on transistors

.param code=1 ndr=0 test=0 vtestl=0.8
.include benches/rowel_timing_logic.spice
.include cells/rowel_channel.spice
.include benches/channel_stimulus.spice
.include benches/row_line.spice

IREF vdd iref 1u
XCHAN intrst_l sh_l inj_l boost_l hrst_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

* pixels in the 5 fF range
VRANGE5 range5_src 0 {vdd}
RRANGE5 range5_src range5 1k
XDET1 in1 vref rowel_detector iph=0
XDET2 in2 vref rowel_detector iph=5p
XPIX1 in1 col vref vinj intrst intrst_b sh sh_b hrst vhr sel1 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX2 in2 col vref vinj intrst intrst_b sh sh_b hrst vhr sel2 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* The reset is open under RST_P at power-up, so these nodes start at VREF.
.ic v(in1)=1.45 v(xpix1.ctia)=1.45 v(xpix1.hold)=1.45
.ic v(in2)=1.45 v(xpix2.ctia)=1.45 v(xpix2.hold)=1.45

* rows read 2 us each after SH falls at 996 us
VSEL1 sel1_drive 0 pwl(0 0 1000.01u 0 1000.03u {vdd} 1001.97u {vdd} 1001.99u 0)
VSEL2 sel2_drive 0 pwl(0 0 1002.01u 0 1002.03u {vdd} 1003.97u {vdd} 1003.99u 0)
XROW1 sel1_drive sel1 rowel_row_line
XROW2 sel2_drive sel2 rowel_row_line

.control
set num_threads=1
save v(out) v(xpix1.ctia) v(xpix2.ctia) v(xpix1.hold) v(xpix2.hold)
tran 0.2u 1004.5u
meas tran dark_v find v(out) at=1001.9u
meas tran lit_v find v(out) at=1003.9u
meas tran ctia_lit_v find v(xpix2.ctia) at=995u
meas tran ctia_dark_v find v(xpix1.ctia) at=995u
meas tran hold_lit_v find v(xpix2.hold) at=999u
meas tran hold_dark_v find v(xpix1.hold) at=999u
let signal_v = lit_v - dark_v
print signal_v
.endc
.end
