ROWEL model block: CTIA capacitances and open-loop gain with the pixel's load, input and output held by sources

.include benches/pixel_static.spice

vref vref_drive 0 1.45
rref vref_drive vref 1k
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k
cdet in vref 500f
rdet in vref 1.5T

* The input sits at VREF and the output at VREF + level, so the OTA's output
* current into vforce_out is its transconductance against its output
* conductance, with every load that the pixel puts on it.
vforce_in in 0 dc 1.45 ac 0
vforce_out xpix.ctia 0 dc 1.45 ac 0

.control
set num_threads=1
option numdgt=8

* One line a point: range (0 for 10 fF, 1 for 5 fF), level, then at 1 kHz the
* input current for a volt on the input and on the output, and the output
* current for each, as conductance and capacitance.
let vdd_level = @vsup[dc]
let level = 0
let omega = 2*pi*1e3
let g_in_in = 0
let c_in_in = 0
let g_out_in = 0
let c_out_in = 0
let g_in_out = 0
let c_in_out = 0
let g_out_out = 0
let c_out_out = 0

foreach range 0 1
  if $range eq 1
    alter vrange dc = $&vdd_level
  else
    alter vrange dc = 0
  end
  let const.level = 0
  while level le 1.0001
    alter vforce_out dc = $&level + 1.45

    alter vforce_in ac = 1
    alter vforce_out ac = 0
    ac lin 1 1e3 1e3
    let const.g_in_in = real(-i(vforce_in))
    let const.c_in_in = imag(-i(vforce_in))/const.omega
    let const.g_out_in = real(-i(vforce_out))
    let const.c_out_in = imag(-i(vforce_out))/const.omega
    destroy all

    alter vforce_in ac = 0
    alter vforce_out ac = 1
    ac lin 1 1e3 1e3
    let const.g_in_out = real(-i(vforce_in))
    let const.c_in_out = imag(-i(vforce_in))/const.omega
    let const.g_out_out = real(-i(vforce_out))
    let const.c_out_out = imag(-i(vforce_out))/const.omega
    destroy all

    echo ctia_point $range $&level $&g_in_in $&c_in_in $&g_out_in $&c_out_in $&g_in_out $&c_in_out $&g_out_out $&c_out_out
    let const.level = level + 0.1
  end
end
.endc
.end
