offset after the start-up trim
.include ../cells/anstil.spice
.param idark=0
* en rises 10 ns into a clock period as it did at 110 ns, without the powered-down lead-in.
.param enable_at=10n

.include whole_circuit.spice

* KLU solves this matrix in less CPU than SPARSE, at the same tolerances.
.options klu
* Only the quiet stretches between clock edges run at the 5 ns ceiling; codes and offsets match a 0.1 ns step.
.tran 5n {enable_at + 1.005u}

* The reset code sits on the DAC until the first decision 390 ns after en. 314 ns after en is the end of the high
* half of the last settling cycle, more than 100 ns after the DAC bias has settled to half an LSB at every corner.
.meas tran untrimmed_out find v(out) at='enable_at + 314n'
.meas tran untrimmed_ref find v(ref) at='enable_at + 314n'
.meas tran untrimmed_mv param='(untrimmed_out - untrimmed_ref) * 1e3'
.meas tran trimmed_out find v(out) at='enable_at + 1u'
.meas tran trimmed_ref find v(ref) at='enable_at + 1u'
.meas tran offset_mv param='(trimmed_out - trimmed_ref) * 1e3'
* vcas and its hold capacitor start from vss at enable and must be recharged by the untrimmed reading.
.meas tran vcas_untrimmed find v(xdut.xanalog.xblocks.xdac.vcas) at='enable_at + 314n'
.meas tran vcas_trimmed find v(xdut.xanalog.xblocks.xdac.vcas) at='enable_at + 1u'
.meas tran vcas_error_pct param='(vcas_untrimmed / vcas_trimmed - 1) * 100'
.meas tran done_at when v(done)='vdd / 2' rise=1
.meas tran done_ns param='(done_at - enable_at) * 1e9'
.meas tran bit5 find v(code5) at='enable_at + 1u'
.meas tran bit4 find v(code4) at='enable_at + 1u'
.meas tran bit3 find v(code3) at='enable_at + 1u'
.meas tran bit2 find v(code2) at='enable_at + 1u'
.meas tran bit1 find v(code1) at='enable_at + 1u'
.meas tran bit0 find v(code0) at='enable_at + 1u'
.meas tran trim_code param='(bit5 > vdd / 2 ? 32 : 0) + (bit4 > vdd / 2 ? 16 : 0) + (bit3 > vdd / 2 ? 8 : 0) + (bit2 > vdd / 2 ? 4 : 0) + (bit1 > vdd / 2 ? 2 : 0) + (bit0 > vdd / 2 ? 1 : 0)'
.end
