ROWEL read noise after CDS, 10 fF range, code x1, an estimate from .noise

.include benches/pixel_static.spice

* VREF and the test plate line are shared by the whole array, so their bench
* source resistors are kept out of the pixel's noise.
vref vref_drive 0 1.45
rref vref_drive vref 1k noisy=0
vinj vinj_drive 0 2.4
rinj vinj_drive vinj 1k noisy=0

* detector at zero bias, and a test current for the conversion gain
cdet in vref 500f
rdet in vref 1.5T
iin 0 in dc 0 ac 1

* Bench-only DC paths. With the reset open nothing else holds the OTA off the
* rails: lint ties the output to the input node across Cint, and lhold ties
* the hold node to the output while SH is open. With Cint, lint makes a
* resonance near 5 mHz, so the sweeps start at 1 Hz, where both are open.
lint in xpix.ctia 1e17
lhold xpix.hold xpix.ctia 1e17

* die temperature for the kT terms
btemp temperature 0 v=temper

.control
set num_threads=1
set filetype=binary

* budget inputs: CDS interval of one frame, input-node leakage (the leakage
* budget at ff_hot), and the hand figure F kT / (beta C_L), where C_L is the
* drawn hold: its gate capacitor and the metal fingers of the extracted tile
setplot const
let vref_level = 1.45
let op_limit = 0.01
let cds_interval_s = 860e-6
let leakage_a = 0.2e-12
let cint_f = 10e-15
let cin_f = 545e-15
let cl_f = 1.32e-12
let noise_factor = 2
let gain_frequency_hz = 100
let zt_hold_ohm = 0
let zt_out_ohm = 0
let temperature_c = 0
let ctia_op_integrate_v = 0
let ctia_op_read_v = 0
let ctia_op_v = 0

* integrate, SH tracking: the noise that SH samples onto Csh
op
let const.ctia_op_integrate_v = v(xpix.ctia)
let const.temperature_c = v(temperature)
ac lin 1 $&gain_frequency_hz $&gain_frequency_hz
let const.zt_hold_ohm = mag(v(xpix.hold))
let const.zt_out_ohm = mag(v(out))
noise v(xpix.hold) iin dec 50 1 1g 1
setplot previous
write integrate.raw
destroy all

* read, SH holding: the followers' noise at OUT
alter vsh dc = 0
alter vshb dc = @vsup[dc]
op
let const.ctia_op_read_v = v(xpix.ctia)
noise v(out) iin dec 50 1 1g 1
setplot previous
write read.raw
destroy all

setplot const
print vref_level op_limit cds_interval_s leakage_a cint_f cin_f cl_f noise_factor gain_frequency_hz zt_hold_ohm zt_out_ohm temperature_c ctia_op_integrate_v ctia_op_read_v > noise_inputs.txt

let const.ctia_op_v = ctia_op_integrate_v
if abs(ctia_op_read_v - vref_level) gt abs(ctia_op_integrate_v - vref_level)
  let const.ctia_op_v = ctia_op_read_v
end
echo ctia_op_v = $&ctia_op_v
echo note: read_noise_e is an estimate from .noise and is worked out by rowel.read_noise
.endc

.end
