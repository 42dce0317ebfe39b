settling of the range mode from the park and back
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}

* EVENTS
* 70 uA of light arrives with cancel_on high; cancel_on falls and rises again with the light present; the light
* goes. Each phase lasts 40 us and is settled by its end.
.param light_on=1u
.param cancel_off=41u
.param cancel_on=43u
.param light_off=83u
.param finish=123u
vcancel cancel_drive vss pwl(0 {vdd} {cancel_off} {vdd} {cancel_off + 1n} 0 {cancel_on} 0 {cancel_on + 1n} {vdd})
iphoto in vss pwl(0 0 {light_on} 0 {light_on + 10n} 70u {light_off} 70u {light_off + 10n} 0)

* KLU solves this matrix in less CPU than SPARSE, at the same tolerances.
.options klu

.control
set num_threads=1
save v(out) v(ref) i(vmonitor)
* The step is held to 50 ns, so that no settling time is read coarser than that.
tran 10n 123u 0 50n
let error = v(out) - v(ref)
meas tran light_final find error at=40.9u
meas tran cancel_final find error at=82.9u
meas tran dark_final find error at=122.9u
* Each phase's settling time is the last moment its error lies more than 5 mV from the phase's final value.
* gt and lt, because the control language takes < and > for redirection.
let light_late = (time gt 1e-6) * (time lt 40.9e-6) * (abs(error - light_final) gt 5e-3)
let cancel_late = (time gt 43e-6) * (time lt 82.9e-6) * (abs(error - cancel_final) gt 5e-3)
let dark_late = (time gt 83e-6) * (time lt 122.9e-6) * (abs(error - dark_final) gt 5e-3)
let light_us = vecmax(time * light_late) * 1e6 - 1
let cancel_us = vecmax(time * cancel_late) * 1e6 - 43
let dark_us = vecmax(time * dark_late) * 1e6 - 83
let settle_us = light_us
if cancel_us gt settle_us
  let settle_us = cancel_us
end
if dark_us gt settle_us
  let settle_us = dark_us
end
let light_mv = light_final * 1e3
let dark_mv = dark_final * 1e3
meas tran rssi_final find i(vmonitor) at=40.9u
let rssi_ua = rssi_final * 1e6
print light_us cancel_us dark_us settle_us light_mv dark_mv rssi_ua
.endc
.end
