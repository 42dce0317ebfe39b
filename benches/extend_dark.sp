output shift of the range mode at dark
.include ../cells/anstil_analog.spice

.include extend_front_end.spice
venable enable_source vss {vdd}
vcancel cancel_drive vss 0

* PHOTOCURRENT
idark in vss 0

.control
set num_threads=1
op
let out_off = v(out)
let ref_off = v(ref)
alter vcancel dc=$&vdd
op
let shift_mv = (v(out) - v(ref) - op1.out_off + op1.ref_off) * 1e3
* rssi reads a tenth of the parked source's current.
let parked_na = i(vmonitor) * 10 * 1e9
let dark_offset_mv = (op1.out_off - op1.ref_off) * 1e3
print shift_mv parked_na dark_offset_mv
.endc
.end
