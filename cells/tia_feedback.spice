.subckt tia_feedback in fb vss
* RF STRIPS
* Six equal strips side by side, 833 ohm each at 260 ohm/sq, with a grounded dummy strip at each end.
xr1 in strip1 vss rppd w=2u l=6.18u
xr2 strip1 strip2 vss rppd w=2u l=6.18u
xr3 strip2 strip3 vss rppd w=2u l=6.18u
xr4 strip3 strip4 vss rppd w=2u l=6.18u
xr5 strip4 strip5 vss rppd w=2u l=6.18u
xr6 strip5 fb vss rppd w=2u l=6.18u
xrdummy1 vss vss vss rppd w=2u l=6.18u
xrdummy2 vss vss vss rppd w=2u l=6.18u

* CF
* 200 fF, sized for the phase margin at the fast corner
xcf fb in cap_cmim w=11.5u l=11.5u
.ends
