ROWEL OTA DC gain across the CTIA output swing, pixel load, codes x1 x2 x4

.include benches/pixel_static.spice

* reference and test plate line
vref vref_drive 0 1.45
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k

* detector at zero bias
cdet in vref 500f
rdet in vref 1.5T

* Bench-only servo. At DC the inductor makes in = ctia - vlevel, so the OTA
* holds its output at VREF + vlevel with both inputs at VREF. At 1 Hz the
* inductor is open and the 1 F capacitor drives in from vac, which breaks the loop.
vlevel xpix.ctia servo 0
lservo servo in 1e12
cservo in ac_drive 1
vac ac_drive 0 dc 0 ac 1

.control
set num_threads=1

* Results live in the const plot, which every analysis plot can read. Every
* vector is made here while const is current, and later writes name const.
setplot const
let vdd_level = @vsup[dc]
let level_top = vdd_level - 1.45 - 0.05
let gain_floor = 70
let range_points = 20
let swing_worst = 1e3
let gain_worst = 1e3
let swing = 0
let gain_min = 0
let lo = 0
let hi = 0
let gain_lo = 0
let gain_hi = 0
let k = 0
let target = 0
let gain = 0

foreach code 1 2 4
  if $code eq 1
    alter vx2 dc = 0
    alter vx4 dc = 0
    set swing_name = swing_x1_v
    set gain_name = gain_min_x1_db
  end
  if $code eq 2
    alter vx2 dc = $&vdd_level
    alter vx4 dc = 0
    set swing_name = swing_x2_v
    set gain_name = gain_min_x2_db
  end
  if $code eq 4
    alter vx2 dc = 0
    alter vx4 dc = $&vdd_level
    set swing_name = swing_x4_v
    set gain_name = gain_min_x4_db
  end

  * 50 mV steps up from VREF, points 0 to 20 spanning the 1.0 V range, then
  * on until the gain first falls below the floor. The level is the servo
  * target, within a millivolt of the output wherever the gain is high.
  let const.gain_min = 1e3
  let const.lo = 0
  let const.gain_lo = 0
  let const.hi = -1
  let const.k = 0
  while k le 80
    let const.target = 0.05*k
    alter vlevel dc = $&target
    ac lin 1 1 1
    let const.gain = db(v(xpix.ctia)/(v(in) - v(vref)))
    destroy all

    * written so that a NaN gain counts as a failing point
    if k le range_points
      if gain ge gain_min
      else
        let const.gain_min = gain
      end
    end
    if hi lt 0
      if gain ge gain_floor
        let const.lo = target
        let const.gain_lo = gain
      else
        let const.hi = target
        let const.gain_hi = gain
      end
    end

    if hi ge 0
      if k ge range_points
        break
      end
    end
    if target ge level_top
      break
    end
    let const.k = k + 1
  end

  * bisect the step where the gain fell, then interpolate in dB
  if hi gt 0
    let const.k = 0
    while k lt 4
      let const.target = (lo + hi)/2
      alter vlevel dc = $&target
      ac lin 1 1 1
      let const.gain = db(v(xpix.ctia)/(v(in) - v(vref)))
      destroy all
      if gain ge gain_floor
        let const.lo = target
        let const.gain_lo = gain
      else
        let const.hi = target
        let const.gain_hi = gain
      end
      let const.k = k + 1
    end
    let const.swing = lo + (gain_lo - gain_floor)/(gain_lo - gain_hi)*(hi - lo)
  end
  if hi eq 0
    let const.swing = 0
  end
  * gain held to the top of the sweep, so the swing is at least that
  if hi lt 0
    let const.swing = lo
  end

  echo $swing_name = $&swing
  echo $gain_name = $&gain_min
  if swing ge swing_worst
  else
    let const.swing_worst = swing
  end
  if gain_min ge gain_worst
  else
    let const.gain_worst = gain_min
  end
end

echo swing_v = $&swing_worst
echo gain_min_db = $&gain_worst
.endc

.end
