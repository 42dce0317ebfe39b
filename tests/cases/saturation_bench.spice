vsupply vdd 0 1.08
xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision vdd vss anstil_analog
