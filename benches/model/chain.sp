ROWEL model block: DC transfer of the held level through pixel follower, select, column sink and buffer

.include cells/rowel_channel.spice
.include benches/row_line.spice

VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}
IREF vdd iref 1u
VREF vref_src 0 1.45
RREF vref_src vref 1k
VHR vhr_src 0 1.45
RHR vhr_src vhr 1k
VLOGIC idle_src 0 0
RLOGIC idle_src idle 1k
VRESET reset_src 0 {vdd_core}
RRESET reset_src reset 1k
VX x_src 0 0
RX x_src xcode 1k
XCHAN reset idle idle reset idle iref xcode xcode vref vref intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

VRANGE5 range5_src 0 0
RRANGE5 range5_src range5 1k
VSEL sel_drive 0 {vdd}
XROW sel_drive sel rowel_row_line
CDET in vref 500f
XPIX in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* reset closed, S/H open, the held level from a bench source
VHOLD xpix.hold 0 1.45

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
dc vhold 1.35 2.55 0.025
wrdata chain.txt v(col) v(out)
.endc
.end
