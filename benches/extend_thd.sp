output waveform for distortion with the range mode on
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}
vcancel cancel_drive vss {vdd}

* PHOTOCURRENT
* 10 MHz tone of 140 uA peak-to-peak on an 80 uA mean. The transient starts from the operating point with the
* cancelling loop closed on the mean; its corner lies a hundred times below the tone.
.param swing=140u
.param mean=80u
iphoto in vss dc {mean} sin({mean} {swing / 2} 10meg)

* KLU solves this matrix in less CPU than SPARSE, at the same tolerances.
.options klu

.control
set num_threads=1
save v(out) v(ref) i(vmonitor) i(vsupply)
tran 50p 600n
wrdata thd.txt v(out)
meas tran out_max max v(out) from=200n to=600n
meas tran out_min min v(out) from=200n to=600n
meas tran out_mean avg v(out) from=200n to=600n
meas tran supply avg i(vsupply) from=200n to=600n
meas tran rssi avg i(vmonitor) from=200n to=600n
let swing_mv = (out_max - out_min) * 1e3
let out_max_v = out_max
let out_min_v = out_min
let mean_offset_mv = (out_mean - v(ref)[0]) * 1e3
let rssi_ua = rssi * 1e6
let supply_ma = -supply * 1e3
print swing_mv out_max_v out_min_v mean_offset_mv rssi_ua supply_ma
.endc
.end
