ROWEL bias generator: output currents into one load of each kind, codes x1, x2 and x4

VDD vdd 0 {vdd}
IREF vdd iref 1u
VX2 x2_src 0 0
RX2 x2_src x2 1k
VX4 x4_src 0 0
RX4 x4_src x4 1k

XBIAS iref x2 x4 vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias

* loads copied from their blocks, drains held near their working levels
XTAIL dtail vbp vdd vdd sg13_hv_pmos w=6u l=4u
VTAIL vdd dtail 0.7
XSINK dsink vbn 0 0 sg13_hv_nmos w=3u l=18u
VSINK dsink 0 0.8
XCOLS dcol vbcol 0 0 sg13_hv_nmos w=20u l=10u
VCOLS dcol 0 0.5
XBUFS dbuf vbbuf vdd vdd sg13_hv_pmos w=10u l=5u
VBUFS dbuf 0 {vdd - 1.2}

.control
set num_threads=1
foreach code 1 2 4
  if $code = 2
    alter vx2 dc = $&vdd
  end
  if $code = 4
    alter vx2 dc = 0
    alter vx4 dc = $&vdd
  end
  op
  let tail = abs(i(vtail))*1e6
  let sink = abs(i(vsink))*1e6
  let column = abs(i(vcols))*1e6
  let buffer = abs(i(vbufs))*1e6
  echo tail_ua_x$code = $&tail
  echo sink_ua_x$code = $&sink
  echo column_ua_x$code = $&column
  echo buffer_ua_x$code = $&buffer
  echo vbpc_v_x$code = $&v(vbpc)
  echo vbnc_v_x$code = $&v(vbnc)
end
.endc
.end
