ROWEL bias generator: output currents into one load of each kind, codes x1, x2 and x4, and their change from 3.0 to 3.6 V

VDD vdd 0 {vdd}
IREF vdd iref 1u
VX2 x2_src 0 0
RX2 x2_src x2 1k
VX4 x4_src 0 0
RX4 x4_src x4 1k

* BOOST high: the currents are those of the high state
VBOOST boost_src 0 {vdd}
RBOOST boost_src boost 1k
VBOOSTB boostb_src 0 0
RBOOSTB boostb_src boost_b 1k
XBIAS iref x2 x4 boost boost_b vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias

* Loads copied from their blocks, drains held near their working levels. The
* OTA's tail and sinks are taken as one unit of their replica (6/4 um and
* 2.25/13.5 um at 1 uA), since the OTA sizes them as multiples of it. The PMOS
* loads' drains are held from vdd, so a supply step changes the generator
* alone.
XTAIL dtail vbp vdd vdd sg13_hv_pmos w=6u l=4u
VTAIL vdd dtail 0.7
XSINK dsink vbn 0 0 sg13_hv_nmos w=2.25u l=13.5u
VSINK dsink 0 0.8
XCOLS dcol vbcol 0 0 sg13_hv_nmos w=20u l=10u
VCOLS dcol 0 0.5
XBUFS dbuf vbbuf vdd vdd sg13_hv_pmos w=10u l=5u
VBUFS vdd dbuf 1.2

.control
set num_threads=1
set low_tag = _3v0_ua_x
set high_tag = _3v6_ua_x

* results are made in const, which outlives the operating-point plots
setplot const
let vdd_level = @vdd[dc]
let supply = 0
let tail = 0
let sink = 0
let column = 0
let buffer = 0
let vbpc_level = 0
let vbnc_level = 0

foreach code 1 2 4
  foreach step nominal low high
    strcmp not_nominal $step nominal
    strcmp not_low $step low
    if $not_nominal eq 0
      let const.supply = vdd_level
    else
      if $not_low eq 0
        let const.supply = 3.0
      else
        let const.supply = 3.6
      end
    end

    * code pins at the supply in use
    alter vdd dc = $&supply
    alter vboost dc = $&supply
    alter vx2 dc = 0
    alter vx4 dc = 0
    if $code eq 2
      alter vx2 dc = $&supply
    end
    if $code eq 4
      alter vx4 dc = $&supply
    end

    op
    let const.tail = abs(i(vtail))*1e6
    let const.sink = abs(i(vsink))*1e6
    let const.column = abs(i(vcols))*1e6
    let const.buffer = abs(i(vbufs))*1e6
    let const.vbpc_level = v(vbpc)
    let const.vbnc_level = v(vbnc)
    destroy all

    if $not_nominal eq 0
      echo tail_ua_x$code = $&tail
      echo sink_ua_x$code = $&sink
      echo column_ua_x$code = $&column
      echo buffer_ua_x$code = $&buffer
      echo vbpc_v_x$code = $&vbpc_level
      echo vbnc_v_x$code = $&vbnc_level
    else
      if $not_low eq 0
        echo tail$low_tag$code = $&tail
        echo sink$low_tag$code = $&sink
        echo column$low_tag$code = $&column
        echo buffer$low_tag$code = $&buffer
      else
        echo tail$high_tag$code = $&tail
        echo sink$high_tag$code = $&sink
        echo column$high_tag$code = $&column
        echo buffer$high_tag$code = $&buffer
      end
    end
  end
end
.endc
.end
