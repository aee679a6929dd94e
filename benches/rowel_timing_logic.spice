* Timing generator RTL (rtl/rowel_timing.sv) in d_cosim, for transistor benches

.subckt rowel_timing_logic int clk rst_p ndr test intrst sh inj boost hrst vdd_core vss

* Inputs
* One threshold at vdd_core/2 and no band between in_low and in_high, because
* the bridge passes a band as x and Verilog counts 0 to x and x to 1 as two
* clock edges.
ainputs [%vd(int vss) %vd(clk vss) %vd(rst_p vss) %vd(ndr vss) %vd(test vss)]
+ [int_d clk_d rst_p_d ndr_d test_d] timing_inputs
.model timing_inputs adc_bridge in_low={vdd_core/2} in_high={vdd_core/2}
+ rise_delay=1n fall_delay=1n

* RTL
* Vector nodes are listed top bit first, so INT is inputs[4] and INTRST is
* outputs[4].
atiming [int_d clk_d rst_p_d ndr_d test_d] [intrst_d sh_d inj_d boost_d hrst_d] timing_rtl
.model timing_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rowel_timing_cosim"]

* Outputs
* 3 ns edges and 3 kohm stand for a small 1.2 V gate driving the line. The
* levels come from the vdd_core parameter, so the vdd_core port draws no current.
aoutputs [intrst_d sh_d inj_d boost_d hrst_d] [%vd(intrst_drive vss) %vd(sh_drive vss)
+ %vd(inj_drive vss) %vd(boost_drive vss) %vd(hrst_drive vss)] timing_outputs
.model timing_outputs dac_bridge out_low=0 out_high={vdd_core} out_undef={vdd_core/2}
+ t_rise=3n t_fall=3n
rintrst intrst_drive intrst 3k
rsh sh_drive sh 3k
rinj inj_drive inj 3k
rboost boost_drive boost 3k
rhrst hrst_drive hrst 3k

.ends rowel_timing_logic
