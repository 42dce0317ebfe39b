.subckt tia_core in ref out fb nbias en vdd vss
xopamp in ref out nbias en vdd vss tia_opamp  ; in drives the inverting input
xfeedback in fb vss tia_feedback
.ends
