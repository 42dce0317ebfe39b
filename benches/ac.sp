transimpedance and bandwidth
.include ../cells/anstil_analog.spice

.include analog_front_end.spice

* PHOTOCURRENT
iphoto in vss dc 0 ac 1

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
