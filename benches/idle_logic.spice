* LOGIC LEVELS, CODE 100000, COMPARATOR IDLE, RANGE MODE OFF
venable enable_source vss {vdd}
renable enable_source en 50
vclock clock_source vss 0
rclock clock_source clk 50
vcompare compare_source vss 0
rcompare compare_source en_cmp 50
vcancel cancel_source vss 0
rcancel cancel_source cancel_on 50
