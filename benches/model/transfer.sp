op-amp static transfer over the photocurrent

.include ../supply.spice
.include ../idle_logic.spice

* BLOCKS WITHOUT THE RANGE MODE
* As anstil_analog, with mean_cancel left out: off, its inner nodes float on picoamperes, and this sweep at its
* tight tolerance stalls on them. Its off-state currents are far below what the transfer resolves.
xbias ibias en nbias pbias dbias vdd vss bias_mirror
xcore in ref out out nbias en vdd vss tia_core
xdac in vss vss vss vss vss vdd en pbias dbias vdd vss trim_dac
xcomparator out ref clk en_cmp decision vdd vss comparator
cwire_in in vss 15f
cwire_out out vss 20f
cwire_ref ref vss 10f
cwire_nbias nbias vss 10f
cwire_dbias dbias vss 10f
cwire_pbias pbias vdd 10f

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg

* SLICER
cslicer out vss 100f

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
