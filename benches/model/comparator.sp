comparator preamplifier balance

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference_source vss 0.6
rreference reference_source ref 200

* DEVICE
xcomparator inp ref clk en_cmp decision vdd vss comparator

* ENABLED, LATCH IN RESET
* With clk high the latch is held in reset, so the preamplifier's outputs settle on their own.
vcompare compare_source vss {vdd}
rcompare compare_source en_cmp 50
vclock clock_source vss {vdd}
rclock clock_source clk 50

* INPUT
* inp sits vdifference above the 0.6 V reference, through 1 kohm as in the comparator's own bench.
vdifference difference vss 0
vcommon opamp difference 0.6
ropamp opamp inp 1k

.control
set num_threads=1
dc vdifference -5m 5m 0.05m
wrdata comparator.txt v(xcomparator.plus) v(xcomparator.minus)
.endc
.end
