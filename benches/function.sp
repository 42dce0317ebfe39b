transimpedance after the start-up trim
.include ../cells/anstil.spice
.param idark=0
.param enable_at=110n
.param tone_at=1.2u
.include whole_circuit.spice

* TONE AFTER THE TRIM, 40 UA PEAK-TO-PEAK ON 30 UA
iphoto_mean in vss pwl(0 0 {tone_at} 0 {tone_at + 1n} 30u)
iphoto_tone in vss sin(0 20u 10meg {tone_at})

* KLU solves this matrix in less CPU than SPARSE, at the same tolerances.
.options klu
* A step of 0.5 ns reads zt_db within 0.001 dB of a 0.1 ns step in half the time.
.tran 0.5n 1.7u

.meas tran swing_pp pp v(out) from=1.5u to=1.7u
.meas tran zt_db param='20 * log10(swing_pp / 40u)'
.meas tran supply avg i(vsupply) from=1.5u to=1.7u
.meas tran idd_ma param='-supply * 1e3'
.meas tran done_at when v(done)='vdd / 2' rise=1
.meas tran done_ns param='(done_at - enable_at) * 1e9'
.end
