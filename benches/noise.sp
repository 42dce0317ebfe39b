input-referred noise current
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
* The dark-current source is the noise input, so the result is referred to the diode current.
cdiode in vss 300f
rdiode in vss 10meg
idark in vss dc 0 ac 1

* SLICER
cslicer out vss 100f

xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision vdd vss anstil_analog

.control
set num_threads=1
noise v(out) idark dec 50 1meg 120meg
setplot noise1
* meas does not read noise plots: points 50 and 100 of the sweep are 10 and 100 MHz.
let density_10mhz_pa = inoise_spectrum[50] * 1e12
let density_100mhz_pa = inoise_spectrum[100] * 1e12
print density_10mhz_pa density_100mhz_pa
setplot noise2
let in_rms_na = inoise_total * 1e9
let out_rms_uv = onoise_total * 1e6
print in_rms_na out_rms_uv
.endc
.end
