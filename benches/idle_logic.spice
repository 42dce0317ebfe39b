* LOGIC LEVELS, CODE 100000, COMPARATOR IDLE
venable enable_source vss {vdd}
renable enable_source en 50
vclock clock_source vss 0
rclock clock_source clk 50
vcompare compare_source vss 0
rcompare compare_source en_cmp 50
