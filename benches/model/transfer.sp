op-amp static transfer over the photocurrent

.include ../../cells/anstil_analog.spice

.include ../analog_front_end.spice

* PHOTOCURRENT
iphoto in vss dc 0

.control
set num_threads=1
* The error voltage is a few hundred microvolts, so the sweep is solved to a tighter tolerance. The first operating
* point is found at the usual one, because it fails to converge from nothing at the tighter.
op
option reltol=1e-6 vntol=1e-9
dc iphoto -10u 150u 0.25u
wrdata transfer.txt v(in) v(out) v(ref)
.endc
.end
