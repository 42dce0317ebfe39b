loop gain of the mean-cancelling loop
.include ../cells/anstil_analog.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include supply.spice
.param imean=80u

* LOGIC LEVELS, CODE 100000, COMPARATOR IDLE
vclock clock_source vss 0
rclock clock_source clk 50
vcompare compare_source vss 0
rcompare compare_source en_cmp 50
venable enable_source vss {vdd}
renable enable_source en 50

* RANGE MODE
xbuffercancel cancel_on cancel_drive vdd vss sg13g2_buf_1
vcancel cancel_drive vss {vdd}

* BLOCKS WITH THE CANCELLING LOOP OPEN BETWEEN OUT AND SENSE
* The transimpedance loop stays closed, out on fb.
xdut in out out sense ref ibias en clk en_cmp vss vss vss vss vss vdd decision cancel_on rssi vdd vss anstil_analog_open

* PROBE
* Tian's method, as the loop bench: one run injects a voltage in series, the other a current into sense.
vprobe sense out dc 0 ac 1
iprobe vss sense dc 0 ac 0

* PHOTODIODE AND MEAN PHOTOCURRENT
cdiode in vss 300f
rdiode in vss 10meg
iphoto in vss {imean}

* SLICER
cslicer out vss 100f

.control
set num_threads=1
ac dec 50 10 100meg
let voltage_sense = v(sense)
let voltage_current = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 50 10 100meg
let current_sense = v(sense)
let current_current = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.voltage_current * current_sense - ac1.voltage_sense * current_current) + ac1.voltage_sense + current_current))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=10
let pm_deg = 180 + crossover_deg
let crossover_khz = crossover / 1e3
print pm_deg crossover_khz dc_gain_db
.endc
.end
