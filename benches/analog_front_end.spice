.include supply.spice
.include idle_logic.spice

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg

* SLICER
cslicer out vss 100f

xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision cancel_on rssi vdd vss anstil_analog
