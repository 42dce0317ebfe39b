op-amp open loop, input admittance, output impedance and input noise

.include ../supply.spice
.include ../idle_logic.spice

* BLOCKS WITH THE LOOP OPEN AT FB
* As anstil_analog_open, with mean_cancel left out: off, its inner nodes sit on leakage, the operating point then
* needs ngspice's transient fallback, and with the 1 F break below that lands out on the rail at cold.
xbias ibias en nbias pbias dbias vdd vss bias_mirror
xcore in ref out fb nbias en vdd vss tia_core
xdac in vss vss vss vss vss vdd en pbias dbias vdd vss trim_dac
xcomparator out ref clk en_cmp decision vdd vss comparator
cwire_in in vss 15f
cwire_out out vss 20f
cwire_ref ref vss 10f
cwire_nbias nbias vss 10f
cwire_dbias dbias vss 10f
cwire_pbias pbias vdd 10f

* LOOP BREAK
* The inductor closes the loop for the operating point, and the capacitor holds fb at AC ground.
lbreak out fb 1k
cbreak fb break_source 1
vbreak break_source vss dc 0 ac 0

* PHOTODIODE
cdiode in vss 300f
rdiode in vss 10meg
idark in vss dc 0 ac 0

* SLICER
cslicer out vss 100f

* TEST CURRENT INTO OUT
itest vss out dc 0 ac 0

* INPUT SHORT
* Raised to 1 F for the noise run only, so that the noise at out is the op-amp's own.
cshort in vss 1e-18

.control
set num_threads=1
op
print v(in) v(out) v(ref)

* CURRENT INTO IN: GAIN FROM IN AND INPUT ADMITTANCE
alter idark acmag=1
ac dec 50 1k 10g
wrdata open_in.txt v(in) v(out) v(ref)
alter idark acmag=0

* VOLTAGE AT FB: FEEDBACK ADMITTANCE
alter vbreak acmag=1
ac dec 50 1k 10g
wrdata open_fb.txt v(in) v(fb)
alter vbreak acmag=0

* CURRENT INTO OUT: OUTPUT IMPEDANCE
alter itest acmag=1
ac dec 50 1k 10g
wrdata open_out.txt v(in) v(out) v(ref)
alter itest acmag=0

* INPUT VOLTAGE NOISE
* The input source needs an AC magnitude, or the noise run aborts. The spectrum is in the plot before the totals.
alter cshort 1
alter vreference acmag=1
noise v(out) vreference dec 20 100k 1g
setplot previous
wrdata open_noise.txt inoise_spectrum
.endc
.end
