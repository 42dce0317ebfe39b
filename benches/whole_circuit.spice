.include supply.spice

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg
idark in vss {idark}

* CLOCK AND ENABLE
vclock clock_source vss pulse(0 {vdd} 0 0.5n 0.5n 24.5n 50n)
rclock clock_source clk 50
venable enable_source vss pulse(0 {vdd} {enable_at} 0.5n 0.5n 10u 20u)
renable enable_source en 50

* SLICER
cslicer out vss 100f

* RANGE MODE
* Held off, so that every row of the specification judges the front end without it.
vextend extend_source vss 0
rextend extend_source extend 50

xdut in out ref ibias clk en extend done code0 code1 code2 code3 code4 code5 rssi vdd vss anstil
