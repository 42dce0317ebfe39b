.subckt anstil_analog in out ref ibias en clk en_cmp code0 code1 code2 code3 code4 code5 decision cancel_on rssi vdd vss
* Both loops close here, out on fb and on sense; the loop benches open them at the level below.
xblocks in out out out ref ibias en clk en_cmp code0 code1 code2 code3 code4 code5 decision cancel_on rssi vdd vss
+ anstil_analog_open
.ends

.subckt anstil_analog_open in out fb sense ref ibias en clk en_cmp code0 code1 code2 code3 code4 code5 decision cancel_on
+ rssi vdd vss
* BLOCKS
xbias ibias en nbias pbias dbias vdd vss bias_mirror
xcore in ref out fb nbias en vdd vss tia_core
xdac in code0 code1 code2 code3 code4 code5 en pbias dbias vdd vss trim_dac
xcomparator out ref clk en_cmp decision vdd vss comparator
xcancel in sense ref nbias cancel_on rssi vdd vss mean_cancel

* ESTIMATED WIRE LOADS
cwire_in in vss 15f
cwire_out out vss 20f
cwire_ref ref vss 10f
cwire_nbias nbias vss 10f
cwire_dbias dbias vss 10f
cwire_pbias pbias vdd 10f
.ends
