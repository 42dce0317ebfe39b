input-referred noise current with the range mode on at dark
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}
vcancel cancel_drive vss {vdd}

* PHOTOCURRENT
* The dark-current source is the noise input, as in the noise bench.
idark in vss dc 0 ac 1

.control
set num_threads=1
* As the noise bench: 121meg ends the sweep at 120.2 MHz.
noise v(out) idark dec 50 1meg 121meg
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
print in_rms_na out_rms_uv
.endc
.end
