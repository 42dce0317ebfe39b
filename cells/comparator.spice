.subckt comparator inp inn clk en decision vdd vss
* TAIL BIAS FROM EN
* The cell has no bias port, so en itself feeds a 5 uA branch through rppd
* and the tail mirrors it ten times. The load drop then tracks the ratio of
* two rppd resistors, and the preamplifier draws nothing while en is low.
* about 145 kohm, 5.7 uA at tt: 280 um as twenty strips in series, each short of
* its 14 um share by its own pair of contacts (140 ohm at 0.5 um)
xrbias1 en bias1 vss rppd w=0.5u l=13.74u b=0
xrbias2 bias1 bias2 vss rppd w=0.5u l=13.74u b=0
xrbias3 bias2 bias3 vss rppd w=0.5u l=13.74u b=0
xrbias4 bias3 bias4 vss rppd w=0.5u l=13.74u b=0
xrbias5 bias4 bias5 vss rppd w=0.5u l=13.74u b=0
xrbias6 bias5 bias6 vss rppd w=0.5u l=13.74u b=0
xrbias7 bias6 bias7 vss rppd w=0.5u l=13.74u b=0
xrbias8 bias7 bias8 vss rppd w=0.5u l=13.74u b=0
xrbias9 bias8 bias9 vss rppd w=0.5u l=13.74u b=0
xrbias10 bias9 bias10 vss rppd w=0.5u l=13.74u b=0
xrbias11 bias10 bias11 vss rppd w=0.5u l=13.74u b=0
xrbias12 bias11 bias12 vss rppd w=0.5u l=13.74u b=0
xrbias13 bias12 bias13 vss rppd w=0.5u l=13.74u b=0
xrbias14 bias13 bias14 vss rppd w=0.5u l=13.74u b=0
xrbias15 bias14 bias15 vss rppd w=0.5u l=13.74u b=0
xrbias16 bias15 bias16 vss rppd w=0.5u l=13.74u b=0
xrbias17 bias16 bias17 vss rppd w=0.5u l=13.74u b=0
xrbias18 bias17 bias18 vss rppd w=0.5u l=13.74u b=0
xrbias19 bias18 bias19 vss rppd w=0.5u l=13.74u b=0
xrbias20 bias19 bias vss rppd w=0.5u l=13.74u b=0
xmbias bias bias vss vss sg13_lv_nmos w=2u l=1u ng=1 $ one 2 um finger
xmtail tail bias vss vss sg13_lv_nmos w=20u l=1u ng=10 $ ten fingers, 53 uA at tt

* PREAMPLIFIER
* 16 um2 a device for 1.4 mV sigma of pair offset: at 8 um2 the
* comparator's offset came to 8.8 mV at 3 sigma against its 7 mV budget
xminp minus inp tail vss sg13_lv_nmos w=16u l=1u ng=4
xminn plus inn tail vss sg13_lv_nmos w=16u l=1u ng=4
* The end dummies share the outer minus diffusions of the A B B A row.
xmdummy1 minus vss vss vss sg13_lv_nmos w=4u l=1u ng=1
xmdummy2 minus vss vss vss sg13_lv_nmos w=4u l=1u ng=1
* about 14 kohm each for a gain of 4, latch inputs near 0.82 V: 56 um as two strips,
* each short of its 28 um share by its own pair of contacts (70 ohm at 1 um)
xrloadm1 vdd loadm vss rppd w=1u l=27.865u b=0
xrloadm2 loadm minus vss rppd w=1u l=27.865u b=0
xrloadp1 vdd loadp vss rppd w=1u l=27.865u b=0
xrloadp2 loadp plus vss rppd w=1u l=27.865u b=0
xrdummy1 vss vss vss rppd w=1u l=27.865u b=0 $ grounded strips at both ends
xrdummy2 vss vss vss rppd w=1u l=27.865u b=0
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
* 4 um2 a device in the pair and the cross-coupled NMOS, which set the
* latch's share of the offset; 2 um2 in the cross-coupled PMOS, whose share is small
xmswitch common strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ short channel for speed
xmlatchinp drainm plus common vss sg13_lv_nmos w=8u l=0.5u ng=2
xmlatchinn drainp minus common vss sg13_lv_nmos w=8u l=0.5u ng=2
xmcrossnm outm outp drainm vss sg13_lv_nmos w=8u l=0.5u ng=2
xmcrossnp outp outm drainp vss sg13_lv_nmos w=8u l=0.5u ng=2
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
