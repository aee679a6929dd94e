* Stimulus shared by the channel benches

* supplies
VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}

* 250 kHz clock with rising edges at multiples of 4 us
VCLK clk_src 0 pulse(0 {vdd_core} 0 5n 5n 1.995u 4u)
RCLK clk_src clk 1k

* INT rises 20 ns after the rising edge at 32 us, high for 40.5 clocks of a 215-clock frame
VINT int_src 0 pulse(0 {vdd_core} 32.02u 5n 5n 161.995u 860u)
RINT int_src int 1k

* RST_P released 22 us before the first INT rise
VRSTP rst_p_src 0 pwl(0 {vdd_core} 10u {vdd_core} 10.005u 0)
RRSTP rst_p_src rst_p 1k

* mode pins
VNDR ndr_src 0 {ndr*vdd_core}
RNDR ndr_src ndr 1k
VTEST test_src 0 {test*vdd_core}
RTEST test_src test 1k

* timing generator RTL
XLOGIC int clk rst_p ndr test intrst_l sh_l inj_l boost_l hrst_l vdd_core 0 rowel_timing_logic

* bias code and tester pins
VX2 x2_src 0 {(code == 2) ? vdd : 0}
RX2 x2_src x2 1k
VX4 x4_src 0 {(code == 4) ? vdd : 0}
RX4 x4_src x4 1k
VTESTH vtesth_src 0 2.4
RTESTH vtesth_src vtesth 1k
VTESTL vtestl_src 0 {vtestl}
RTESTL vtestl_src vtestl 1k
VREF vref_src 0 1.45
RREF vref_src vref 1k

* hold reset level, with the drains of 255 hold-reset switches and the wire
VHR vhr_src 0 1.45
RHR vhr_src vhr 1k
CLINE_VHR vhr 0 1.6p

* detector: 500 fF || 1.5 Tohm at zero bias, photocurrent out of the input node
.subckt rowel_detector in vref iph=0
CDET in vref 500f
RDET in vref 1.5T
IPH in 0 {iph}
.ends rowel_detector
