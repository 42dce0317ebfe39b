.subckt tia_opamp inn inp out nbias en vdd vss
* INPUT PAIR
* M1 and M2 lie in one row of 4 um fingers, interleaved ABBA, with a shorted dummy finger at each end.
* At the gate area of 24 by 1 um, a 0.5 um channel twice as wide gives half as much gm again at the same current.
* Its pocket implant raises Vth, but the fourfold W/L lowers Vgs, which leaves the tail more margin at ss -20 C.
xm1 x1 inn tail vss sg13_lv_nmos w=48u l=0.5u ng=12  ; gm 1.26 mS at 65 uA
xm2 x2 inp tail vss sg13_lv_nmos w=48u l=0.5u ng=12
* Each end dummy shares the outer drain diffusion of M1, so its drain is on x1 as drawn.
xmdummy1 x1 vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xmdummy2 x1 vss vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* MIRROR LOAD
* Short and wide for a high mirror pole, and for a Vsg that leaves M1 saturated at ss 85 C.
xm3 x1 x1 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4  ; mirror pole near 3 GHz at tt
xm4 x2 x1 vdd vdd sg13_lv_pmos w=8u l=0.2u ng=4

* TAIL
* Fingers as the nbias diode's, in four rows no wider than the pair.
xm5 tail nbias vss vss sg13_lv_nmos w=128u l=1u ng=64  ; 128 uA, 64 fingers of the diode's 2 uA

* SECOND STAGE
xm6 out x2 vdd vdd sg13_lv_pmos w=180u l=0.15u ng=45  ; gm 12 mS at 1.2 mA
xm7 out nload vss vss sg13_lv_nmos w=46u l=1u ng=23  ; 23 times M11

* LOAD BIAS
xm8 pload nbias vss vss sg13_lv_nmos w=20u l=1u ng=10  ; 26 uA at tt
xm9 pload pload vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4
xm10 nload pload vdd vdd sg13_lv_pmos w=16u l=0.5u ng=8  ; twice M9
xm11 nload nload vss vss sg13_lv_nmos w=2u l=1u ng=1

* COMPENSATION
* Cc follows the pair's gm. Rz sets a left-half-plane zero near 600 MHz: a larger Rz adds margin at the
* crossings, but damps the response at slow below the 160 MHz stretch bandwidth.
xrz x2 miller vss rppd w=0.5u l=6u  ; 3.2 kohm
xcc miller out cap_cmim w=7.5u l=7.5u  ; 85 fF

* POWER-DOWN CLAMPS
* nbias is pulled to vss while en is low, which turns off the tail and M8 but leaves x2 and nload to float:
* x2 near 1.0 V holds M6 0.2 V from conducting, so both gates are clamped.
xinv_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinv_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u
xclamp_x2 x2 en vdd vdd sg13_lv_pmos w=1u l=0.13u  ; M6 off
xclamp_nload nload en_b vss vss sg13_lv_nmos w=1u l=0.13u  ; M7 off
.ends
