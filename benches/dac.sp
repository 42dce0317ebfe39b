settling of the trim DAC from enable
* The DAC alone at full scale, its output held at the TIA input level.
xdut out vdd vdd vdd vdd vdd vdd en pbias dbias vdd vss trim_dac

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
vground vss 0 0
venable enable_source vss pulse(0 {vdd} 100n 0.5n 0.5n 10u 20u)
renable enable_source en 50

* PBIAS
* As bias_mirror holds it once settled: its degenerated 14 uA diode, here fed by an ideal current.
ipbias pbias vss 14u
xpbias pbias pbias pbias_tail vdd sg13_lv_pmos w=7u l=0.5u ng=14
xpbias_degeneration vdd pbias_tail vss rppd w=0.5u l=24.86u

* DBIAS FEED
* bias_mirror's 12 uA branch as a copy of its degenerated PMOS, whose gate steps from vdd to a 12 uA reference
* with en. The ideal gate drive turns the feed on within the edge of en, so the settling is the DAC's own.
ireference reference vss 12u
xreference reference reference reference_tail vdd sg13_lv_pmos w=6u l=0.5u ng=12
xreference_degeneration vdd reference_tail vss rppd w=0.5u l=29.05u
efeed feed_gate vss vol='v(vdd) - (v(vdd) - v(reference)) * max(0, min(1, v(en) / {vdd}))'
xfeed dbias feed_gate feed_tail vdd sg13_lv_pmos w=6u l=0.5u ng=12
xfeed_degeneration vdd feed_tail vss rppd w=0.5u l=29.05u

* ESTIMATED WIRE LOADS
cwire_dbias dbias vss 10f
cwire_pbias pbias vdd 10f

* OUTPUT HELD AT THE TIA INPUT LEVEL
vhold hold vss 0.6
vsense out hold 0

.control
set num_threads=1
tran 0.5n 1.6u 0 1n
* The units are off while en is low, so the sink current is the change from the level just before en.
let current = i(vsense)
let last = length(current) - 1
let final = current[last]
let source_current = -1
meas tran source_current find current at=99n
let sink = abs(final - source_current)
* The band is half an LSB of full scale, 63 LSB.
let band = sink / 63 / 2
let outside = abs(current - final) gt band
let late = vecmax(outside * time)
* A settled run stays inside the band over its last 500 ns.
if source_current = -1
  echo "error: no current before en"
else
  if late > time[last] - 500n
    echo "error: the sink current has not settled by the end of the run"
  else
    let sink_ua = sink * 1e6
    let settle_ns = (late - 100n) * 1e9
    print sink_ua settle_ns
  end
end
.endc
.end
