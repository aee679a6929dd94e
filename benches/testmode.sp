ROWEL testmode: CTIA step from the test capacitor in each range, TEST set, no light

* No first Newton pass at the operating point: with the switched bias generator
* the full Newton pass ends on a bad pivot and ngspice falls back to its transient
* operating point, which stopped two of the 30 tt mismatch samples of this deck
.options noopiter

.param code=1 ndr=0 test=1 vtestl=0.8 readout=0
.include benches/rowel_timing_logic.spice
.include cells/rowel_channel.spice
.include benches/channel_stimulus.spice
.include benches/row_line.spice

* 10 fF channel: VTESTL at 0.8 V from the shared stimulus, a 1.6 V step
IREF10 vdd iref10 1u
XCHAN10 intrst_l sh_l inj_l boost_l hrst_l iref10 x2 x4 vtestl vtesth intrst10 intrst_b10 sh10 sh_b10 hrst10 vinj10
+ vbp10 vbpc10 vbnc10 vbn10 col10 out10 vdd vdd_core 0 rowel_channel
COUT10 out10 0 2p
VRANGE10 range10_src 0 0
RRANGE10 range10_src range10 1k
XDET10 in10 vref rowel_detector iph=0
XPIX10 in10 col10 vref vinj10 intrst10 intrst_b10 sh10 sh_b10 hrst10 vhr sel range10 vbp10 vbpc10 vbnc10 vbn10 vdd 0 rowel_pixel

* 5 fF channel: VTESTL at 1.6 V, a 0.8 V step
VTESTL5 vtestl5_src 0 1.6
RTESTL5 vtestl5_src vtestl5 1k
IREF5 vdd iref5 1u
XCHAN5 intrst_l sh_l inj_l boost_l hrst_l iref5 x2 x4 vtestl5 vtesth intrst5 intrst_b5 sh5 sh_b5 hrst5 vinj5
+ vbp5 vbpc5 vbnc5 vbn5 col5 out5 vdd vdd_core 0 rowel_channel
COUT5 out5 0 2p
VRANGE5 range5_src 0 {vdd}
RRANGE5 range5_src range5 1k
XDET5 in5 vref rowel_detector iph=0
XPIX5 in5 col5 vref vinj5 intrst5 intrst_b5 sh5 sh_b5 hrst5 vhr sel range5 vbp5 vbpc5 vbnc5 vbn5 vdd 0 rowel_pixel

* dark reference column: VTESTL tied to VTESTH, so its step is zero
IREFD vdd irefd 1u
XCHAND intrst_l sh_l inj_l boost_l hrst_l irefd x2 x4 vtesth vtesth intrstd intrst_bd shd sh_bd hrstd vinjd
+ vbpd vbpcd vbncd vbnd cold outd vdd vdd_core 0 rowel_channel
COUTD outd 0 2p
XDETD ind vref rowel_detector iph=0
XPIXD ind cold vref vinjd intrstd intrst_bd shd sh_bd hrstd vhr sel range10 vbpd vbpcd vbncd vbnd vdd 0 rowel_pixel

.ic v(in10)=1.45 v(xpix10.ctia)=1.45 v(xpix10.hold)=1.45
.ic v(in5)=1.45 v(xpix5.ctia)=1.45 v(xpix5.hold)=1.45
.ic v(ind)=1.45 v(xpixd.ctia)=1.45 v(xpixd.hold)=1.45

* With readout set, the run goes on to the sample at 996 us and reads all three
* columns, so that the step is seen at OUT as well.
VSEL sel_drive 0 pwl(0 0 1000.01u 0 1000.03u {vdd})
XROW sel_drive sel rowel_row_line
VREADOUT readout_flag 0 {readout}
.tran 0.1u {256u + 750u*readout}

.control
set num_threads=1
save v(xpix10.ctia) v(xpix5.ctia) v(vinj10) v(vinj5) v(vtesth) v(vtestl) v(vtestl5) v(readout_flag)
save v(out10) v(out5) v(outd) v(xpix10.hold) v(xpix5.hold) v(xpixd.hold)
run

* INTRST falls at 196 us and INJ rises 10 clocks later, at 236 us
meas tran vinj10_high find v(vinj10) at=235.5u
meas tran vinj10_low find v(vinj10) at=256u
meas tran vinj5_high find v(vinj5) at=235.5u
meas tran vinj5_low find v(vinj5) at=256u
meas tran ctia10_before find v(xpix10.ctia) at=235.5u
meas tran ctia10_after find v(xpix10.ctia) at=256u
meas tran ctia5_before find v(xpix5.ctia) at=235.5u
meas tran ctia5_after find v(xpix5.ctia) at=256u
meas tran pin_high find v(vtesth) at=256u
meas tran pin_low10 find v(vtestl) at=256u
meas tran pin_low5 find v(vtestl5) at=256u

* ideal step from the drawn capacitors and the tester pins
let ideal_10ff_v = 2.5e-15*(pin_high - pin_low10)/10e-15
let ideal_5ff_v = 2.5e-15*(pin_high - pin_low5)/5e-15
let step_10ff_v = ctia10_after - ctia10_before
let step_5ff_v = ctia5_after - ctia5_before
let error_10ff_signed_pct = 100*(step_10ff_v/ideal_10ff_v - 1)
let error_5ff_signed_pct = 100*(step_5ff_v/ideal_5ff_v - 1)
let error_10ff_pct = abs(error_10ff_signed_pct)
let error_5ff_pct = abs(error_5ff_signed_pct)
let plate_step_10ff_v = vinj10_high - vinj10_low
let plate_step_5ff_v = vinj5_high - vinj5_low
print step_10ff_v ideal_10ff_v plate_step_10ff_v error_10ff_signed_pct error_10ff_pct
print step_5ff_v ideal_5ff_v plate_step_5ff_v error_5ff_signed_pct error_5ff_pct

* test step at OUT against the chain gain (follower and column buffer)
if v(readout_flag)[0] > 0.5
  meas tran out10_v find v(out10) at=1005u
  meas tran out5_v find v(out5) at=1005u
  meas tran outd_v find v(outd) at=1005u
  meas tran hold10_v find v(xpix10.hold) at=1005u
  meas tran hold5_v find v(xpix5.hold) at=1005u
  meas tran holdd_v find v(xpixd.hold) at=1005u
  let out_step_10ff_v = out10_v - outd_v
  let out_step_5ff_v = out5_v - outd_v
  let out_gain_10ff = out_step_10ff_v/(hold10_v - holdd_v)
  let out_gain_5ff = out_step_5ff_v/(hold5_v - holdd_v)
  let out_gain_min = min(out_gain_10ff, out_gain_5ff)
  print out_step_10ff_v out_step_5ff_v out_gain_10ff out_gain_5ff out_gain_min
end
.endc
.end
