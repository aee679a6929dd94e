ROWEL bias settle: OTA bias lines of a 256-row column after each BOOST edge, code x1

* No first Newton pass at the operating point: with the switched bias generator
* the full Newton pass ends on a bad pivot and ngspice falls back to its transient
* operating point
.options noopiter

.include benches/bias_line_load.spice

VDD vdd 0 {vdd}
VCORE vdd_core 0 {vdd_core}
IREF vdd iref 1u
VREF vref_src 0 1.45
RREF vref_src vref 1k
CLINE_VREF vref 0 1.5p
VX x_src 0 0
RX x_src xcode 1k

* BOOST from the logic, high from 20 us to 80 us, through its shifter and wire
VBOOST boost_src 0 pwl(0 0 20u 0 20.005u {vdd_core} 80u {vdd_core} 80.005u 0)
RBOOST boost_src boost_l 1k
XSHIFT boost_l boost boost_b vdd vdd_core 0 rowel_shifter
CBOOST boost 0 0.5p
CBOOST_B boost_b 0 0.5p

XBIAS iref xcode xcode boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias
XLOAD vref vbp vbpc vbnc vbn vdd 0 rowel_line_load

.control
set num_threads=1
save v(vbp) v(vbpc) v(vbnc) v(vbn)
tran 20n 140u 0 20n

* Each line's settling time is the last time it lies more than 1 mV from
* its level 58 us after the edge, counted from the edge.
setplot const
let rise_us = 0
let fall_us = 0
let edge = 0
let finish = 0
let last = 0
let level = 0
let n = 0
setplot tran1
foreach line vbp vbpc vbnc vbn
  foreach edge_us 20 80
    let const.edge = $edge_us*1e-6
    let const.finish = const.edge + 58e-6
    meas tran line_end find v($line) at=$&const.finish
    let const.level = line_end
    let const.last = const.edge
    let const.n = length(time) - 1
    while const.n gt 0
      if time[const.n] le const.finish
        if time[const.n] le const.edge
          break
        end
        if abs(v($line)[const.n] - const.level) gt 1e-3
          let const.last = time[const.n]
          break
        end
      end
      let const.n = const.n - 1
    end
    let settle = (const.last - const.edge)*1e6
    echo $line edge $edge_us us settles in $&settle us
    if $edge_us eq 20
      if settle gt const.rise_us
        let const.rise_us = settle
      end
    else
      if settle gt const.fall_us
        let const.fall_us = settle
      end
    end
  end
end
echo settle_rise_us = $&const.rise_us
echo settle_fall_us = $&const.fall_us
.endc
.end
