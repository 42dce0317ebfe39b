* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
rbias vdd ibias 1meg
vreference reference_source vss 0.6
rreference reference_source ref 200

* SIGNAL-STRENGTH MONITOR
* rssi is a current output; the monitor holds it at mid-window unless the deck sweeps it.
.param monitor=0.5
vmonitor rssi vss {monitor}
