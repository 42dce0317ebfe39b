loop gain of the transimpedance stage
.include ../cells/anstil_analog.spice

* BLOCKS WITH THE LOOP OPEN BETWEEN OUT AND FB
xdut in out fb out ref ibias en clk en_cmp vss vss vss vss vss vdd decision cancel_on rssi vdd vss anstil_analog_open

* PROBE
* Tian's method: one run injects a voltage in series, the other a current into fb.
vprobe fb out dc 0 ac 1
iprobe vss fb dc 0 ac 0

.include supply.spice
.include idle_logic.spice

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg
idark in vss 0

* SLICER
cslicer out vss 100f

.control
set num_threads=1
ac dec 100 1k 10g
let voltage_fb = v(fb)
let voltage_current = i(vprobe)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 100 1k 10g
let current_fb = v(fb)
let current_current = i(vprobe)
let loop = -1 / (1 - 1 / (2 * (ac1.voltage_current * current_fb - ac1.voltage_fb * current_current) + ac1.voltage_fb + current_current))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossover when loop_db=0 fall=1
meas ac crossover_deg find loop_deg at=crossover
meas ac dc_gain_db find loop_db at=1k
meas ac gain_10mhz_db find loop_db at=10meg
meas ac phase_180 when loop_deg=-180 fall=1
meas ac gain_180_db find loop_db at=phase_180
let pm_deg = 180 + crossover_deg
let crossover_mhz = crossover / 1e6
let gain_margin_db = -gain_180_db
print pm_deg crossover_mhz dc_gain_db gain_10mhz_db gain_margin_db
.endc
.end
