ROWEL OTA DC gain across the CTIA output swing, pixel load, codes x1 x2 x4

.include ../cells/rowel_ota.spice
.include ../cells/rowel_bias.spice
.include ../cells/rowel_pixel.spice

.param level=0 code2=0 code4=0

* supply and bias
vsup vdd 0 {vdd}
iref vdd iref 1u
vx2 x2_drive 0 {code2*vdd}
rx2 x2_drive x2 1k
vx4 x4_drive 0 {code4*vdd}
rx4 x4_drive x4 1k
xbias iref x2 x4 vbp vbpc vbnc vbn vbcol vbbuf vdd 0 rowel_bias

* reference and test plate line
vref vref_drive 0 1.45
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k

* integrating, S/H tracking, row selected, 10 fF range
vrst rst_drive 0 0
rrst rst_drive intrst 1k
vrstb rstb_drive 0 {vdd}
rrstb rstb_drive intrst_b 1k
vsh sh_drive 0 {vdd}
rsh sh_drive sh 1k
vshb shb_drive 0 0
rshb shb_drive sh_b 1k
vsel sel_drive 0 {vdd}
rsel sel_drive sel 1k
vrange range_drive 0 0
rrange range_drive range5 1k

* detector at zero bias
cdet in vref 500f
rdet in vref 1.5T

xpix in out vref vinj intrst intrst_b sh sh_b sel range5 vbp vbpc vbnc vbn vdd 0 rowel_pixel

* column line; the column cell is not written yet, so a bench sink stands in
isink out 0 2u
cline out 0 1.3p

* Bench-only servo. At DC the inductor closes in = ctia - level, so the OTA
* holds ctia at VREF + level with both inputs at VREF. At 1 Hz the inductor is
* open and the 1 F capacitor drives in from vac, so the loop is broken.
vlevel xpix.ctia servo {level}
lservo servo in 1e12
cservo in ac_drive 1
vac ac_drive 0 dc 0 ac 1

.control
set num_threads=1

* Results live in the const plot, which every analysis plot can read.
* A reset before each point clears the last AC solution, which the next
* operating point would otherwise start from, slowly or not at all.
* Every vector is made here in const; later writes name const explicitly.
setplot const
let vref_level = 1.45
let level_top = @vsup[dc] - vref_level - 0.05
let gain_floor = 70
let range_points = 50
let swing_worst = 1e3
let gain_worst = 1e3
let swing = 0
let gain_min = 0
let gain_last = 0
let above_last = 0
let k = 0
let target = 0
let above = 0
let gain = 0

foreach code 1 2 4
  if $code eq 1
    alterparam code2=0
    alterparam code4=0
    set swing_name = swing_x1_v
    set gain_name = gain_min_x1_db
  end
  if $code eq 2
    alterparam code2=1
    alterparam code4=0
    set swing_name = swing_x2_v
    set gain_name = gain_min_x2_db
  end
  if $code eq 4
    alterparam code2=0
    alterparam code4=1
    set swing_name = swing_x4_v
    set gain_name = gain_min_x4_db
  end

  * 20 mV steps up from VREF; points 0 to 50 span the 1.0 V range
  let const.swing = -1
  let const.gain_min = 1e3
  let const.gain_last = 0
  let const.above_last = 0
  let const.k = 0
  while k le 200
    let const.target = 0.02*k
    alterparam level = $&target
    reset
    op
    let const.above = v(xpix.ctia) - v(vref)
    ac lin 1 1 1
    let const.gain = db(v(xpix.ctia)/(v(in) - v(vref)))

    * written so that a NaN gain counts as a failing point
    if k le range_points
      if gain ge gain_min
      else
        let const.gain_min = gain
      end
    end
    if swing lt 0
      if gain ge gain_floor
      else
        if k eq 0
          let const.swing = 0
        else
          let const.swing = above_last + (gain_last - gain_floor)/(gain_last - gain)*(above - above_last)
        end
      end
    end
    let const.gain_last = gain
    let const.above_last = above

    if swing ge 0
      if k ge range_points
        break
      end
    end
    if target ge level_top
      break
    end
    let const.k = k + 1
  end

  * gain held to the top of the sweep: the swing is at least that much
  if swing lt 0
    let const.swing = above_last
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
