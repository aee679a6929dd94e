ROWEL pedestal: CTIA output step across the fall of INTRST, 10 fF range, no photocurrent

.param code=1 ndr=0 test=0 vtestl=0.8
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
save v(xpix.ctia) v(intrst) v(vref)
tran 0.1u 206u

* INTRST falls at 196 us, and BOOST falls half a clock later. The step is
* taken just before that, so that both levels come from the high state, as
* the release and the sample do.
meas tran intrst_fall when v(intrst)=1.5 fall=1
meas tran ctia_reset_v find v(xpix.ctia) at=195.5u
meas tran ctia_open_v find v(xpix.ctia) at=197.8u
let pedestal_signed_mv = (ctia_open_v - ctia_reset_v)*1e3
let pedestal_mv = abs(pedestal_signed_mv)
print pedestal_signed_mv pedestal_mv

* reset level against VREF, the OTA's offset under mismatch
meas tran vref_reset_v find v(vref) at=195.5u
let reset_offset_mv = (ctia_reset_v - vref_reset_v)*1e3
print reset_offset_mv
.endc
.end
