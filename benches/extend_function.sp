the whole circuit entering the range mode
.include ../cells/anstil.spice
.param enable_at=110n
.param extend_at=1u
.param light_at=2u
.param tone_at=30u
.param finish=30.8u

.include supply.spice

* PHOTODIODE
* Dark for the trim; an 80 uA mean from light_at, and a 10 MHz tone of 140 uA p-p on it from tone_at.
cdiode in vss 300f
rdiode in vss 10meg
iphoto_mean in vss pwl(0 0 {light_at} 0 {light_at + 10n} 80u)
iphoto_tone in vss sin(0 70u 10meg {tone_at})

* CLOCK, ENABLE AND RANGE MODE
* The clock runs throughout, as in the function bench; extend rises once done is high.
vclock clock_source vss pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 50
venable enable_source vss pwl(0 0 {enable_at} 0 {enable_at + 0.5n} {vdd})
renable enable_source en 50
vextend extend_source vss pwl(0 0 {extend_at} 0 {extend_at + 0.5n} {vdd})
rextend extend_source extend 50

* SLICER
cslicer out vss 100f

xdut in out ref ibias clk en extend done code0 code1 code2 code3 code4 code5 rssi vdd vss anstil

.control
set num_threads=1
save v(vdd) v(out) v(ref) v(done) v(xdut.cancel_on) i(vmonitor) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
tran 0.5n 30.8u
let half = v(vdd)[0] / 2
meas tran done_at when v(done)=$&half rise=1
meas tran cancel_at when v(xdut.cancel_on)=$&half rise=1
let done_ns = (done_at - 110e-9) * 1e9
let cancel_ns = (cancel_at - 1e-6) * 1e9
meas tran trimmed_out find v(out) at=1e-6
meas tran trimmed_ref find v(ref) at=1e-6
let offset_mv = (trimmed_out - trimmed_ref) * 1e3
meas tran settled_out avg v(out) from=29.5e-6 to=30e-6
meas tran settled_ref avg v(ref) from=29.5e-6 to=30e-6
let mean_offset_mv = (settled_out - settled_ref) * 1e3
meas tran rssi_settled avg i(vmonitor) from=29.5e-6 to=30e-6
let rssi_ua = rssi_settled * 1e6
meas tran tone_max max v(out) from=30.4e-6 to=30.8e-6
meas tran tone_min min v(out) from=30.4e-6 to=30.8e-6
let tone_max_v = tone_max
let tone_min_v = tone_min
wrdata thd.txt v(out)
print done_ns cancel_ns offset_mv mean_offset_mv rssi_ua tone_max_v tone_min_v
.endc
.end
