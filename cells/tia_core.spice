.subckt tia_core in ref out fb nbias vdd vss
xopamp in ref out nbias vdd vss tia_opamp  ; in drives the inverting input
xfeedback in fb vss tia_feedback

* ESTIMATED WIRE LOADS
* Routes inside the cell, from the strips to the pair gate and from M6 and M7 to Cf
cwire_in in vss 5f
cwire_out out vss 10f
.ends
