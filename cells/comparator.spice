.subckt comparator inp inn clk en decision vdd vss
* TAIL BIAS FROM EN
* The cell has no bias port, so en itself feeds a 5 uA branch through rppd
* and the tail mirrors it ten times. The load drop then tracks the ratio of
* two rppd resistors, and the preamplifier draws nothing while en is low.
xrbias en bias vss rppd w=0.5u l=280u b=0 $ about 145 kohm, 5.7 uA at tt
xmbias bias bias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ one 2 um finger
xmtail tail bias vss vss sg13_lv_nmos w=20u l=1u ng=10 $ ten fingers, 53 uA at tt

* PREAMPLIFIER
* 8 um2 a device for 1.95 mV sigma of pair offset
xminp minus inp tail vss sg13_lv_nmos w=8u l=1u ng=4
xminn plus inn tail vss sg13_lv_nmos w=8u l=1u ng=4
xrloadm vdd minus vss rppd w=1u l=56u b=0 $ about 14 kohm, gain 4
xrloadp vdd plus vss rppd w=1u l=56u b=0 $ latch inputs near 0.82 V
* The latch's strobe edge kicks plus and minus by hundreds of mV, which
* reaches inp and inn through the pair's overlap capacitance. These
* capacitors hold that kick down at a cost of 1 ns of preamplifier settling.
xcloadm minus vss cap_cmim w=6u l=6u
xcloadp plus vss cap_cmim w=6u l=6u

* LATCH CLOCK
* strobe is high while clk is low and en is high
xmenbn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmenbp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnorn1 strobe clk vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnorn2 strobe enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnorp1 norp clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ series pair drives the switch
xmnorp2 strobe enb norp vdd sg13_lv_pmos w=4u l=0.13u ng=2

* STRONGARM LATCH
* 2 um2 a device in the pair and both cross-coupled pairs
xmswitch common strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ short channel for speed
xmlatchinp drainm plus common vss sg13_lv_nmos w=4u l=0.5u ng=2
xmlatchinn drainp minus common vss sg13_lv_nmos w=4u l=0.5u ng=2
xmcrossnm outm outp drainm vss sg13_lv_nmos w=4u l=0.5u ng=2
xmcrossnp outp outm drainp vss sg13_lv_nmos w=4u l=0.5u ng=2
xmcrosspm outm outp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmcrosspp outp outm vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2
xmresetom outm strobe vdd vdd sg13_lv_pmos w=1u l=0.13u $ reset within 2 ns
xmresetop outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xmresetdm drainm strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xmresetdp drainp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* OUTPUT BUFFERS
* Two inverters a side give the latch outputs equal loads whatever the SR
* state. Driven straight, the NAND that holds a grounded source loads its
* side more, and the latch then repeats its last decision (about 2 mV of hysteresis).
* The first inverter trips low, below the common dip of outm and outp at
* the start of evaluation, so the SR latch sees no set and reset together.
xmbuffer1nm outmb outm vss vss sg13_lv_nmos w=1u l=0.13u $ threshold near 0.5 V
xmbuffer1pm outmb outm vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbuffer2nm setb outmb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbuffer2pm setb outmb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbuffer1np outpb outp vss vss sg13_lv_nmos w=1u l=0.13u $ threshold near 0.5 V
xmbuffer1pp outpb outp vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmbuffer2np resetb outpb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmbuffer2pp resetb outpb vdd vdd sg13_lv_pmos w=1u l=0.13u

* SR LATCH
* outm falls when inp is above inn, which sets decision
xmsetn1 decision setb setn vss sg13_lv_nmos w=0.5u l=0.13u
xmsetn2 setn decisionb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsetp1 decision setb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsetp2 decision decisionb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmresetn1 decisionb resetb resetn vss sg13_lv_nmos w=0.5u l=0.13u
xmresetn2 resetn decision vss vss sg13_lv_nmos w=0.5u l=0.13u
xmresetp1 decisionb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmresetp2 decisionb decision vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends
