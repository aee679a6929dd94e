ROWEL power: one channel over a frame, code x1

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
XDET in vref rowel_detector iph=5p
XPIX in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(in)=1.45 v(xpix.ctia)=1.45 v(xpix.hold)=1.45

* the row is selected for 2 us in each clock, as in readout
VSEL sel_drive 0 pulse(0 {vdd} 1u 20n 20n 1.96u 4u)
XROW sel_drive sel rowel_row_line

.control
set num_threads=1
save i(vdd) v(vdd) v(intrst)
tran 0.5u 900u

* one whole frame, from INT rise to INT rise; the 1.2 V logic is shared by the array and left out
meas tran supply_ua avg i(vdd) from=32u to=892u
let power_uw = -supply_ua*v(vdd)[0]*1e6
print power_uw
.endc
.end
