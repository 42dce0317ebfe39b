settling of the bias mirror from enable
* bias_mirror alone, with the gates that it drives in the front end as its loads.
xdut ibias en nbias pbias dbias vdd vss bias_mirror

* SUPPLY, BIAS CURRENT AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
rbias vdd ibias 1meg
venable enable_source vss pulse(0 {vdd} 100n 0.5n 0.5n 10u 20u)
renable enable_source en 50

* DBIAS LOAD
* The DAC's 63-unit diode and the gates of its 63 units, which sit on tails held near 0.35 V.
vdbias dbias dbias_load 0
xload_diode dbias_load dbias_load vss vss sg13_lv_nmos w=18.9u l=10u ng=63
xload_units units dbias_load vss vss sg13_lv_nmos w=18.9u l=10u ng=63
vunits units vss 0.35

* PBIAS LOAD
* The fixed source behind its gate filter, its drain on the TIA input.
xload_filter pbias source_gate vss rppd w=0.5u l=39u b=2
xload_filter_cap source_gate vdd cap_cmim w=11.5u l=11.5u
xload_source source source_gate source_tail vdd sg13_lv_pmos w=3.5u l=0.5u ng=7
xload_degeneration vdd source_tail vss rppd w=0.5u l=50u
vsource source vss 0.6

* NBIAS LOAD
* The op-amp's tail M5 and load bias M8, drains at their tt levels.
xload_tail tail nbias vss vss sg13_lv_nmos w=128u l=1u ng=64
vtail tail vss 0.23
xload_pload pload nbias vss vss sg13_lv_nmos w=20u l=1u ng=10
vpload pload vss 0.65

* ESTIMATED WIRE LOADS
cwire_nbias nbias vss 10f
cwire_dbias dbias vss 10f
cwire_pbias pbias vdd 10f

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
* Each is held to 1% of its value at the end of the run.
let last = length(time) - 1
let nbias_final = v(nbias)[last]
let pbias_final = v(pbias)[last]
let dbias_final = i(vdbias)[last]
let nbias_late = vecmax((abs(v(nbias) - nbias_final) gt 0.01 * abs(nbias_final)) * time)
let pbias_late = vecmax((abs(v(pbias) - pbias_final) gt 0.01 * abs(pbias_final)) * time)
let dbias_late = vecmax((abs(i(vdbias) - dbias_final) gt 0.01 * abs(dbias_final)) * time)
let late = nbias_late
if pbias_late > late
  let late = pbias_late
end
if dbias_late > late
  let late = dbias_late
end
* A settled run stays inside every band over its last 500 ns.
if late > time[last] - 500n
  echo "error: the bias has not settled by the end of the run"
else
  let nbias_ns = (nbias_late - 100n) * 1e9
  let pbias_ns = (pbias_late - 100n) * 1e9
  let dbias_ns = (dbias_late - 100n) * 1e9
  let settle_ns = (late - 100n) * 1e9
  let dbias_ua = dbias_final * 1e6
  print nbias_final pbias_final dbias_ua nbias_ns pbias_ns dbias_ns settle_ns
end
.endc
.end
