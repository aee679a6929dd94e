ROWEL CTIA loop phase margin, reset and integrate configurations, codes x1 x2 x4, BOOST high and low

.include benches/pixel_static.spice

* VREF carries the AC drive into the OTA's non-inverting input
vref vref_drive 0 dc 1.45 ac 1
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k

* The detector returns to its own copy of VREF, so that the drive reaches the
* input node through the loop only.
vdet det_drive 0 1.45
rdetsrc det_drive det_return 1k
cdet in det_return 500f
rdet in det_return 1.5T

* Bench-only DC paths, open above 10 Hz. With the reset open nothing else
* holds the OTA off the rails: lint ties the output to the input node across
* Cint, and lhold ties the hold node to the output while SH is open.
lint in xpix.ctia 1e15
lhold xpix.hold xpix.ctia 1e15

.control
set num_threads=1

set code_tag = _x
set under = _
set deg_tag = _deg
set khz_tag = _khz

* Every vector is made here while const is current, and later writes name
* const, so that the results outlive the analysis plots.
setplot const
let vdd_level = @vsup[dc]
let vref_level = 1.45
let op_limit = 0.01
let op_worst = vref_level
let pm = 0
let ugf = 0
let frac = 0
let n = 0
let npts = 0
let valid = 0
let pm_reset_worst = 1e3
let pm_integrate_worst = 1e3
let reset_valid = 1
let integrate_valid = 1

* BOOST low leaves the cascode lines where they are and takes the tail and
* sinks to 1/64, which is the state that integrates.
foreach state high low
 strcmp not_high $state high
 if $not_high eq 0
   alter vboost dc = $&vdd_level
   alter vboostb dc = 0
 else
   alter vboost dc = 0
   alter vboostb dc = $&vdd_level
 end
 foreach code 1 2 4
  if $code eq 1
    alter vx2 dc = 0
    alter vx4 dc = 0
  end
  if $code eq 2
    alter vx2 dc = $&vdd_level
    alter vx4 dc = 0
  end
  if $code eq 4
    alter vx2 dc = 0
    alter vx4 dc = $&vdd_level
  end

  foreach config reset integrate_open integrate_closed
    strcmp not_reset $config reset
    strcmp not_open $config integrate_open
    strcmp not_closed $config integrate_closed

    * reset: INTRST high, SH open as in the frame timing
    if $not_reset eq 0
      alter vrst dc = $&vdd_level
      alter vrstb dc = 0
      alter vsh dc = 0
      alter vshb dc = $&vdd_level
    end
    if $not_open eq 0
      alter vrst dc = 0
      alter vrstb dc = $&vdd_level
      alter vsh dc = 0
      alter vshb dc = $&vdd_level
    end
    if $not_closed eq 0
      alter vrst dc = 0
      alter vrstb dc = $&vdd_level
      alter vsh dc = $&vdd_level
      alter vshb dc = 0
    end

    * written so that a NaN output counts as off its level
    op
    let const.valid = 0
    if abs(v(xpix.ctia) - vref_level) le op_limit
      let const.valid = 1
    end
    if abs(v(xpix.ctia) - vref_level) gt abs(op_worst - vref_level)
      let const.op_worst = v(xpix.ctia)
    end
    destroy all

    * Loop gain from node voltages: with the drive on the non-inverting
    * input, T = v(in) / (v(vref) - v(in)). This is exact for an amplifier
    * that answers its differential input only. The OTA's tail node makes its
    * non-inverting path differ a little near crossover, and a true break of
    * the gate with a replica load read 1 to 2 degrees less at tt.
    ac dec 20 10 1g
    let loop_mag = mag(v(in)/(v(vref) - v(in)))
    let loop_phase = cph(v(in)/(v(vref) - v(in)))*180/pi
    let freq = real(frequency)
    let const.npts = length(loop_mag)

    * a loop with gain at the bottom of the sweep, and a phase there that
    * one dominant pole explains (a sign slip would read near 180 degrees)
    if loop_mag[0] le 10
      let const.valid = 0
    end
    if loop_phase[0] gt 45
      let const.valid = 0
    end
    if loop_phase[0] lt -135
      let const.valid = 0
    end

    * first fall through unity, interpolated on log scales
    let const.pm = -1
    let const.n = 1
    while n lt npts
      if loop_mag[n] lt 1
        let const.frac = ln(loop_mag[n-1])/(ln(loop_mag[n-1]) - ln(loop_mag[n]))
        let const.ugf = exp(ln(freq[n-1]) + frac*(ln(freq[n]) - ln(freq[n-1])))
        let const.pm = 180 + loop_phase[n-1] + frac*(loop_phase[n] - loop_phase[n-1])
        break
      end
      let const.n = n + 1
    end
    if pm lt 0
      let const.valid = 0
    end
    destroy all

    let const.ugf = ugf/1e3
    if valid eq 1
      echo pm_$config$under$state$code_tag$code$deg_tag = $&pm
      echo ugf_$config$under$state$code_tag$code$khz_tag = $&ugf
    else
      echo note: pm_$config$under$state$code_tag$code is void because its operating point or loop gain is out of bounds
    end

    if $not_reset eq 0
      if valid eq 0
        let const.reset_valid = 0
      end
      if pm lt pm_reset_worst
        let const.pm_reset_worst = pm
      end
    else
      if valid eq 0
        let const.integrate_valid = 0
      end
      if pm lt pm_integrate_worst
        let const.pm_integrate_worst = pm
      end
    end
  end
 end
end

echo ctia_op_v = $&op_worst
if reset_valid eq 1
  echo pm_reset_deg = $&pm_reset_worst
end
if integrate_valid eq 1
  echo pm_integrate_deg = $&pm_integrate_worst
end
.endc

.end
