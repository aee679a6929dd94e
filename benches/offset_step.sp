ROWEL offset step: a dark sample after an integration in the low state against one in the high state, 5 fF range

* No first Newton pass at the operating point: with the switched bias generator
* the full Newton pass ends on a bad pivot and ngspice falls back to its transient
* operating point
.options noopiter

* Controls come from bench sources at the timing generator's edges (clocks
* from INT's launching edge at 10 us + 860 us k), through their shifters and
* lines, and the OTA lines carry the 255 other pixels. The integration that
* frame 1 samples runs with BOOST low, as every integration does. The one that
* frame 2 samples runs with BOOST held high from its release lead on, which
* leaves the OTA's state unchanged between release and sample. The difference
* of the two samples is the step that the state changes leave at the output.

.include benches/bias_line_load.spice
.include benches/row_line.spice

VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}
IREF vdd iref 1u
VREF vref_src 0 1.45
RREF vref_src vref 1k
CLINE_VREF vref 0 1.5p
VHR vhr_src 0 1.45
RHR vhr_src vhr 1k
CLINE_VHR vhr 0 1.6p
VINJ vinj_src 0 2.4
RINJ vinj_src vinj 1k
VX x_src 0 0
RX x_src xcode 1k
VRANGE5 range5_src 0 {vdd}
RRANGE5 range5_src range5 1k
VSEL sel_drive 0 0
XROW sel_drive sel rowel_row_line

* frame k: HRST 12 to 12.5, SH 13 to 26, INTRST 33.5 to 41 clocks, BOOST 12 to
* 26.5 and from 4 clocks before INTRST falls to 0.5 clock after
.param c=4u t0=10u t1={t0+215*c} t2={t0+430*c} e=3n
VSH_L sh_src 0 pwl(0 0 {t0+13*c} 0 {t0+13*c+e} {vdd_core} {t0+26*c} {vdd_core} {t0+26*c+e} 0
+ {t1+13*c} 0 {t1+13*c+e} {vdd_core} {t1+26*c} {vdd_core} {t1+26*c+e} 0
+ {t2+13*c} 0 {t2+13*c+e} {vdd_core} {t2+26*c} {vdd_core} {t2+26*c+e} 0)
VHRST_L hrst_src 0 pwl(0 0 {t0+12*c} 0 {t0+12*c+e} {vdd_core} {t0+12.5*c} {vdd_core} {t0+12.5*c+e} 0
+ {t1+12*c} 0 {t1+12*c+e} {vdd_core} {t1+12.5*c} {vdd_core} {t1+12.5*c+e} 0
+ {t2+12*c} 0 {t2+12*c+e} {vdd_core} {t2+12.5*c} {vdd_core} {t2+12.5*c+e} 0)
VRST_L rst_src 0 pwl(0 0 {t0+33.5*c} 0 {t0+33.5*c+e} {vdd_core} {t0+41*c} {vdd_core} {t0+41*c+e} 0
+ {t1+33.5*c} 0 {t1+33.5*c+e} {vdd_core} {t1+41*c} {vdd_core} {t1+41*c+e} 0)
VBOOST_L boost_src 0 pwl(0 0 {t0+12*c} 0 {t0+12*c+e} {vdd_core} {t0+26.5*c} {vdd_core} {t0+26.5*c+e} 0
+ {t0+37*c} 0 {t0+37*c+e} {vdd_core} {t0+41.5*c} {vdd_core} {t0+41.5*c+e} 0
+ {t1+12*c} 0 {t1+12*c+e} {vdd_core} {t1+26.5*c} {vdd_core} {t1+26.5*c+e} 0
+ {t1+37*c} 0 {t1+37*c+e} {vdd_core} {t2+26.5*c} {vdd_core} {t2+26.5*c+e} 0)
RSH_L sh_src sh_l 1k
RHRST_L hrst_src hrst_l 1k
RRST_L rst_src intrst_l 1k
RBOOST_L boost_src boost_l 1k

* shifters, lines and generator, wired as in rowel_channel
XSHIFT_RST intrst_l intrst intrst_b vdd vdd_core 0 rowel_shifter
XSHIFT_SH sh_l sh sh_b vdd vdd_core 0 rowel_shifter
XSHIFT_HRST hrst_l hrst hrst_b vdd vdd_core 0 rowel_shifter
XSHIFT_BOOST boost_l boost boost_b vdd vdd_core 0 rowel_shifter
CLINE_INTRST intrst 0 1.5p
CLINE_INTRST_B intrst_b 0 1.5p
CLINE_SH sh 0 1.5p
CLINE_SH_B sh_b 0 1.5p
CLINE_HRST hrst 0 1.5p
CLINE_HRST_B hrst_b 0 0.1p
CLINE_BOOST boost 0 0.5p
CLINE_BOOST_B boost_b 0 0.5p
XBIAS iref xcode xcode boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias
XLOAD vref vbp vbpc vbnc vbn vdd 0 rowel_line_load

* dark pixel on its column line
CDET in vref 500f
RDET in vref 1.5T
CCOL col 0 1.3p
XPIX in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel
.ic v(in)=1.45 v(xpix.ctia)=1.45 v(xpix.hold)=1.45

.control
set num_threads=1
save v(xpix.hold) v(xpix.ctia)
tran 0.5u 1880u

* samples 4 us after SH falls in frames 1 and 2, and the CTIA output just
* after the first release and late in the low state
meas tran sample_low find v(xpix.hold) at=978u
meas tran sample_high find v(xpix.hold) at=1838u
meas tran ctia_release find v(xpix.ctia) at=175.5u
meas tran ctia_low find v(xpix.ctia) at=850u
let offset_step_signed_mv = 1000*(sample_low - sample_high)
let offset_step_mv = abs(offset_step_signed_mv)
let low_state_shift_mv = 1000*(ctia_low - ctia_release)
print offset_step_signed_mv offset_step_mv low_state_shift_mv
.endc
.end
