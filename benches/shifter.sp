ROWEL level shifter: switching, delay, skew and idle current with control-line loads

.include ../cells/rowel_shifter.spice

* supplies
vsup  vdd      0 {vdd}
vcore vdd_core 0 {vdd_core}

* 1.2 V logic driver, 1 ns edges through 1 kohm
vdrive drive 0 pulse(0 {vdd_core} 2u 1n 1n 1.999u 4u)
rdrive drive a 1k

xdut a y y_b vdd vdd_core 0 rowel_shifter

* one 256-row control line on each output
cy  y   0 1.5p
cyb y_b 0 1.5p

.control
set num_threads=1
tran 0.1n 8u 0 2n

* levels as shares of each supply
let sup  = v(vdd)[0]
let core = v(vdd_core)[0]
let an  = v(a)/core
let yn  = v(y)/sup
let ybn = v(y_b)/sup

* a rises at 2 us to warm up, falls at 4 us and rises again at 6 us
meas tran y_before_fall  find yn  at=4u    > /dev/null
meas tran y_after_fall   find yn  at=5.95u > /dev/null
meas tran yb_before_fall find ybn at=4u    > /dev/null
meas tran yb_after_fall  find ybn at=5.95u > /dev/null
meas tran y_before_rise  find yn  at=6u    > /dev/null
meas tran y_after_rise   find yn  at=7.95u > /dev/null
meas tran yb_before_rise find ybn at=6u    > /dev/null
meas tran yb_after_rise  find ybn at=7.95u > /dev/null

* full transitions within the phase
let count = 0
if y_before_rise lt 0.1 and y_after_rise gt 0.9
  let count = count + 1
end
if y_before_fall gt 0.9 and y_after_fall lt 0.1
  let count = count + 1
end
if yb_before_rise gt 0.9 and yb_after_rise lt 0.1
  let count = count + 1
end
if yb_before_fall lt 0.1 and yb_after_fall gt 0.9
  let count = count + 1
end
echo "transitions = $&count"

* Crossings are measured only when all four transitions were seen, so every
* level below is certain to be crossed. Otherwise timing reports the whole phase.
let delay_max = 2000
let skew_max = 2000
if count eq 4
  meas tran t_a_fall  when an=0.5  fall=1 td=4u > /dev/null
  meas tran t_y_fall  when yn=0.5  fall=1 td=4u > /dev/null
  meas tran t_yb_rise when ybn=0.5 rise=1 td=4u > /dev/null
  meas tran t_a_rise  when an=0.5  rise=1 td=6u > /dev/null
  meas tran t_y_rise  when yn=0.5  rise=1 td=6u > /dev/null
  meas tran t_yb_fall when ybn=0.5 fall=1 td=6u > /dev/null
  let delay_y_rise  = (t_y_rise - t_a_rise)*1e9
  let delay_y_fall  = (t_y_fall - t_a_fall)*1e9
  let delay_yb_rise = (t_yb_rise - t_a_fall)*1e9
  let delay_yb_fall = (t_yb_fall - t_a_rise)*1e9
  let skew_a_rise = (t_y_rise - t_yb_fall)*1e9
  let skew_a_fall = (t_y_fall - t_yb_rise)*1e9
  let delay_max = max(max(delay_y_rise, delay_y_fall), max(delay_yb_rise, delay_yb_fall))
  let skew_max = max(abs(skew_a_rise), abs(skew_a_fall))
  echo "delay_y_rise_ns = $&delay_y_rise"
  echo "delay_y_fall_ns = $&delay_y_fall"
  echo "delay_yb_rise_ns = $&delay_yb_rise"
  echo "delay_yb_fall_ns = $&delay_yb_fall"
  echo "skew_a_rise_ns = $&skew_a_rise"
  echo "skew_a_fall_ns = $&skew_a_fall"

  * 10% to 90% edges on the line loads
  meas tran t_y_r10  when yn=0.1  rise=1 td=6u > /dev/null
  meas tran t_y_r90  when yn=0.9  rise=1 td=6u > /dev/null
  meas tran t_y_f90  when yn=0.9  fall=1 td=4u > /dev/null
  meas tran t_y_f10  when yn=0.1  fall=1 td=4u > /dev/null
  meas tran t_yb_r10 when ybn=0.1 rise=1 td=4u > /dev/null
  meas tran t_yb_r90 when ybn=0.9 rise=1 td=4u > /dev/null
  meas tran t_yb_f90 when ybn=0.9 fall=1 td=6u > /dev/null
  meas tran t_yb_f10 when ybn=0.1 fall=1 td=6u > /dev/null
  let edge_rise = max(t_y_r90 - t_y_r10, t_yb_r90 - t_yb_r10)*1e9
  let edge_fall = max(t_y_f10 - t_y_f90, t_yb_f10 - t_yb_f90)*1e9
  echo "edge_rise_ns = $&edge_rise"
  echo "edge_fall_ns = $&edge_fall"
end
echo "delay_max_ns = $&delay_max"
echo "skew_max_ns = $&skew_max"

* lowest level on either latch node
meas tran n1_min min v(xdut.n1) > /dev/null
meas tran n2_min min v(xdut.n2) > /dev/null
let latch_min = min(n1_min, n2_min)
echo "latch_min_v = $&latch_min"

* idle supply current late in each phase
meas tran i_low  avg i(vsup) from=5.5u to=5.95u > /dev/null
meas tran i_high avg i(vsup) from=7.5u to=7.95u > /dev/null
let static_na = max(abs(i_low), abs(i_high))*1e9
echo "static_current_na = $&static_na"
.endc

.end
