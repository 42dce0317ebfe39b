.subckt anstil_analog in out ref ibias en clk en_cmp code0 code1 code2 code3 code4 code5 decision vdd vss
xbias ibias en nbias pbias dbias vdd vss bias_mirror
xcore in ref out out nbias vdd vss tia_core
xdac in code0 code1 code2 code3 code4 code5 pbias dbias vdd vss trim_dac
xcomparator out ref clk en_cmp decision vdd vss comparator
.ends
