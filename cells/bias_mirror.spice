.subckt bias_mirror ibias en nbias pbias dbias vdd vss
* ENABLE INVERTER
xinv_p en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u

* ENABLE SWITCHES
* While disabled the bench current is sunk at ibias, so the pin never floats up.
xsw_input ibias en nbias vss sg13_lv_nmos w=2u l=0.13u
xsw_ibias ibias en_b vss vss sg13_lv_nmos w=1u l=0.13u
xsw_nbias nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u
xsw_dbias dbias en_b vss vss sg13_lv_nmos w=1u l=0.13u
xsw_pbias pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u

* INPUT DIODE
xmn_diode nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=10  ; 20 uA, 2 uA a finger

* PMOS BRANCH
* Each PMOS finger carries 1 uA over 0.2 V of rppd, as the fixed source's do, so pbias sets 7 uA in trim_dac and
* 12 uA here. The degeneration lowers their noise, and lifts pbias by about 0.1 V at slow.
xmn_pbias pbias nbias vss vss sg13_lv_nmos w=14u l=1u ng=7  ; 14 uA, 7 fingers of the diode
xmp_diode pbias pbias diode_tail vdd sg13_lv_pmos w=7u l=0.5u ng=14  ; 1 uA a finger, the fixed source takes 7
xrdiode vdd diode_tail vss rppd w=0.5u l=24.86u  ; half the fixed source's

* DAC REFERENCE BRANCH
* The 63-unit diode is inside trim_dac. Its 63 unit gates settle through the diode's gm, so the branch runs at
* the DAC's full scale.
xmp_dbias dbias pbias dbias_tail vdd sg13_lv_pmos w=6u l=0.5u ng=12  ; 12 uA, 190.5 nA a DAC unit
xrdbias vdd dbias_tail vss rppd w=0.5u l=29.05u  ; 7/12 of the fixed source's

* ROW DUMMIES
* Off fingers that share a diffusion with the mirrors' fingers, so they are devices of their own.
xmn_dummy pbias vss vss vss sg13_lv_nmos w=2u l=1u  ; NMOS row's left end, beside xmn_pbias's odd finger
xmp_dummy dbias_tail vdd vdd vdd sg13_lv_pmos w=1u l=0.5u ng=2  ; PMOS row's ends
* The two PMOS mirrors have separate sources, so an off finger parts each run of one from the other.
xmp_isolation diode_tail vdd dbias_tail vdd sg13_lv_pmos w=3u l=0.5u ng=6  ; six meetings of the runs
.ends
