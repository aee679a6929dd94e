ROWEL frame: six pixels at 0 to 10 pA on one column, with the timing RTL, over a frame and its readout

.param code=1 ndr=0 test=0 vtestl=0.8
.include benches/rowel_timing_logic.spice
.include cells/rowel_channel.spice
.include benches/channel_stimulus.spice
.include benches/row_line.spice

* column periphery, reference current from the bench, 2 pF on the output
IREF vdd iref 1u
XCHAN intrst_l sh_l inj_l boost_l hrst_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

* pixels in the 10 fF range
VRANGE5 range5_src 0 0
RRANGE5 range5_src range5 1k
XDET1 in1 vref rowel_detector iph=0
XDET2 in2 vref rowel_detector iph=2p
XDET3 in3 vref rowel_detector iph=4p
XDET4 in4 vref rowel_detector iph=6p
XDET5 in5 vref rowel_detector iph=8p
XDET6 in6 vref rowel_detector iph=10p
XPIX1 in1 col vref vinj intrst intrst_b sh sh_b hrst vhr sel1 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX2 in2 col vref vinj intrst intrst_b sh sh_b hrst vhr sel2 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX3 in3 col vref vinj intrst intrst_b sh sh_b hrst vhr sel3 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX4 in4 col vref vinj intrst intrst_b sh sh_b hrst vhr sel4 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX5 in5 col vref vinj intrst intrst_b sh sh_b hrst vhr sel5 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX6 in6 col vref vinj intrst intrst_b sh sh_b hrst vhr sel6 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* The reset is open under RST_P at power-up, so the input, CTIA and hold nodes
* have no DC path and the operating point fails. We start them at VREF instead.
.ic v(in1)=1.45 v(xpix1.ctia)=1.45 v(xpix1.hold)=1.45
.ic v(in2)=1.45 v(xpix2.ctia)=1.45 v(xpix2.hold)=1.45
.ic v(in3)=1.45 v(xpix3.ctia)=1.45 v(xpix3.hold)=1.45
.ic v(in4)=1.45 v(xpix4.ctia)=1.45 v(xpix4.hold)=1.45
.ic v(in5)=1.45 v(xpix5.ctia)=1.45 v(xpix5.hold)=1.45
.ic v(in6)=1.45 v(xpix6.ctia)=1.45 v(xpix6.hold)=1.45

* row selects through their row lines, 2 us a row from 1000 us, after SH falls at 996 us
VSEL1 sel1_drive 0 pwl(0 0 1000.01u 0 1000.03u {vdd} 1001.97u {vdd} 1001.99u 0)
VSEL2 sel2_drive 0 pwl(0 0 1002.01u 0 1002.03u {vdd} 1003.97u {vdd} 1003.99u 0)
VSEL3 sel3_drive 0 pwl(0 0 1004.01u 0 1004.03u {vdd} 1005.97u {vdd} 1005.99u 0)
VSEL4 sel4_drive 0 pwl(0 0 1006.01u 0 1006.03u {vdd} 1007.97u {vdd} 1007.99u 0)
VSEL5 sel5_drive 0 pwl(0 0 1008.01u 0 1008.03u {vdd} 1009.97u {vdd} 1009.99u 0)
VSEL6 sel6_drive 0 pwl(0 0 1010.01u 0 1010.03u {vdd} 1011.97u {vdd} 1011.99u 0)
XROW1 sel1_drive sel1 rowel_row_line
XROW2 sel2_drive sel2 rowel_row_line
XROW3 sel3_drive sel3 rowel_row_line
XROW4 sel4_drive sel4 rowel_row_line
XROW5 sel5_drive sel5 rowel_row_line
XROW6 sel6_drive sel6 rowel_row_line

.control
set num_threads=1
save v(out) v(col) v(intrst) v(sh) v(xpix1.ctia) v(xpix6.ctia) v(xpix6.hold)
tran 0.2u 1012.5u

* each row read at the end of its 2 us slot
meas tran row1_v find v(out) at=1001.9u
meas tran row2_v find v(out) at=1003.9u
meas tran row3_v find v(out) at=1005.9u
meas tran row4_v find v(out) at=1007.9u
meas tran row5_v find v(out) at=1009.9u
meas tran row6_v find v(out) at=1011.9u

* frame timing as seen on the lines: integration window and hold margin
meas tran intrst_fall when v(intrst)=1.5 fall=1
meas tran sh_fall when v(sh)=1.5 fall=2
let integration_us = (sh_fall - intrst_fall)*1e6
print integration_us
meas tran ctia_full_v find v(xpix6.ctia) at=995u
.endc
.end
