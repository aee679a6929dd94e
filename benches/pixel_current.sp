ROWEL pixel current: one pixel's supply current over a frame, code x1, 10 fF range at half scale

* The controls come from bench sources at the timing generator's edges, in
* clocks from INT's launching edge at 32 us + 860 us k, so that four frames
* run in two minutes. The logic bench checks the generator against the same
* edges. Frame 0 follows RST_P, so its release boost rises with INTRST. The
* others lead the INTRST fall by 4 clocks.

* Tighter tolerance than the project's 1e-4: after BOOST rises in a reset, the
* pixel's tail and folding nodes fall from near vdd while vbn settles, and at
* 1e-4 the time step collapsed there ("timestep too small") on the extracted
* pixel at tt
.options reltol=1e-5

.include cells/rowel_channel.spice
.include benches/row_line.spice

VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}
IREF vdd iref 1u
VREF vref_src 0 1.45
RREF vref_src vref 1k
VHR vhr_src 0 1.45
RHR vhr_src vhr 1k
CLINE_VHR vhr 0 1.6p
VTESTH vtesth_src 0 2.4
RTESTH vtesth_src vtesth 1k
VX x_src 0 0
RX x_src xcode 1k
VIDLE idle_src 0 0
RIDLE idle_src idle 1k

* HRST 12 to 12.5, SH 13 to 26, INTRST 33.5 to 41 clocks, BOOST 12 to 26.5
* and around the release
.param c=4u t0=32u t1={t0+215*c} t2={t0+430*c} t3={t0+645*c} e=3n
VSH_L sh_l_src 0 pwl(0 0
+ {t0+13*c} 0 {t0+13*c+e} {vdd_core} {t0+26*c} {vdd_core} {t0+26*c+e} 0
+ {t1+13*c} 0 {t1+13*c+e} {vdd_core} {t1+26*c} {vdd_core} {t1+26*c+e} 0
+ {t2+13*c} 0 {t2+13*c+e} {vdd_core} {t2+26*c} {vdd_core} {t2+26*c+e} 0
+ {t3+13*c} 0 {t3+13*c+e} {vdd_core} {t3+26*c} {vdd_core} {t3+26*c+e} 0)
VHRST_L hrst_l_src 0 pwl(0 0
+ {t0+12*c} 0 {t0+12*c+e} {vdd_core} {t0+12.5*c} {vdd_core} {t0+12.5*c+e} 0
+ {t1+12*c} 0 {t1+12*c+e} {vdd_core} {t1+12.5*c} {vdd_core} {t1+12.5*c+e} 0
+ {t2+12*c} 0 {t2+12*c+e} {vdd_core} {t2+12.5*c} {vdd_core} {t2+12.5*c+e} 0
+ {t3+12*c} 0 {t3+12*c+e} {vdd_core} {t3+12.5*c} {vdd_core} {t3+12.5*c+e} 0)
VRST_L intrst_l_src 0 pwl(0 0
+ {t0+33.5*c} 0 {t0+33.5*c+e} {vdd_core} {t0+41*c} {vdd_core} {t0+41*c+e} 0
+ {t1+33.5*c} 0 {t1+33.5*c+e} {vdd_core} {t1+41*c} {vdd_core} {t1+41*c+e} 0
+ {t2+33.5*c} 0 {t2+33.5*c+e} {vdd_core} {t2+41*c} {vdd_core} {t2+41*c+e} 0
+ {t3+33.5*c} 0 {t3+33.5*c+e} {vdd_core} {t3+41*c} {vdd_core} {t3+41*c+e} 0)
VBOOST_L boost_l_src 0 pwl(0 0
+ {t0+12*c} 0 {t0+12*c+e} {vdd_core} {t0+26.5*c} {vdd_core} {t0+26.5*c+e} 0
+ {t0+33.5*c} 0 {t0+33.5*c+e} {vdd_core} {t0+41.5*c} {vdd_core} {t0+41.5*c+e} 0
+ {t1+12*c} 0 {t1+12*c+e} {vdd_core} {t1+26.5*c} {vdd_core} {t1+26.5*c+e} 0
+ {t1+37*c} 0 {t1+37*c+e} {vdd_core} {t1+41.5*c} {vdd_core} {t1+41.5*c+e} 0
+ {t2+12*c} 0 {t2+12*c+e} {vdd_core} {t2+26.5*c} {vdd_core} {t2+26.5*c+e} 0
+ {t2+37*c} 0 {t2+37*c+e} {vdd_core} {t2+41.5*c} {vdd_core} {t2+41.5*c+e} 0
+ {t3+12*c} 0 {t3+12*c+e} {vdd_core} {t3+26.5*c} {vdd_core} {t3+26.5*c+e} 0
+ {t3+37*c} 0 {t3+37*c+e} {vdd_core} {t3+41.5*c} {vdd_core} {t3+41.5*c+e} 0)
RSH_L sh_l_src sh_l 1k
RHRST_L hrst_l_src hrst_l 1k
RRST_L intrst_l_src intrst_l 1k
RBOOST_L boost_l_src boost_l 1k

XCHAN intrst_l sh_l idle boost_l hrst_l iref xcode xcode vtesth vtesth intrst intrst_b sh sh_b hrst vinj
+ vbp vbpc vbnc vbn col out vdd vdd_core 0 rowel_channel
COUT out 0 2p

VRANGE5 range5_src 0 0
RRANGE5 range5_src range5 1k
CDET in vref 500f
RDET in vref 1.5T
IPH in 0 5p

* the pixel's own supply through an ammeter
VPIXEL vdd vdd_pixel 0
XPIX in col vref vinj intrst intrst_b sh sh_b hrst vhr sel range5 vbp vbpc vbnc vbn vdd_pixel 0 rowel_pixel
.ic v(in)=1.45 v(xpix.ctia)=1.45 v(xpix.hold)=1.45

* The pixel's row is read once a frame, for one 2 us row time after SH falls.
VSEL sel_drive 0 pulse(0 {vdd} 140.02u 20n 20n 1.96u 860u)
XROW sel_drive sel rowel_row_line

.control
set num_threads=1
save i(vpixel)
tran 1u 3472u

* frames from INT rise to INT rise: the first after RST_P, and the third of four
meas tran first_a avg i(vpixel) from=32u to=892u
meas tran steady_a avg i(vpixel) from=1752u to=2612u
let pixel_first_ua = first_a*1e6
let pixel_ua = steady_a*1e6
print pixel_ua pixel_first_ua
.endc
.end
