ROWEL settle: column output after a row change between a dark and a full-scale pixel, code x1

.include cells/rowel_channel.spice
.include benches/row_line.spice

VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}
IREF vdd iref 1u
VREF vref_src 0 1.45
RREF vref_src vref 1k
VHR vhr_src 0 1.45
RHR vhr_src vhr 1k

* controls idle: reset and S/H open, as during readout
VLOGIC idle_src 0 0
RLOGIC idle_src idle 1k
VBOOST boost_src 0 {vdd_core}
RBOOST boost_src boost_on 1k
VX x_src 0 0
RX x_src xcode 1k
XCHAN idle idle idle boost_on idle iref xcode xcode vref vref intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

* two rows holding a dark and a full-scale sample (0.8 V above the dark level)
VRANGE5 range5_src 0 0
RRANGE5 range5_src range5 1k
CDET1 in1 vref 500f
CDET2 in2 vref 500f
XPIX1 in1 col vref vinj intrst intrst_b sh sh_b hrst vhr sel1 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIX2 in2 col vref vinj intrst intrst_b sh sh_b hrst vhr sel2 range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(in1)=1.45 v(xpix1.ctia)=1.45 v(xpix1.hold)=1.45
.ic v(in2)=1.45 v(xpix2.ctia)=1.45 v(xpix2.hold)=2.25

* dark row, full-scale row, dark row, 10 us each so that the final value is plain
VSEL1 sel1_drive 0 pwl(0 {vdd} 9.99u {vdd} 10.01u 0 20u 0 20.02u {vdd})
VSEL2 sel2_drive 0 pwl(0 0 10.01u 0 10.03u {vdd} 19.99u {vdd} 20.01u 0)
XROW1 sel1_drive sel1 rowel_row_line
XROW2 sel2_drive sel2 rowel_row_line

.control
set num_threads=1
save v(out) v(sel1) v(sel2)
tran 1n 30u 0 5n
linearize v(out) v(sel1) v(sel2)
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(out) v(sel1) v(sel2)
.endc
.end
