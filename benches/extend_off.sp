release of the cancel source when the front end is disabled
.include ../cells/anstil_analog.spice

.include extend_front_end.spice

* EVENTS
* From the closed loop at 70 uA, cancel_on and en fall together.
.param disable_at=100n
venable enable_source vss pwl(0 {vdd} {disable_at} {vdd} {disable_at + 0.5n} 0)
vcancel cancel_drive vss pwl(0 {vdd} {disable_at} {vdd} {disable_at + 0.5n} 0)

* PHOTOCURRENT
iphoto in vss 70u

.control
set num_threads=1
save v(out) i(vmonitor)
* Saved steps no further than 10 ns apart once the source is released.
tran 1n 2.2u 0 10n
* rssi carries a tenth of the source's current, so 4.7 nA on it is the 47 nA that the parked source may leak.
meas tran released when i(vmonitor)=4.7n fall=1
let release_us = (released - 100e-9) * 1e6
meas tran rssi_before find i(vmonitor) at=99n
meas tran rssi_after find i(vmonitor) at=2.2u
let source_before_ua = rssi_before * 10 * 1e6
let source_after_na = rssi_after * 10 * 1e9
print release_us source_before_ua source_after_na
.endc
.end
