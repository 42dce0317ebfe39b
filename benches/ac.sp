transimpedance and bandwidth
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
cdiode in vss 300f
rdiode in vss 10meg
iphoto in vss dc 0 ac 1

* SLICER
cslicer out vss 100f

xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision vdd vss anstil_analog

.control
set num_threads=1
ac dec 100 100k 2g
let zt = vdb(out)
meas ac zt_db find zt at=10meg
meas ac zt_low_db find zt at=100k
meas ac zt_peak_db max zt from=10meg to=2g
* The band edge is 3 dB below the 10 MHz value.
let corner_level = zt_db - 3
meas ac band_edge when zt=corner_level fall=1 from=10meg
let bw_mhz = band_edge / 1e6
let peaking_db = zt_peak_db - zt_db
print zt_db zt_low_db bw_mhz peaking_db
.endc
.end
