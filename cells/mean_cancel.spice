.subckt mean_cancel in sense ref nbias on rssi vdd vss
* ENABLE
xinv_p on_b on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n on_b on vss vss sg13_lv_nmos w=0.15u l=0.13u

* SENSE TRANSCONDUCTOR
* A symmetrical OTA in weak inversion. The ref device is five fingers against the sense device's two, so the
* loop holds sense at ref + n kT/q ln 2.5, from about 24 mV at -20 C to 34 mV at 85 C.
xmn_sense sense_drain sense common vss sg13_lv_nmos w=4u l=2u ng=2  ; 8 um2, about 40 fF on out
xmn_ref ref_drain ref common vss sg13_lv_nmos w=10u l=2u ng=5  ; five fingers of the sense device's
xmn_tail common nbias tail_switch vss sg13_lv_nmos w=0.3u l=10u  ; about 75 nA, Gm about 1 uS
xsw_tail tail_switch on vss vss sg13_lv_nmos w=0.5u l=0.13u

* MIRRORS
* In weak inversion a mirror's threshold mismatch refers to the input one to one, so each is 8 um2 as the pair.
xmp_sense_diode sense_drain sense_drain vdd vdd sg13_lv_pmos w=2u l=4u
xmp_sense_copy turn_top sense_drain vdd vdd sg13_lv_pmos w=2u l=4u
* The thin-oxide NMOS in weak inversion gains a third of its current from 0.16 to 0.6 V of drain even at 4 um,
* so the turning mirror is cascoded and its copy's drain sits at the diode's own 0.16 V. The gate still reaches
* about 0.26 V.
xmn_turn_top turn_top turn_top turn vss sg13_lv_nmos w=2u l=4u
xmn_turn_diode turn turn vss vss sg13_lv_nmos w=2u l=4u
xmn_turn_copy turn_drain turn vss vss sg13_lv_nmos w=2u l=4u
xmn_turn_cascode gate turn_top turn_drain vss sg13_lv_nmos w=2u l=4u  ; pulls the gate down as out rises
xmp_ref_diode ref_drain ref_drain vdd vdd sg13_lv_pmos w=2u l=4u
xmp_ref_copy gate ref_drain vdd vdd sg13_lv_pmos w=2u l=4u  ; pulls the gate up

* INTEGRATOR
* MIM, not a MOS gate: a thin oxide of this area leaks as much as the OTA supplies.
* Four plates, since one of 40.6 um exceeds the kit's 30 um; at 20.27 um their longer edge makes up the area,
* so the four hold the one plate's capacitance.
xcintegrator gate vdd cap_cmim w=20.27u l=20.27u m=4  ; 2.5 pF

* CANCEL SOURCE AND RSSI COPY
* Ten units against one, each unit a device of two fingers over its own 10 kohm strip, so the copy is 1:10 in
* the device and in the degeneration. Short channels keep the drain small on in; at 0.13 um the copy's slope
* moved 6 % with rssi at 0.3 V, at 0.2 um 3 %.
xmp_source in gate source_tail vdd sg13_lv_pmos w=1.5u l=0.2u ng=2 m=10  ; 100 uA with the gate near 0.3 V at cold
xrsource vdd source_tail vss rppd w=0.5u l=19.2u m=10  ; 1 kohm, 0.1 V at 100 uA
xmp_rssi rssi gate rssi_tail vdd sg13_lv_pmos w=1.5u l=0.2u ng=2  ; one unit of the source
xrrssi vdd rssi_tail vss rppd w=0.5u l=19.2u  ; one strip of the source's

* PARK CLAMP
* A replica of the source's ten units sets park at the gate level where the source carries the replica's
* current. The clamp follows park through a diode 16 times its strength, so the gate stops above park by about
* n kT/q ln 16 less the log of the OTA's push, and the parked source leaks 11 to 21 nA.
xmp_park_replica park park park_tail vdd sg13_lv_pmos w=1.5u l=0.2u ng=2 m=10
xrpark vdd park_tail vss rppd w=0.5u l=19.2u m=10
xmp_level level level park vdd sg13_lv_pmos w=4.8u l=2u ng=16  ; sixteen fingers of the clamp's
xmn_level_sink level nbias level_switch vss sg13_lv_nmos w=0.3u l=10u  ; the tail's, so park tracks the OTA's push
xsw_level level_switch on vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp_clamp vss level gate vdd sg13_lv_pmos w=0.3u l=2u  ; one finger of the level diode

* OFF STATE
xsw_gate gate on vdd vdd sg13_lv_pmos w=0.5u l=0.13u  ; source off
xsw_level_off level on vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; clamp off
* The OTA's common source and the two sinks' switched nodes are held at vdd, so that these three are not
* left on leakage; the extraction still has others that are (see the design notes).
xsw_common_off common on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsw_tail_off tail_switch on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsw_sink_off level_switch on vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends
