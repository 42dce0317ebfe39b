supply current with the front end disabled
.include ../cells/anstil.spice
.param idark=0
.param enable_at=110n
.param disable_at=400n

* SUPPLY
* The bench's bias current comes from its own supply, so that i(vsupply) is the front end's current alone.
vsupply vdd 0 {vdd}
vground vss 0 0
vbench bench_supply 0 {vdd}
ibias bench_supply ibias 20u
rbias bench_supply ibias 1meg
vreference reference_source vss 0.6
rreference reference_source ref 200
vmonitor rssi vss 0.5

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg
idark in vss {idark}

* CLOCK AND ENABLE
* en falls in the middle of the search, with the bias and the DAC running.
vclock clock_source vss pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 50
venable enable_source vss pulse(0 {vdd} {enable_at} 0.5n 0.5n {disable_at - enable_at} 20u)
renable enable_source en 50

* SLICER
cslicer out vss 100f

* RANGE MODE
* Held off, so that every row of the specification judges the front end without it.
vextend extend_source vss 0
rextend extend_source extend 50

xdut in out ref ibias clk en extend done code0 code1 code2 code3 code4 code5 rssi vdd vss anstil

* KLU solves this matrix in less CPU than SPARSE, at the same tolerances.
.options klu
.tran 1n 2.7u

* Averaged from 2 us after en falls.
.meas tran supply avg i(vsupply) from='disable_at + 2u' to='disable_at + 2.3u'
.meas tran idd_ua param='-supply * 1e6'
.end
