output waveform for distortion
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss
.option seed=1 method=gear reltol=1e-4
.temp -20.0
.param vdd=1.08
.param mean=4e-05
.param swing=8e-05
.include cells.spice
output waveform for distortion
.param swing=40u
.param mean=30u
.param peak={mean + swing / 2}
iphoto in vss dc {mean} sin({mean} {swing / 2} 10meg)
.param vdd=1.08
.param mean=4e-05
.param swing=8e-05
.end
