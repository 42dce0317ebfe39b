input-referred noise current
.include ../cells/anstil_analog.spice

.include analog_front_end.spice

* PHOTOCURRENT
* The dark-current source is the noise input, so the result is referred to the diode current.
idark in vss dc 0 ac 1

.control
set num_threads=1
* A stop at 120meg ends the sweep at 114.8 MHz, its last point of 50 a decade; 121meg ends it at 120.2 MHz.
noise v(out) idark dec 50 1meg 121meg
setplot noise1
* meas does not read noise plots: points 50 and 100 of the sweep are 10 and 100 MHz.
let density_10mhz_pa = inoise_spectrum[50] * 1e12
let density_100mhz_pa = inoise_spectrum[100] * 1e12
print density_10mhz_pa density_100mhz_pa
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
print in_rms_na out_rms_uv
.endc
.end
