.subckt tia_core in ref out fb nbias vdd vss
xopamp in ref out nbias vdd vss tia_opamp
xfeedback in fb vss tia_feedback
.ends
.subckt tia_opamp inn inp out nbias vdd vss
xm1 first inn tail vss sg13_lv_nmos w=10u l=1u ng=10
xtail tail nbias vss vss sg13_lv_nmos w=20u
+ l=1u ng=10
xdummy vss vss vss vss sg13_lv_nmos w=1u l=1u
.ends
.subckt tia_feedback in fb vss
xr in fb vss rppd w=1u l=10u
.ends
.subckt bias_mirror ibias en nbias pbias dbias vdd vss
xdiode nbias nbias vss vss sg13_lv_nmos w=20u l=1u ng=10
.ends
.subckt trim_dac out code0 code1 code2 code3 code4 code5 pbias dbias vdd vss
xswitch out code5 unit vss sg13_lv_nmos w=0.3u l=0.13u
xunit unit dbias vss vss sg13_lv_nmos w=1u l=4u
.ends
.subckt comparator inp inn clk en decision vdd vss
xpair a inp b vss sg13_lv_nmos w=8u l=1u
.ends
