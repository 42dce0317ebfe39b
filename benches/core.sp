bandwidth of the drawn core alone
* The core's own loop, out on fb, with the bias diode that bias_mirror makes.
xdut in ref out out nbias vdd vdd vss tia_core

* SUPPLY AND REFERENCE
vsupply vdd 0 {vdd}
vground vss 0 0
vreference reference_source vss 0.6
rreference reference_source ref 200

* NBIAS DIODE
* As bias_mirror's input diode, fed with 20 uA of 1 Mohm output resistance.
ibias vdd nbias 20u
rbias vdd nbias 1meg
xdiode nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=10

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg
iphoto in vss dc 0 ac 1

* SLICER
cslicer out vss 100f

.control
set num_threads=1
ac dec 100 100k 2g
let zt = vdb(out)
* A failed meas keeps its old value, so each starts from an impossible one.
let zt_db = -1000
let band_edge = -1
meas ac zt_db find zt at=10meg
* The band edge is 3 dB below the 10 MHz value.
let corner_level = zt_db - 3
meas ac band_edge when zt=corner_level fall=1 from=10meg
if zt_db > -1000
  print zt_db
else
  echo "error: no transimpedance at 10 MHz"
end
if band_edge > 0
  let bw_mhz = band_edge / 1e6
  print bw_mhz
else
  echo "error: no band edge below 2 GHz"
end
.endc
.end
