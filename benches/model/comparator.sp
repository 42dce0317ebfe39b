comparator preamplifier balance

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference_source vss 0.6
rreference reference_source ref 200 noisy=0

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
vdifference difference vss 0 ac 1
vcommon opamp difference 0.6
ropamp opamp inp 1k noisy=0

.control
set num_threads=1
dc vdifference -5m 5m 0.05m
wrdata comparator.txt v(xcomparator.plus) v(xcomparator.minus)
* NOISE ESTIMATE
* ngspice has no periodic noise analysis, so the preamplifier's .noise with the latch in reset stands in for the
* clocked comparator. The latch adds its own noise to this, and the bench's source resistors are noiseless.
* The output noise over the whole band is referred to the input by the low-frequency gain, because the
* input-referred density grows without bound above the preamplifier's pole.
ac lin 1 1k 1k
let preamplifier_gain = mag(v(xcomparator.plus) - v(xcomparator.minus))
noise v(xcomparator.plus, xcomparator.minus) vdifference dec 20 1k 10g
setplot noise2
let comparator_noise_uv = onoise_total / ac1.preamplifier_gain * 1e6
print comparator_noise_uv
.endc
.end
