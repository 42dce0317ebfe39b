output waveform for distortion
.include ../cells/anstil_analog.spice

* SUPPLY AND BIAS
vsupply vdd 0 {vdd}
vground vss 0 0
ibias vdd ibias 20u
rbias vdd ibias 1meg
vreference reference_source vss 0.6
rreference reference_source ref 200

* LOGIC LEVELS, CODE 100000, COMPARATOR IDLE
venable enable_source vss {vdd}
renable enable_source en 50
vclock clock_source vss 0
rclock clock_source clk 50
vcompare compare_source vss 0
rcompare compare_source en_cmp 50

* PHOTODIODE
* 10 MHz tone of 40 uA peak-to-peak on a 30 uA mean
cdiode in vss 300f
rdiode in vss 10meg
iphoto in vss dc 30u sin(30u 20u 10meg)

* SLICER
cslicer out vss 100f

xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision vdd vss anstil_analog

.control
set num_threads=1
save v(out) v(ref) i(vsupply)
tran 50p 600n
wrdata thd.txt v(out)
meas tran out_max max v(out) from=200n to=600n
meas tran out_min min v(out) from=200n to=600n
meas tran supply avg i(vsupply) from=200n to=600n
let swing_mv = (out_max - out_min) * 1e3
let out_max_v = out_max
let supply_ma = -supply * 1e3
print swing_mv out_max_v supply_ma
.endc
.end
