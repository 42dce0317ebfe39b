trim dac step, fixed source and current noise

.include ../supply.spice
* Left undriven, en floats near 0.83 V, the bias is half on and the sweep jumps between two solutions.
.include ../idle_logic.spice

* BLOCKS
xbias ibias en nbias pbias dbias vdd vss bias_mirror
xdac out code0 code1 code2 code3 code4 code5 en pbias dbias vdd vss trim_dac

* CODE
* The code pins follow vselect, so one dc sweep steps every code.
vselect select vss 0
bcode0 code0 vss v = {vdd} * (floor((v(select) + 0.5) / 1) - 2 * floor((v(select) + 0.5) / 2))
bcode1 code1 vss v = {vdd} * (floor((v(select) + 0.5) / 2) - 2 * floor((v(select) + 0.5) / 4))
bcode2 code2 vss v = {vdd} * (floor((v(select) + 0.5) / 4) - 2 * floor((v(select) + 0.5) / 8))
bcode3 code3 vss v = {vdd} * (floor((v(select) + 0.5) / 8) - 2 * floor((v(select) + 0.5) / 16))
bcode4 code4 vss v = {vdd} * (floor((v(select) + 0.5) / 16) - 2 * floor((v(select) + 0.5) / 32))
bcode5 code5 vss v = {vdd} * (floor((v(select) + 0.5) / 32) - 2 * floor((v(select) + 0.5) / 64))

* OUTPUT HELD AT THE TIA INPUT LEVEL
* i(vsense) is the current that the DAC delivers into out, and hsense copies it to a voltage for .noise.
vhold hold vss dc 0.6 ac 1
vsense out hold 0
hsense sense vss vsense 1

.control
set num_threads=1
dc vselect 0 63 1
wrdata dac_transfer.txt i(vsense)

* NOISE AT CODE 32
* The spectrum is in the plot before the totals.
alter vselect dc = 32
noise v(sense) vhold dec 20 100k 1g
setplot previous
wrdata dac_noise.txt onoise_spectrum
.endc
.end
