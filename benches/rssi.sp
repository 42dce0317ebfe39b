signal-strength output against the mean photocurrent
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}
vcancel cancel_drive vss {vdd}

* PHOTOCURRENT
iphoto in vss dc 10u

.control
set num_threads=1
* The first operating point is found at 10 uA, where the loop has just taken over from the park.
* The sweep ends past 80 uA so that its last point is not lost to rounding.
dc iphoto 10u 81u 1u
let rssi_ua = i(vmonitor) * 1e6
let offset_mv = (v(out) - v(ref)) * 1e3
meas dc rssi_20 find rssi_ua at=20u
meas dc rssi_80 find rssi_ua at=80u
meas dc offset_10_mv find offset_mv at=10u
meas dc offset_80_mv find offset_mv at=80u
* The copy is a tenth of the source, so rssi rises by 6 uA from 20 to 80 uA.
let slope_error_pct = ((rssi_80 - rssi_20) / 6 - 1) * 100
print slope_error_pct rssi_20 rssi_80 offset_10_mv offset_80_mv
.endc
.end
