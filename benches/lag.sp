ROWEL lag: ghost of the previous frame in the next sample, full scale to dark and dark to full

.param code=1 ndr=0 test=0 vtestl=0.8 range=10
.include benches/rowel_timing_logic.spice
.include cells/rowel_channel.spice
.include benches/channel_stimulus.spice
.include benches/row_line.spice

IREF vdd iref 1u
XCHAN intrst_l sh_l inj_l boost_l hrst_l iref x2 x4 vtestl vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

* range and full-scale current: 10 pA in the 10 fF range, 5 pA in the 5 fF range
.param full = {(range == 5) ? 5p : 10p}
VRANGE5 range5_src 0 {(range == 5) ? vdd : 0}
RRANGE5 range5_src range5 1k
VSEL sel_drive 0 0
XROW sel_drive sel rowel_row_line

* Integration 1 runs from 196 to 996 us and integration 2 from 1056 to 1856 us.
* The photocurrents change at 1020 us, while the second frame resets.
*   a: full then dark    b: dark then dark
*   c: dark then full    d: full then full
.subckt rowel_lag_detector in vref first=0 second=0
CDET in vref 500f
RDET in vref 1.5T
IPH in 0 pwl(0 {first} 1020u {first} 1021u {second})
.ends rowel_lag_detector
XDETA ina vref rowel_lag_detector first={full} second=0
XDETB inb vref rowel_lag_detector first=0 second=0
XDETC inc vref rowel_lag_detector first=0 second={full}
XDETD ind vref rowel_lag_detector first={full} second={full}
XPIXA ina col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIXB inb col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIXC inc col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
XPIXD ind col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* The hold reset dumps every hold of the column into its line. Pixel e is dark
* in both frames, as b is, but its line also carries the other 255 holds of a
* column that was at full scale in the first frame, while b's carries those
* of a dark column. Each set of 255 is one scaled S/H switch, hold capacitance
* and hold-reset switch, fed from its CTIAs as one source.
.subckt rowel_lag_column vhr hrst sh sh_b vdd vss level=1.45 first=1.45
VCTIA ctia_src vss pwl(0 {level} 900u {level} 901u {first} 1000u {first} 1001u {level})
RCTIA ctia_src ctia 10
XSN ctia sh hold vss sg13_hv_nmos w=153u l=0.6u ng=255
XSP ctia sh_b hold vdd sg13_hv_pmos w=153u l=0.5u ng=255
CHOLD hold vss 421p
XHR hold hrst vhr vss sg13_hv_nmos w=76.5u l=0.6u ng=255
.ends rowel_lag_column
XCOLUMN vhr hrst sh sh_b vdd 0 rowel_lag_column level=1.45 first=1.45
VHRE vhre_src 0 1.45
RHRE vhre_src vhre 1k
CLINE_VHRE vhre 0 1.6p
XCOLUMNE vhre hrst sh sh_b vdd 0 rowel_lag_column level=1.45 first=2.25
XDETE ine vref rowel_lag_detector first=0 second=0
XPIXE ine col vref vinj intrst intrst_b sh sh_b hrst vhre sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(ina)=1.45 v(xpixa.ctia)=1.45 v(xpixa.hold)=1.45
.ic v(inb)=1.45 v(xpixb.ctia)=1.45 v(xpixb.hold)=1.45
.ic v(inc)=1.45 v(xpixc.ctia)=1.45 v(xpixc.hold)=1.45
.ic v(ind)=1.45 v(xpixd.ctia)=1.45 v(xpixd.hold)=1.45
.ic v(ine)=1.45 v(xpixe.ctia)=1.45 v(xpixe.hold)=1.45 v(xcolumn.hold)=1.45 v(xcolumne.hold)=1.45

* The lag row is 0.05 %, about 0.4 mV on the hold node. Two pixels with the
* same history differ here by 0.1 to 0.2 mV of solver error after 800 us of
* integration, at reltol 1e-4 and at 1e-5 alike, so the figure resolves
* about 0.02 to 0.03 %.

.control
set num_threads=1
save v(xpixa.hold) v(xpixb.hold) v(xpixc.hold) v(xpixd.hold) v(xpixe.hold) v(sh)
tran 0.5u 1870u

* held samples after SH falls at 996 us and at 1856 us
meas tran sh_fall_1 when v(sh)=1.5 fall=2
meas tran sh_fall_2 when v(sh)=1.5 fall=3
meas tran a1 find v(xpixa.hold) at=1000u
meas tran b1 find v(xpixb.hold) at=1000u
meas tran c1 find v(xpixc.hold) at=1000u
meas tran d1 find v(xpixd.hold) at=1000u
meas tran a2 find v(xpixa.hold) at=1860u
meas tran b2 find v(xpixb.hold) at=1860u
meas tran c2 find v(xpixc.hold) at=1860u
meas tran d2 find v(xpixd.hold) at=1860u
meas tran e2 find v(xpixe.hold) at=1860u

* lag as a share of the previous frame's signal, positive for a ghost of it
let lag_to_dark_signed_pct = 100*(a2 - b2)/(a1 - b1)
let lag_to_full_signed_pct = 100*(d2 - c2)/(d1 - c1)
let lag_to_dark_pct = abs(lag_to_dark_signed_pct)
let lag_to_full_pct = abs(lag_to_full_signed_pct)
let lag_column_signed_pct = 100*(e2 - b2)/(a1 - b1)
let lag_column_pct = abs(lag_column_signed_pct)
let lag_column_mv = 1000*(e2 - b2)
let lag_pct = max(max(lag_to_dark_pct, lag_to_full_pct), lag_column_pct)
let signal_1_v = a1 - b1
print lag_to_dark_signed_pct lag_to_full_signed_pct lag_column_signed_pct lag_column_mv lag_pct signal_1_v
.endc
.end
