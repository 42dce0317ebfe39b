out's mean and rssi against the mean photocurrent, for the record
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}
vcancel cancel_drive vss {vdd}

* PHOTOCURRENT
iphoto in vss dc 0

.control
set num_threads=1
* From dark through the threshold to past the source's 100 uA.
dc iphoto 0 120u 0.5u
wrdata mode_curve.txt i(vmonitor) v(out)-v(ref)
.endc
.end
