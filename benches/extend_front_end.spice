.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include supply.spice

* LOGIC LEVELS, CODE 100000, COMPARATOR IDLE
* The deck drives en and cancel_drive.
vclock clock_source vss 0
rclock clock_source clk 50
vcompare compare_source vss 0
rcompare compare_source en_cmp 50
renable enable_source en 50

* RANGE MODE
* cancel_on comes through a kit buffer, as the logic drives it.
xbuffercancel cancel_on cancel_drive vdd vss sg13g2_buf_1

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg

* SLICER
cslicer out vss 100f

xdut in out ref ibias en clk en_cmp vss vss vss vss vss vdd decision cancel_on rssi vdd vss anstil_analog
