output waveform for distortion
.include ../cells/anstil_analog.spice

.include analog_front_end.spice

* PHOTOCURRENT
* 10 MHz tone of 40 uA peak-to-peak on a 30 uA mean; the dynamic-range record sweeps swing and mean.
.param swing=40u
.param mean=30u
iphoto in vss dc {mean} sin({mean} {swing / 2} 10meg)

.control
set num_threads=1
save v(out) v(ref) i(vsupply)
tran 50p 600n
wrdata thd.txt v(out)
meas tran out_max max v(out) from=200n to=600n
meas tran out_min min v(out) from=200n to=600n
meas tran supply avg i(vsupply) from=200n to=600n
let swing_mv = (out_max - out_min) * 1e3
let out_max_v = out_max
let supply_ma = -supply * 1e3
print swing_mv out_max_v supply_ma
.endc
.end
