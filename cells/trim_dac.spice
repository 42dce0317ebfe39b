.subckt trim_dac out code0 code1 code2 code3 code4 code5 en pbias dbias vdd vss
* FIXED SOURCE
* The drop on the rppd degeneration carries the source's noise. A plain PMOS with the same 0.43 V of headroom at
* out = 0.65 V and 1.08 V makes about twice the noise power. The filter takes out the noise of pbias above about
* 12 MHz, and the source settles within half an LSB 110 ns after en.
* The filter resistor is three equal strips, so that no strip is bent; each is 0.305 um longer than a third of
* the bent one, for its bends, less its heads.
xrfilter1 pbias filter1 vss rppd w=0.5u l=39.305u  ; 60 kohm in all
xrfilter2 filter1 filter2 vss rppd w=0.5u l=39.305u
xrfilter3 filter2 source_gate vss rppd w=0.5u l=39.305u
xcfilter source_gate vdd cap_cmim w=11.5u l=11.5u  ; 200 fF
xmp_source out source_gate source_tail vdd sg13_lv_pmos w=3.5u l=0.5u ng=7  ; 7 uA, 7 fingers of the pbias diode
xrsource vdd source_tail vss rppd w=0.5u l=50u  ; 25.5 kohm, 0.2 V at 7 uA

* ENABLE
xinv_penable en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_nenable en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u
* While en is low the feed is open and vcas falls through the stack.
xsw_feed feed en_b vdd vdd sg13_lv_pmos w=2u l=0.13u  ; 3 mV at 2 to 3 uA

* CASCODE LEVEL
* The resistor feeds the stack because a PMOS mirror from pbias would leave triode at 1.08 V with vcas near 0.78 V.
* The replica runs near the density of the on switches, so every tail sits near the bottom diode voltage at every code.
* Six equal strips, as the filter's.
xrcascode1 feed cascode1 vss rppd w=0.5u l=46.38u  ; 142 kohm in all, 3.1 uA at 1.2 V
xrcascode2 cascode1 cascode2 vss rppd w=0.5u l=46.38u
xrcascode3 cascode2 cascode3 vss rppd w=0.5u l=46.38u
xrcascode4 cascode3 cascode4 vss rppd w=0.5u l=46.38u
xrcascode5 cascode4 cascode5 vss rppd w=0.5u l=46.38u
xrcascode6 cascode5 vcas vss rppd w=0.5u l=46.38u
xmn_replica vcas vcas replica vss sg13_lv_nmos w=0.8u l=0.5u  ; 3.9 uA/um, the on switches about 3
xmn_level replica replica vss vss sg13_lv_nmos w=8.4u l=10u ng=21  ; about half the unit density at 3.1 uA
xccascode vcas vss cap_cmim w=15u l=15u  ; holds vcas while the drivers switch

* STEERING
* Each bit has one switch pair shared by its units. The on switch is driven to vcas, so it stays saturated and
* cascodes its units, and out sees only six small drains whatever the code.
xinv_p0 code0_b code0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n0 code0_b code0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p0 gate0 code0_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n0 gate0 code0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out0 out gate0 tail0 vss sg13_lv_nmos w=0.15u l=0.25u  ; minimum width, short so that its tail sits with the others'
xsw_vdd0 vdd code0_b tail0 vss sg13_lv_nmos w=0.15u l=0.25u

xinv_p1 code1_b code1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n1 code1_b code1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p1 gate1 code1_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n1 gate1 code1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out1 out gate1 tail1 vss sg13_lv_nmos w=0.15u l=0.35u  ; as bit 0
xsw_vdd1 vdd code1_b tail1 vss sg13_lv_nmos w=0.15u l=0.35u

xinv_p2 code2_b code2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n2 code2_b code2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p2 gate2 code2_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n2 gate2 code2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out2 out gate2 tail2 vss sg13_lv_nmos w=0.3u l=0.5u
xsw_vdd2 vdd code2_b tail2 vss sg13_lv_nmos w=0.3u l=0.5u

xinv_p3 code3_b code3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n3 code3_b code3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p3 gate3 code3_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n3 gate3 code3_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out3 out gate3 tail3 vss sg13_lv_nmos w=0.6u l=0.5u
xsw_vdd3 vdd code3_b tail3 vss sg13_lv_nmos w=0.6u l=0.5u

xinv_p4 code4_b code4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n4 code4_b code4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p4 gate4 code4_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n4 gate4 code4_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out4 out gate4 tail4 vss sg13_lv_nmos w=1.2u l=0.5u
xsw_vdd4 vdd code4_b tail4 vss sg13_lv_nmos w=1.2u l=0.5u

xinv_p5 code5_b code5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xinv_n5 code5_b code5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xdrv_p5 gate5 code5_b vcas vcas sg13_lv_pmos w=0.3u l=0.13u
xdrv_n5 gate5 code5_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsw_out5 out gate5 tail5 vss sg13_lv_nmos w=2.4u l=0.5u
xsw_vdd5 vdd code5_b tail5 vss sg13_lv_nmos w=2.4u l=0.5u

* REFERENCE DIODE
* The units copy this diode of 63 units; it lies inside their array.
* An odd group shares its drain strip with a dummy finger, its gate on vss: one for the diode, one for bit 0.
xpartner_diode dbias vss vss trim_unit
xdiode0 dbias dbias vss trim_unit
xdiode1 dbias dbias vss trim_unit
xdiode2 dbias dbias vss trim_unit
xdiode3 dbias dbias vss trim_unit
xdiode4 dbias dbias vss trim_unit
xdiode5 dbias dbias vss trim_unit
xdiode6 dbias dbias vss trim_unit
xdiode7 dbias dbias vss trim_unit
xdiode8 dbias dbias vss trim_unit
xdiode9 dbias dbias vss trim_unit
xdiode10 dbias dbias vss trim_unit
xdiode11 dbias dbias vss trim_unit
xdiode12 dbias dbias vss trim_unit
xdiode13 dbias dbias vss trim_unit
xdiode14 dbias dbias vss trim_unit
xdiode15 dbias dbias vss trim_unit
xdiode16 dbias dbias vss trim_unit
xdiode17 dbias dbias vss trim_unit
xdiode18 dbias dbias vss trim_unit
xdiode19 dbias dbias vss trim_unit
xdiode20 dbias dbias vss trim_unit
xdiode21 dbias dbias vss trim_unit
xdiode22 dbias dbias vss trim_unit
xdiode23 dbias dbias vss trim_unit
xdiode24 dbias dbias vss trim_unit
xdiode25 dbias dbias vss trim_unit
xdiode26 dbias dbias vss trim_unit
xdiode27 dbias dbias vss trim_unit
xdiode28 dbias dbias vss trim_unit
xdiode29 dbias dbias vss trim_unit
xdiode30 dbias dbias vss trim_unit
xdiode31 dbias dbias vss trim_unit
xdiode32 dbias dbias vss trim_unit
xdiode33 dbias dbias vss trim_unit
xdiode34 dbias dbias vss trim_unit
xdiode35 dbias dbias vss trim_unit
xdiode36 dbias dbias vss trim_unit
xdiode37 dbias dbias vss trim_unit
xdiode38 dbias dbias vss trim_unit
xdiode39 dbias dbias vss trim_unit
xdiode40 dbias dbias vss trim_unit
xdiode41 dbias dbias vss trim_unit
xdiode42 dbias dbias vss trim_unit
xdiode43 dbias dbias vss trim_unit
xdiode44 dbias dbias vss trim_unit
xdiode45 dbias dbias vss trim_unit
xdiode46 dbias dbias vss trim_unit
xdiode47 dbias dbias vss trim_unit
xdiode48 dbias dbias vss trim_unit
xdiode49 dbias dbias vss trim_unit
xdiode50 dbias dbias vss trim_unit
xdiode51 dbias dbias vss trim_unit
xdiode52 dbias dbias vss trim_unit
xdiode53 dbias dbias vss trim_unit
xdiode54 dbias dbias vss trim_unit
xdiode55 dbias dbias vss trim_unit
xdiode56 dbias dbias vss trim_unit
xdiode57 dbias dbias vss trim_unit
xdiode58 dbias dbias vss trim_unit
xdiode59 dbias dbias vss trim_unit
xdiode60 dbias dbias vss trim_unit
xdiode61 dbias dbias vss trim_unit
xdiode62 dbias dbias vss trim_unit

* BIT 0
xunit0_0 tail0 dbias vss trim_unit
xpartner0 tail0 vss vss trim_unit

* BIT 1
xunit1_0 tail1 dbias vss trim_unit
xunit1_1 tail1 dbias vss trim_unit

* BIT 2
xunit2_0 tail2 dbias vss trim_unit
xunit2_1 tail2 dbias vss trim_unit
xunit2_2 tail2 dbias vss trim_unit
xunit2_3 tail2 dbias vss trim_unit

* BIT 3
xunit3_0 tail3 dbias vss trim_unit
xunit3_1 tail3 dbias vss trim_unit
xunit3_2 tail3 dbias vss trim_unit
xunit3_3 tail3 dbias vss trim_unit
xunit3_4 tail3 dbias vss trim_unit
xunit3_5 tail3 dbias vss trim_unit
xunit3_6 tail3 dbias vss trim_unit
xunit3_7 tail3 dbias vss trim_unit

* BIT 4
xunit4_0 tail4 dbias vss trim_unit
xunit4_1 tail4 dbias vss trim_unit
xunit4_2 tail4 dbias vss trim_unit
xunit4_3 tail4 dbias vss trim_unit
xunit4_4 tail4 dbias vss trim_unit
xunit4_5 tail4 dbias vss trim_unit
xunit4_6 tail4 dbias vss trim_unit
xunit4_7 tail4 dbias vss trim_unit
xunit4_8 tail4 dbias vss trim_unit
xunit4_9 tail4 dbias vss trim_unit
xunit4_10 tail4 dbias vss trim_unit
xunit4_11 tail4 dbias vss trim_unit
xunit4_12 tail4 dbias vss trim_unit
xunit4_13 tail4 dbias vss trim_unit
xunit4_14 tail4 dbias vss trim_unit
xunit4_15 tail4 dbias vss trim_unit

* BIT 5
xunit5_0 tail5 dbias vss trim_unit
xunit5_1 tail5 dbias vss trim_unit
xunit5_2 tail5 dbias vss trim_unit
xunit5_3 tail5 dbias vss trim_unit
xunit5_4 tail5 dbias vss trim_unit
xunit5_5 tail5 dbias vss trim_unit
xunit5_6 tail5 dbias vss trim_unit
xunit5_7 tail5 dbias vss trim_unit
xunit5_8 tail5 dbias vss trim_unit
xunit5_9 tail5 dbias vss trim_unit
xunit5_10 tail5 dbias vss trim_unit
xunit5_11 tail5 dbias vss trim_unit
xunit5_12 tail5 dbias vss trim_unit
xunit5_13 tail5 dbias vss trim_unit
xunit5_14 tail5 dbias vss trim_unit
xunit5_15 tail5 dbias vss trim_unit
xunit5_16 tail5 dbias vss trim_unit
xunit5_17 tail5 dbias vss trim_unit
xunit5_18 tail5 dbias vss trim_unit
xunit5_19 tail5 dbias vss trim_unit
xunit5_20 tail5 dbias vss trim_unit
xunit5_21 tail5 dbias vss trim_unit
xunit5_22 tail5 dbias vss trim_unit
xunit5_23 tail5 dbias vss trim_unit
xunit5_24 tail5 dbias vss trim_unit
xunit5_25 tail5 dbias vss trim_unit
xunit5_26 tail5 dbias vss trim_unit
xunit5_27 tail5 dbias vss trim_unit
xunit5_28 tail5 dbias vss trim_unit
xunit5_29 tail5 dbias vss trim_unit
xunit5_30 tail5 dbias vss trim_unit
xunit5_31 tail5 dbias vss trim_unit
.ends

* Unit sigma is about 2.5 % (3.9 mV um, gm/I near 9.4, 4 nm of width), so the midcode step has a 3 sigma DNL near 0.6 LSB.
* A wider unit matches better but has a lower fT, and its noise rises above 20 MHz.
.subckt trim_unit drain gate vss
xmn_unit drain gate vss vss sg13_lv_nmos w=0.3u l=10u  ; 190.5 nA, long and narrow for matching and low gm/I
.ends
