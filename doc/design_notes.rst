Design notes
============

Each note is a design failure met while building the first cut, drawing the core or repairing it, with its cause and the fix. The first-cut notes were found on the schematic, in single runs of a bench at one corner (``signoff sim``), in the block benches (``make comparator``, ``make trim_dac``) or in hand-run decks of one block.

Op-amp phase margin of 36 degrees at fast
-----------------------------------------

The first cut had an 8u/0.5u PMOS mirror (about 56 fF on its diode node), 165 fF of Cf and a 330 ohm nulling resistor. The mirror pole sat near 700 MHz, close to the crossover. A shorter mirror (8u/0.25u), Cf of 200 fF and a 1.35 kohm nulling resistor brought the margin to 51 degrees or more at every corner.

Input device at the triode edge at slow
---------------------------------------

A 4u/0.25u mirror needed 0.69 V of Vsg at ss and 85 C, which left M1 3 mV of margin and gave 8 mV of systematic offset. Widening the mirror to 8u lowered Vsg to 0.60 V, for 100 mV of margin and 1.4 mV of offset.

Degenerated mirror lost the bandwidth at slow
---------------------------------------------

rppd source resistors under the mirror lowered the noise at typical, but at slow they took the headroom and the bandwidth fell to 84 to 114 MHz. We removed them and raised gm1 with more tail current (50 uA a side instead of 35 uA).

DC loop gain of 43 dB at slow
-----------------------------

The NMOS load of the second stage limited the output resistance (gm/gds of about 24 at L of 1 um). M7 stays at 1 um, which adds no overlap capacitance on ``out``, and M6 went to 0.15 um. The DC loop gain is now 47 dB or more.

Output load of the second stage from nbias
------------------------------------------

Mirroring nbias straight into the second stage at L of 1 um would have put about 1.2 mm of NMOS width on ``out``. The op-amp makes its own load bias from a mirrored 20 uA (M8 to M11), so M7 runs at a higher current density.

Noise densities read by sweep index
-----------------------------------

ngspice's ``meas`` does not read the noise plot. The noise bench takes the spot densities at 10 and 100 MHz by the index of the sweep point instead, and says so beside the lines.

DAC capacitance on the input grew with the code
-----------------------------------------------

With the steering switches driven to vdd, the on switch sat in triode and the input saw every unit drain of the bits that were on: 10.5 fF at code 0, 25 fF at 32 and 39 fF at 63. Driving the on switch to a cascode level (``vcas``) keeps it saturated, which holds the capacitance to 7 to 11 fF at every code.

Cascode level could not come from pbias
---------------------------------------

A PMOS mirrored from pbias has a vdss near 0.34 V at every length, so it would fall into triode at 1.08 V with ``vcas`` near 0.78 V. The cascode stack is fed from an rppd resistor, and the level depends only logarithmically on that current.

Mid-code DNL of -0.34 LSB with equal switches
---------------------------------------------

The bit 5 switch, carrying 32 times the current of bit 0, pulled its tail lower than the others. Sizing the switches for equal current density removed it, leaving 0.02 LSB at typical.

Steady 157 nA error in a transient of the DAC
---------------------------------------------

Under ngspice's default trapezoidal integration, the current into ``out`` read 157 nA above the operating point after the enable step, while every node voltage agreed with the operating point. With ``method=gear`` it agrees, so every bench runs with ``method=gear reltol=1e-4``.

Comparator repeated its last decision
-------------------------------------

Driving the NAND SR latch straight from the StrongARM outputs loaded the two sides unequally, depending on the latch's state. The latch tended to repeat its last decision, so +1 mV read as 0 and the trip points sat about 2 mV apart. Two inverters on each side now give equal loads, and the first inverter is skewed (threshold about 0.5 V) so that the shared dip at the start of evaluation never sets and resets the SR latch together.

Latch clock kicked the comparator inputs
----------------------------------------

The latch clock's edge moved the preamplifier outputs by hundreds of millivolts, which reached ``inp`` and ``inn`` through the pair's overlap capacitance as 7.1 mV peak to peak. A 54 fF cap_cmim on each preamplifier output cut the kick to 2.5 mV, at a cost of about 1 ns of preamplifier settling.

False trip point from a decision glitch
---------------------------------------

Reading the trip point from the time ``decision`` crossed mid-rail caught a short pulse and gave a false reading of 2 mV. The comparator bench now samples ``decision`` at each rising clock edge, as the logic does.

Co-simulation library named .so
-------------------------------

``vlnggen`` names its library after the first ``.v`` file on its command line, so with only ``.sv`` files it wrote a file called ``.so``. The Makefile renames it to ``cal_sar_cosim.so``.

Whole-circuit decks without the analog level
--------------------------------------------

The first cal run stopped with ``unknown subckt anstil_analog``, because ``cells/anstil.spice`` did not include the level below it. It now includes ``anstil_analog.spice``.

Saturation bench without the comparator
---------------------------------------

The ``sat`` bench listed only the three checked cells, so its netlist lacked the comparator that ``anstil_analog`` instantiates, and the device list could not be built. The bench now lists all four leaf cells, and the script still checks only the devices below ``tia_core``, ``bias_mirror`` and ``trim_dac``.

Repairs before and after the layout
-----------------------------------

These were met while repairing the first cut. Figures on the schematic come from single ``signoff sim`` runs of ``signoff/anstil.toml`` and of the crossing corners in ``crossings/anstil.toml``. Figures on the extraction come from the same benches once ``tia_core`` had its ``layout`` key.

Phase margin of 46 degrees with best-case passives at 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With best-case passives the zero of Rf and Cf rises to about 190 MHz, so the feedback network still lagged by 30 degrees at a 183 MHz crossover, and the 1.35 kohm nulling resistor put its zero at 1.3 GHz, where it gave no lead. Cc went to 64 fF, which raised the crossover to 215 MHz, and Rz to 5.2 kohm, which brought its zero near 500 MHz. The mirror went to 0.2 um. The worst crossing then read 50.6 degrees on the schematic, and slow kept 162 MHz.

The extraction took 4 degrees more
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the first extraction of the repaired core, ss at 1.08 V and 85 C with best-case passives read 46.8 degrees against 50.6 on the schematic, mostly from the wiring of the mirror node (see the layout notes). A smaller Cc made it worse on the extraction. Rz of 7.8 kohm moved the zero near 320 MHz and gave 49.6 degrees there, with 161 MHz at slow. It was first drawn as a 1 by 30 um strip, which stood 30 um above the PMOS row, and is now 0.5 by 15 um, for the same resistance and margin in half the height.

A shorter mirror raised the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.15 um mirror gave one degree more than 0.2 um but 2.4 nA more noise, because its gm rises. The mirror stays at 0.2 um, which costs about 1 nA.

A narrower M6 took the saturation margin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M6 with 35 fingers gave 0.6 degrees more, but its margin at cold fell from 45 to 34 mV. M6 keeps 45 fingers.

DAC bias settled too late after enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 4 uA dbias branch charged the 63 unit gates (about 4 pF) through a diode of 21 units and took 270 to 384 ns to settle within half an LSB, slowest at slow. A 12 uA branch into a diode of 63 units settles in 134 to 191 ns at every corner and crossing, well before the first evaluation at 325 ns or later.

No cascode on the 14 uA mirror
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

pbias sits at 0.235 V at ss, 1.08 V and 85 C, which leaves no room for two saturation voltages of 0.11 to 0.15 V each. The mirror stays plain, and its ratio still drifts from 0.645 to 0.844 with DIBL.

DAC reference, enable and noise
-------------------------------

These were met while moving the ``dbias`` diode into ``trim_dac``, adding its enable and lowering its noise. DAC figures come from ``make trim_dac`` and ``make trim_dac-CORNER`` on the schematic, the settling from the benches ``dac`` and ``bias`` (``signoff sim``) and from a hand-run copy of the DAC bench that also reads the fixed source's current, and the front end's noise from ``signoff sim signoff/anstil.toml noise`` on the extracted core. The DAC's share of the front end's noise is taken on each noise run's own deck, with the DAC and its source replaced by a noiseless current of the same value.

==========================  ========================  ========================
at slow                     before                    after
==========================  ========================  ========================
front end ``in_rms_na``     54.56 nA                  53.60 nA
DAC and source share        19.07 nA                  16.11 nA
``noise_rms_code32_na``     17.25 nA                  14.65 nA
==========================  ========================  ========================

The units' own channel noise is most of what is left: 32 units of 0.3 by 10 um give about 12.7 nA at code 32 with their gates held ideally, and the degenerated source about 8 nA. A narrower or shorter unit lowers it further (0.2 by 10 um took about 0.3 nA more off the front end) at the cost of matching, and we kept the unit's sigma near 2.5 %.

Degeneration alone raised the noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

rppd degeneration under the fixed source, the pbias diode and the dbias branch, with no filter, gave 54.71 nA at slow against 54.56 nA. The source's own noise fell, but the 1 um PMOS fingers left about 150 fF on pbias instead of about 380 fF (estimated from the gate areas), so its pole rose from about 26 to about 54 MHz and the noise of pbias reached the source over more of the band. An RC filter on the source's gate (60 kohm, 200 fF) takes it out above about 12 MHz.

A slower filter delayed the sink as well
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 80 kohm and 290 fF the source settled within half an LSB 192 ns after ``en`` at slow and cold. The filter's charge flows through pbias, so pbias and the dbias branch lagged with it, and the sink took 179 ns. With 240 kohm and 100 fF the whole DAC took 231 ns at slow. 60 kohm and 200 fF settle the source in 106 ns and the whole DAC at code 32 in 156 ns, for 0.05 nA more noise.

Gate resistor on the units slowed the settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

10 kohm between the reference diode and the unit gates lowered the front end's noise by 0.12 nA, but with the unit gates it added a second pole, and the DAC settled in 235 ns at slow instead of 108 ns. It was removed.

Bit 0 switch left saturation at fast
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bit 0 switch ran at half the others' density and had -2 mV of margin at fast with ``out`` at 0.55 V. Lengthening it to 1 um for equal density made it worse (-14 mV), because a longer channel has a lower threshold in this kit, and its tail rose. The switches of bits 0 and 1 are now shortened to 0.25 and 0.35 um, which gives 30.5 mV or more at the four corners and 15 mV at the worst crossing (ss, 1.32 V, -20 C).

Cascode feed of 142 kohm
~~~~~~~~~~~~~~~~~~~~~~~~

The feed of the cascode level was labelled 290 kohm and 2 uA. rppd's ``l`` is the length of one of its ``b + 1`` segments, so the strip is 142 kohm and carried 3.1 uA at tt, with ``en`` low as well, where 1.5 uA had been inferred from the label. The comments now give the simulated values. With the feed opened, the supply current of ``make trim_dac`` with ``en`` low is that of the bench's bias source alone (``idd_off_ua`` 21.06 to 21.31 uA at the four corners), where it was 1.6 to 4.5 uA more.

The bias bench loaded nbias with the old tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``bias`` was written while the tail was 100 um in 50 fingers, and a parameter widened it for the repair. Once the tail became 128 um in 64 fingers, the bench still loaded ``nbias`` with the old tail. It now carries M5 as drawn, and settles in 62.0 to 91.1 ns against 61.2 to 89.4 ns before (``signoff sim signoff/anstil.toml bias`` at the four corners).

Dummy units on dbias would miss the settling budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``dac`` bench with 50 more unit gates on ``dbias``, as a ring of dummy units with their gates on the diode would add, settles in 261 ns at slow against the 225 ns budget (158 ns without). We plan the dummy units of the drawn array with their gates on vss.

Noise margin
------------

These were met while bringing the input noise to 50 nA or less, and the op-amp's side to 48 nA or less with the DAC made noiseless, at every locked corner and crossing. Every figure is on the extraction of the drawn core with the other blocks as schematics, from ``signoff sim`` of ``signoff/anstil.toml`` at the locked corners and of ``crossings/anstil.toml`` at the crossings (benches noise, loop, ac, sat and thd), and from ``make noise_split``. The crossing named below is ss, 1.08 V, 85 C with best-case passives, where the noise and the phase margin were worst.

Noise split by contributor
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make noise_split`` (``runs/noise_split.txt``) runs the noise bench's own deck, 1 to 120.2 MHz, at every corner and crossing, then again with Rf's six strips noiseless, with the DAC, its fixed source and its bias replaced by a noiseless current, and with both. The strips keep their resistance and capacitance, since only the kit's noise switch of each r3_cmc resistor is turned off (``sw_noise=0``). The replacement current is the DAC's own at that corner, about -0.9 uA into ``in`` at code 100000, with the DAC's capacitance on ``in`` read at 100 MHz (9 to 13 fF). The op-amp and the rest is the difference, and the run with both swapped gives the same figure to 0.001 nA, so the three shares are independent. The figures before the repair are the same target's record made before it.

=================================  ==========  ==========  =============  =============
nA rms, 1 to 120.2 MHz             slow,       slow,       crossing,      crossing,
                                   before      after       before         after
=================================  ==========  ==========  =============  =============
all                                54.56       41.38       56.14          42.94
Rf                                 20.57       20.63       22.58          22.67
DAC, fixed source and bias         17.54       17.43       17.51          17.40
op-amp and the rest                47.40       31.35       48.33          32.05
all but the DAC                    51.67       37.53       53.34          39.26
=================================  ==========  ==========  =============  =============

The first split gave the DAC 19.1 nA at slow, because its noiseless replacement took away its capacitance on ``in`` as well. The op-amp's noise across those 12 fF is 7.5 nA of it in quadrature, and belongs to the op-amp's share. A ``.noise`` run with a summary of every device at the crossing, each device's share of the output noise scaled to the input figure, put the mirror first at about 37 nA (30 of channel noise, 15 of induced gate noise and 14 of flicker noise over its 1.6 um2 a side), then the pair at 28 nA and Rf at 22 nA. M9 and M10, the reference's 200 ohm source, the bias mirror and M8 gave 6 to 9 nA each.

Raising the pair's current lost the stretch bandwidth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first attempt kept the 24u/1u pair and raised the tail to 150 uA (fifty 3 um fingers), with Cc raised to 88 fF and Rz cut to 5.8 kohm to hold the zero. It gave 47.3 nA without the DAC at slow and 49.0 at the crossing. gm1 rose by 35% for 60% more current, and the mirror's gm rose by 32% with it. The crossover moved to 250 MHz at slow with 67.5 degrees of margin, which damped the response: the bandwidth at slow fell to 154.4 MHz, under the 160 MHz stretch. The pair's Vgs rose by 35 mV, so the tail's margin at cold fell from 56 to 25 mV. A mirror of 16u/0.4u a side, the same W/L over four times the area, halved its flicker noise and gave 45.6 and 47.1 nA and 164.7 MHz, but left 48.8 degrees at the crossing. Twice the current in the load bias chain gained 0.15 nA and was dropped.

The 1 um pair gave a third of its gm away
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's 1 um channel had been chosen against a shorter one of the same W/L, whose pocket implant raises Vth. At the same gate area the comparison turns over: in single-device sweeps at ss, 48u/0.5u runs at 0.87 mS for 50 uA at 85 C against 0.58 mS for 24u/1u, with 54 mV less Vgs, and at -20 C at 1.17 against 0.79 mS with 29 mV less. The second attempt drew the pair as 48u/0.5u a side in twelve 4 um fingers, which keeps the row's order and finger count and shortens the row, with the old Cc and Rz. It gave 37.5 nA without the DAC at slow and 39.2 at the crossing, with 54.8 degrees there. But the crossover went to 380 MHz at slow, and the response lost the slight peaking that carried it past 160 MHz: 159.8 MHz at slow and 157.8 at cold.

Tail fingers of 5 um carried more a micron
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail first went to two rows of ten 5 um fingers, to stay within the shorter pair row. At the gate voltage of the nbias diode's 2 um fingers, a 5 um finger carries 25 to 39% more current a micron over the corners (single-device runs), so the 100 um tail ran at 125 uA at slow instead of 100, and its ratio rested on the narrow-width effect. The tail is now 64 fingers of the diode's own 2 by 1 um in four rows of 16, each no wider than the pair row, with the nbias and nload buses between the middle two rows. It carries 128 uA, and the figures moved by less than 1 nA, 0.3 degrees and 1.3 MHz (``signoff sim`` of ac, loop, noise, sat and thd at the four corners and of the crossings).

Rz held the margin that the bandwidth needed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair's gm the zero of the 7.8 kohm Rz at 320 MHz lay below the crossover, and its lead held 61 degrees at slow, too damped for the stretch bandwidth. A smaller Rz gives less lead: with Cc at 64 fF, 5.8, 4.2 and 2.7 kohm gave 165.1, 170.8 and 178.6 MHz at slow and 53.4, 51.4 and 48.7 degrees at the crossing, and a larger Cc gave more margin and less bandwidth. Cc of 85 fF with Rz of 3.2 kohm, a zero near 600 MHz, gives 166.5 MHz at slow with the crossover back near 280 MHz, 53.2 degrees at the crossing and 59.0 at fast.

The repair, against the figures before it (worst over the locked corners, and over the six crossings):

=============================================  ==================  ==================
figure                                         before              after
=============================================  ==================  ==================
noise, locked corners (nA)                     54.56 at slow       41.38 at slow
noise, crossings (nA)                          56.14               42.94
noise without the DAC, locked corners (nA)     51.67 at slow       37.53 at slow
noise without the DAC, crossings (nA)          53.34               39.26
phase margin, locked corners (deg)             55.09 at fast       59.03 at fast
phase margin, crossings (deg)                  49.53               53.18
bandwidth at slow (MHz)                        161.54              166.52
least bandwidth, locked corners (MHz)          161.54 at slow      165.79 at cold
THD at 1.08 V, -20 C (dBc)                     -63.87 at cold      -65.52 at cold
saturation margin at 1.08 V, -20 C (mV)        45.28 at cold       43.12 at cold
tail margin at cold (mV)                       56                  71
drawn core alone, ``bw`` (MHz)                 160.9 at slow       164.0 at cold
supply current at tt (mA)                      1.47                1.50
=============================================  ==================  ==================

The saturation margin is M6's at the crest of the tone. It fell by 2 mV because the mirror's Vsg, now 43 mV above M6's at slow, offsets the loop by about 3 mV and lifts ``out`` with it. At the crossings THD is -63.1 dBc or less and the saturation margin 15.9 mV or more (sf, 1.08 V, 85 C; 18.4 mV before). The wiring on ``in`` fell from 31.6 to 22.7 fF with the shorter row. At tt the offset after trim reads -0.68 and -0.15 mV at 0 and 2 uA of dark current, and -7.04 to 6.59 mV as mean and 3 sigma over 20 mismatch samples (-8.69 to 7.72 before). The model's bandwidth is within 0.32% of the transistors' at every corner.

With the DAC's repair and the tail of 2 um fingers merged, ``make noise_split`` of 04:08 UTC reads 40.2 nA at slow (Rf 20.6, the DAC with its source and bias 14.8, the op-amp and the rest 31.2) and 42.1 nA at the crossing (22.7, 15.4 and 31.9), and the sign-off of ``make check`` 31.8 to 40.2 nA over the four corners.

Layout notes
------------

These failures were met while drawing ``tia_core`` with ``layout/tia_core.py``. They were found by the kit's KLayout deck and the LVS match of ``signoff run --only drc,lvs`` and ``signoff extract`` on scratch configurations of the core and of the feedback network alone.

Rails merged into guard rings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A wide Metal1 rail merged into a ring's side sat 0.185 um from the generator's gate strap inside, under the 0.22 um that rule M1.e asks beside wide lines. Narrow necks of 0.26 um now join each ring to its rail.

Gate strap against long gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``conn_gates 1``, full source and drain vias and a gate of 0.42 um or more, the generator's Metal2 strap landed 0.105 um from the strip ends (M2.b). Those devices use ``viasrc 80 viadrn 80``, or pads on each finger joined by a Metal3 bus.

Notches at strap ends
~~~~~~~~~~~~~~~~~~~~~

The generator's gate strap is 0.2 um tall at its ends against 0.29 um pads, so a wire butted to its end left a 0.045 um notch (M2.b). Wires now overlap the strap by 0.3 um.

Via2 cuts too close
~~~~~~~~~~~~~~~~~~~

Magic's 0.2 um via boxes at a 0.4 um pitch gave cuts 0.21 um apart, under V2.b (0.22 um). Vias are placed at a pitch of 0.42 um or more.

Via at a track's end
~~~~~~~~~~~~~~~~~~~~

A Via2 flush with a Metal3 track's end and side failed the end-cap rule M3.c1. Tracks run 0.1 um past their last via.

Placement by the generator's boundary
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``gencell`` puts a device's boundary box, not its drawn extent, at the lower-left corner of the box. For a MOS with ``guard 1`` that is the ring's centre line. The script computes each device's half size from the generator's rules and places it by that box.

Separate rppd strips at the generator's spacing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Strips 0.48 um apart, as the generator packs them, left pSD 0.12 um and SalBlock 0.08 um apart (pSD.b 0.31 um, Sal.b 0.42 um). The Rf strips stand 1.0 um apart.

Cf missed the via stack of in
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 12 um strips and a smaller Cf, the Metal5 plate missed the via stack of ``in`` and LVS reported a cap_cmim with no bottom plate on ``in``. Cf now moves down wherever it must cover that stack.

Top plate of Cf
~~~~~~~~~~~~~~~

The Metal5 plate lies under the whole TopMetal1 plate, so ``fb`` cannot come down inside the capacitor. The TopMetal1 plate reaches past the Metal5 plate to a Metal5 island of its own, with TopVia1 there.

Narrow Rz head under the Metal2 area rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With Rz at 0.5 um, the generator's Metal2 on its upper head was 0.36 by 0.37 um, under the 0.144 um2 of M2.d. A 0.6 um Metal2 pad now lies under the via stack on that head.

Miller fault stopped applying
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted Miller fault's context held the old Rz and Cc lines, so after the repairs its patch no longer applied and the fault check would have failed for want of a copy. It was written again against the schematic without wire loads, and now patches the drawing too.

No EXTBlock from Magic
~~~~~~~~~~~~~~~~~~~~~~

Magic writes rppd without EXTBlock (111/0), and then DRC passes while LVS finds no rppd. The script adds EXTBlock over each resistor's poly, grown by 0.18 um, after ``gds write``.

The mirror node loaded by its neighbours
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn core lost about 4 degrees of phase margin against the schematic (49.6 against 53.6 degrees at tt, ``signoff sim`` of ``loop`` on the extraction). Removing the extracted capacitors of one net at a time showed that most of it came from the mirror node ``x1`` (24.6 fF of wiring against 3 fF estimated, 3.5 degrees), coupled to ``x2``, ``tail`` and ``vdd``. Spacing the tail and ``x2`` tracks 0.4 um from the ``x1`` track over the pair gained 0.4 degrees. The rest was taken up on the schematic, which is now tuned against the extraction.

Gate pads of the shorter pair under M2.d
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With gates of 0.5 um the generator's Metal2 pad over each gate contact of the pair is 0.28 by 0.29 um, under the 0.144 um2 of M2.d, and the kit's deck flagged every one. Each pad now reaches 0.42 um outwards on Metal2, away from the strips' vias.

Tail rows wider than the pair row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair in 0.5 um fingers and the tail still in fifty 2 um fingers, the tail rows stood about 6 um beyond the pair row at each end, under the ``ref`` riser and the vss spine that the script places by the pair's edge. LVS found ``ref`` joined to ``nbias`` and vss, and the matching test read the B fingers on those nets. The tail is now ten 5 um fingers a row, narrower than the pair. Drawing the pair as 24 fingers of 2 um a side instead kept the tail, but lengthened the row, the ``in`` bus and the ``x1`` track, and changed the finger count that the matching test holds.

M8 and M11 off their rail necks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

M8 and M11 stood at the centre line of the lower tail row. With the taller 5 um tail fingers their rings rose off the necks to the vss rail, and LVS found them joined to vss only through the substrate. Each is now placed by its own height on the lowest ring line, which is where it stood before.

DAC bench bled the bias current to ground
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The DAC's own bench (``make trim_dac``) put the 1 Mohm of its 20 uA bias source from ``ibias`` to ground, so the mirror received about 19.7 uA, while the front-end benches put it across the source and feed about 20.6 uA. The model's DAC deck, which follows the front end, read an LSB of 209 nA at tt where the DAC bench read 200 nA. The DAC bench now puts the resistor across the source, as the front end does. Its figures moved by about 5 %: source 6.55 to 8.76 uA and full scale 11.1 to 15.1 uA over the corners and crossings, settling 134 to 191 ns, and the least output margin 7.2 mV at ff, 1.08 V, 85 C with best-case passives (``make trim_dac``, ``make crossings``). No row of the sign-off used that bench.

Model notes
-----------

The model (``anstil/model.py``) treats the op-amp as a Thevenin source with the slicer, comparator and wiring on ``out``:

- A(s) = A0 (1 - s/z) / ((1 + s/p1)(1 + s/p2)) and Zo(s) = Ro (1 + s/zo) / ((1 + s/p1)(1 + s/p2)).
- The node equation at ``in`` gives Zt = (A Zf - Zo) / (1 + A + s Cin (Zf + Zo)), with Zf = Rf / (1 + s Rf Cf). The loop gain is T = A / (1 + s Cin (Zf + Zo)), and the band edge lies 3 dB below Zt at 10 MHz.
- The input noise is ``i^2 = 4kT/Rf + en(f)^2 |1/Zf + s Cin|^2 + idac(f)^2``, each density as ``white^2 (1 + corner/f)``, over 1 to 120 MHz.
- The static transfer y = a1 e + a2 e^2 + a3 e^3 about the tone's mean output gives ``HD2 = a2 Y / (2 a1^2 |1 + T|)`` and ``HD3 = |a3 - 2 a2^2 T / (a1 (1 + T))| Y^2 / (4 a1^3 |1 + T|)``, with T at 10 MHz and ``Y = 20 uA |Zt|``. The headroom is the peak-to-peak current at which the output's upper peak reaches the level where the incremental gain has halved.
- The residue is out - ref = Rf (Idark + code LSB - Isource) + Vos after a 6-bit search in which a decision of 1 clears the trial bit, as in ``cal_sar``.

The bench (``anstil/model_bench.py``) runs four block decks at each corner on the extracted core and the schematic blocks:

==================  ================================================  =======================================
deck                runs                                              gives
==================  ================================================  =======================================
open_loop.sp        loop opened at fb (1 kH to out, 1 F to ground);   A from in, Zo, Yf = Yin v(in)/v(fb),
                    ac with a current into in, a voltage at fb, a     Rf, Cf, Cin (mean over 10 MHz to
                    current into out; noise with in shorted           1 GHz), en
transfer.sp         closed-loop DC sweep of the photocurrent,         a1, a2, a3 at 30 uA, headroom, Vos
                    -10 to 150 uA
trim_dac.sp         DC sweep of the codes, noise at code 32           LSB, fixed source, DAC noise
comparator.sp       DC sweep of inp - inn with the latch in reset     comparator offset
==================  ================================================  =======================================

A(s) is fitted in log magnitude and phase from 1 kHz up to the crossover of the measured loop gain, with p2 held at or above that crossover. The fit is SciPy's bounded least squares (``scipy.optimize.least_squares``, trust-region reflective, with a finite-difference Jacobian) over log A0, log p1, crossover/p2 in [0, 1] and 1 GHz/z, so that p2 and z pass through infinity. It starts from six points, p2 at ten times the crossover and at the crossover, each with no zero and with a zero at the crossover in either half plane, and keeps the lowest residual. Zo(s) is fitted from one start over log Ro and 1 GHz/zo, without bounds, with p1 and p2 from A(s). A fit that has not converged after 1000 evaluations, or that has fewer than 8 frequencies in its band, stops the bench. At every corner the fit puts p2 out of reach and carries the excess phase of the higher poles as a right-half-plane zero at 2.2 to 4.5 GHz, so the op-amp reads as one pole and that zero below the crossover. The comparator offset of the model is the preamplifier's DC balance point alone, about zero at every corner: the latch and its kickback are not in it.

Gain read from ref
~~~~~~~~~~~~~~~~~~

With A taken from ``ref`` and no output impedance, the measured tables gave 189.9 MHz at tt against 203.6 MHz. The mirror puts its pole in the path from ``in`` only, which is where the loop drives the op-amp, so the bench now drives ``in``.

Feedback network missing from the load on out
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Opening the loop at fb leaves Cf in series with Cin (about 140 fF) off ``out``. A from ``in`` alone gave 193.2 MHz. A current injected into ``out`` gives Zo, and the Thevenin form brings the measured tables to 1.0 to 1.7 % low at every corner.

Two-pole fit on the wrong features
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fitted up to three times the crossover, the two-pole gain gave the bandwidth 7 to 14 % high. Fitted from several starts without a bound, it spent p2 and z on a doublet near 20 to 70 MHz and gave 3.5 to 11 % low. Fitting up to the crossover, with p2 held at or above it, gives the same answer from every start.

DAC sweep with en floating
~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DAC deck did not drive ``en``, which floated at 0.83 V. The bias was half on, and the sweep jumped between two solutions (a first step of 535 nA). The deck now includes the idle logic levels.

Noise run aborted
~~~~~~~~~~~~~~~~~

``noise`` stopped with "Too many iterations without convergence" while its input source had no AC magnitude. The deck sets ``acmag=1`` on ``vreference`` first.

Transfer sweep at a tight tolerance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``reltol=1e-9`` from the start, the operating point failed after 50 s ("Transient op failed"). The deck now finds it at the usual tolerance, then sweeps at ``reltol=1e-6``. The fit's residual is 7 nV rms.

Comparator noise referred to its input over the whole band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first estimate of the comparator's noise integrated ngspice's input-referred density from 1 kHz to 10 GHz and gave 907 uV rms at tt. Above the preamplifier's pole the density is divided by a falling gain and grows without bound, so the integral measured the sweep's end. The deck now integrates the output noise over the band and divides it by the gain at 1 kHz, which gives 175 uV rms at tt.

Records took the corner from the deck's title
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make dynamic_range`` marked every transistor point at cold as failed, because its writer read the corner from the run deck's title, which names the process (ss), shared by slow and cold. The writer now takes the corner from the run folder's name, and was rerun over the same run folders.

Model under the Cf fault
~~~~~~~~~~~~~~~~~~~~~~~~

With Cf at half its value (the planted fault ``cf_half_value``) the response peaks, and the model's bandwidth rises with the transistors' but agrees less well: 271.2 against 301.7 MHz at tt, 8.6 to 14.8 % apart over the corners (``make fault_model``). The fit runs only up to the loop's crossover, and with the peaking more of the response lies above it; we have not traced the difference further. The design as built peaks by 0.13 dB at most, where the model agrees within 3.5 %.

Noise bench stopped short of 120 MHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model's noise over 1 to 120 MHz came out 4 % above the noise bench at every corner. The bench's sweep of 50 points a decade with a stop at 120 MHz ended at its last point below the stop, 114.8 MHz, so ``in_rms_na`` left out the top of the band. Its stop is now 121 MHz, which ends the sweep at 120.2 MHz and keeps the spot densities at their sweep indices. At slow the bench now reads 54.6 nA, against 52.0 nA before, and at the worst crossing (ss, 1.08 V, 85 C, best-case passives) 56.1 nA, under the specification's 60 nA.

Own solver stopped short of the minimum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench first fitted A(s) and Zo(s) with its own Levenberg-Marquardt solver, 100 rounds without a test of convergence. Its three starts ended at different zeros, 2.60 to 2.62 GHz at tt, where SciPy's ``least_squares`` reaches 2.626 GHz from every start at a lower residual. The bandwidth moves by 0.03 % at most (251.35 to 251.29 MHz at fast). With only the three old starts, p2 at ten times the crossover, SciPy found one minimum under the Cf fault at cold, p2 out of reach (243.2 MHz, 12.1 % from the transistors). The old solver had clipped one step onto the bound and found a deeper one, p2 at the crossover with a left-half-plane zero at 209.6 MHz (235.6 MHz, 14.8 %). The fit now also starts with p2 at the crossover, and finds that minimum again. At the design's corners every start ends at the same point.

Logic notes
-----------

A search that ignored its last decision passed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The logic bench first held the final code only to within one LSB of the best code. A copy of ``cal_sar`` whose last bit ignored the decision ended within that band and gave no failure. The bench now also holds the final code to the one an exact binary search reaches, the largest code that the comparator sees at or below zero, and the same copy gives 167 failures.

en tied to vdd left the code unknown
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The documents gave ``en`` as the enable and said that the front end trims at enable, but not that ``en`` must start low, and the specification's "at power-up" invites a user to tie it to vdd. ``cal_sar`` clears its synchroniser only while ``en`` is low, and its state only through that synchroniser. In a short Icarus run of ``rtl/cal_sar.sv`` with ``en`` high from time zero and the clock running (2026-12-23, not kept in the project), ``code``, ``done`` and ``en_cmp`` were still unknown after 40 rising edges; one low pulse of ``en`` then gave a full search and ``done``, ending on code 22, the largest code at or below the run's crossing. The README and the datasheet now say that ``en`` must be low at power-up and rise only once vdd is in range and ``clk`` runs.

Flow notes
----------

Floorplan too small for the power grid
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first floorplan of ``cal_sar`` had a core of 120 sites by 14 rows (57.6 by 52.9 um). The platform's power grid stopped with PDN-0185, because the core had no room for its first TopMetal2 stripe beside the ring. A core of 134 sites by 16 rows (64.3 by 60.5 um) holds it, at 44% utilisation.

Floorplan snapped the core off a row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core's lower edge at 17.64 um, the floorplan snapped it up to 18.90 um, the next whole row of 3.78 um, and built 15 rows instead of 16. The core now starts at 18.90 um and ends on a row edge, and its left edge is on a whole site.

Asynchronous enable without an input delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``check_setup`` warned that ``en`` had no input delay, since it carried only its bound (``set_max_delay 5 -ignore_clock_latency``). A zero input delay against ``clk`` names a clock for it. The bound still replaces the recovery check, and its hold check stays false, since the synchroniser times the release.

A bound on extend took the output delay off it
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``extend`` was first bounded as ``en`` is, with ``set_max_delay 5``. Its path ends at ``cancel_on``, whose output delay is 45 ns, and OpenSTA subtracted that from the 5 ns bound, which gave a setup slack of -40.38 ns. ``extend`` now has a zero input delay and no hold check, and the output delay of ``cancel_on`` alone holds the path to 4.75 ns; the routed flow gives 3.715 ns of setup slack, on ``done`` to ``cancel_on``.

Power-down notes
----------------

These were met while adding the enables of ``tia_core`` and ``trim_dac`` and the bench ``powerdown``, on single ``signoff sim`` runs of ``signoff/anstil.toml`` with the core extracted.

Most of the idle current was the cascode feed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``powerdown`` run, before ``trim_dac`` had its enable, read 3.16 uA at tt. The device currents at the end of that run put 3.08 uA in the replica and level diodes of the DAC's cascode stack and about 70 nA in everything else. The feed is 142 kohm, not the 290 kohm its comment gave, because the kit's rppd takes ``l`` per segment of a bent resistor. A PMOS switch now opens the feed while ``en`` is low, and the front end draws 0.017 to 0.18 uA at the locked corners. At ff, 1.32 V, 85 C with best-case passives, which ``make crossings`` records, it draws 2.70 uA (2.55 uA at 1.08 V), all of it subthreshold leakage: in that run the two on switches of the extracted core that hold a gate off carry 1.06 and 0.49 uA, and the 14 uA branch of ``bias_mirror`` leaks 0.17 uA through its pbias switch. The row's 2 uA binds at the locked corners, where leakage is far lower.

Unused gate pads under the Metal2 area rule
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clamps and their inverter are one-finger devices of 1 um, whose generator puts a Metal2 pad of 0.2 by 0.29 um on each end of the gate. The pads that no wire reaches were under the 0.144 um2 of M2.d. Each grows by 0.65 um away from its strips.

A measure read in another measure's value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal bench first found the time at which ``vcas`` reached 99% of its final value, with ``.meas ... when v(...)='0.99 * vcas_final'``. ngspice reads a quoted value when it parses the deck, before any measure runs, and stopped with ``Undefined parameter [vcas_final]``. The bench now reads ``vcas`` at the untrimmed reading and 1 us after ``en`` and prints the error between them.

Drawn blocks notes
------------------

These were met while drawing ``bias_mirror``, ``trim_dac`` and ``comparator`` with their scripts in ``layout/``, found by the kit's KLayout deck and the LVS match of ``signoff run --only drc,lvs`` on each block's own configuration, by the matching test, and by each block's sign-off; the Metal5 islands beside the capacitor plates, in ``trim_dac`` and ``mean_cancel``, by a space check outside the kit's deck, now ``make wide_space``.

Bent rppd extracted at the wrong length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The schematics held long rppd resistors as single bent devices (``b`` above 0), whose ``l`` the kit reads per segment. Drawn as bent strips, Magic extracted them with a length that LVS could not match to the schematic's. Every long resistor of the three blocks is now a string of straight strips in series, each shorter than its share of the length by its own pair of contacts (70 ohm at 1 um, 140 ohm at 0.5 um), and the schematics list the same strips.

Narrow fingers under the generator's vias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The enable inverter of ``bias_mirror`` has a 0.15 um finger, which the generator draws as a dog-bone wider than the drawing class assumed, and whose generated vias broke M1.b and V1.b. It now takes Metal1 only, and its gate leaves through a side of its ring left without metal.

Metal areas of single fingers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Unused gate pads and the generator's head Metal1 of the smallest devices were under the least areas of M1.d and M2.d in the PMOS row of ``bias_mirror`` and beside the DAC's switches. Each such pad now grows away from its strips, and the pads of the DAC's smallest devices widen along the gap between strips and ring.

Buses shorted by a riser and a tail bus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawing of ``bias_mirror`` ran a riser across another net's track and joined the ``diode_tail`` bus to its neighbour, which LVS found, and two Via1 cuts stood closer than the kit's deck allows. Each was redrawn until the block was clean in DRC and matched in LVS.

Dummies not in the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row-end dummies of every drawn block are devices that LVS must find in the schematic. ``bias_mirror`` now lists ``xmn_dummy``, ``xmp_dummy`` and ``xmp_isolation``, ``comparator`` the pair's end dummies on ``minus`` and the grounded load strips, and ``trim_dac`` each odd group's partner finger.

Metal5 islands beside the capacitor plates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The capacitors of ``trim_dac`` and of ``mean_cancel``'s integrator bring their top plates down through a 1.2 um Metal5 island beside their Metal5 plate. The plate is wider than 0.39 um and runs 1.2 um along the island, so M5.e asks 0.24 um between them, not the 0.21 um of M5.b. Both leaves set the island 0.24 um from the plate: ``top_plate_tab`` in ``layout/trim_dac.py``, and ``ISLAND_GAP`` in ``layout/mean_cancel.py``. The kit's deck, as ``signoff run`` calls it, does not see this space: it checks Mn.e and Mn.f between the metal and its own wide part with shielding, and reports no pair whose two shapes are both wide, as the island and the plate are. ``make wide_space`` (``python3 -m anstil.wide_space``) runs the same separation without shielding over Metal1 to Metal5 of every leaf, and ``make check`` fails on any pair it finds; the planted fault ``island_beside_plate`` puts ``mean_cancel``'s island back at 0.21 um for it to find.

The DAC's bias net too slow with its wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first drawn array gave ``dbias`` 694 fF of wiring, and the DAC settled in 212 ns at slow against 158 ns on the schematic, too near the 225 ns budget. Gate contacts on one side of each row only, short and with the ring clear of them, and the gates of a group joined in poly, brought it in two steps to 410 fF and 188 ns and then to 288 fF and 178 ns (``signoff run signoff/trim_dac.toml``). Contacts on one side broke pSD.j beside the ring, which now stands further from the gates on that side.

Shorts to vss in the DAC
~~~~~~~~~~~~~~~~~~~~~~~~

LVS found ``dbias`` and then ``vcas`` joined to vss in the first drawings of ``trim_dac``, through tracks that crossed the array's ring and the level rows' ring, found the level rows' gate lines floating, and the cascode level's filter capacitor with its bottom plate open. Each was redrawn until LVS matched.

A misplaced unit in the array table
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first array table of ``trim_dac`` held one place with a wrong bit. LVS could not see it, because the parallel units of a bit merge, but the matching test read that bit's centroid off the array's centre, and the table was mended.

The comparator's bench lost its mismatch samples
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first signoff deck of the comparator read its decisions and resolution time at plus and minus 1 mV before it looked for the trip points. With mismatch, 17 of the 20 samples had an offset beyond 1 mV, the decision never fell, the measure ``resolve_time`` found nothing, and the sign-off took each such run as giving no value. The deck now finds both trip points first and then reads the decisions and the resolution 1 mV beyond each, which every sample gives. The trials of the bisection run at a 0.5 ns step, which moves the trip points by under 0.03 mV against 0.05 ns, and the deck takes 22 s of CPU at tt where it took 55 s.

The comparator's offset over its budget
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the pair at 8 um2 and the latch at 2 um2 a device, the drawn comparator's offset came to -8.81 to 7.45 mV as mean and 3 sigma of 20 samples against the 7 mV budget (sigma 2.71 mV). Runs of the same 20 samples with the mismatch of one group of devices at a time gave a sigma of 2.05 mV from the preamplifier's pair, 1.42 mV from the latch's devices and 0.25 mV from the resistors. The pair is now 16 um2 and the latch's input pair and cross-coupled NMOS 4 um2 a device, which gives -5.72 to 6.73 mV (sigma 2.08 mV, ``signoff run signoff/comparator.toml``). The comparator's input capacitance with ``en`` and the clock high rose from 55.0 to 93.7 fF at tt on the extraction (``signoff sim signoff/comparator.toml comparator --corner tt``), above the 57 to 86 fF that the plan allowed for. The least phase margin of ``signoff run signoff/anstil.toml`` is 58.2 degrees at fast, against 58.8 with the smaller comparator as a schematic.

CI over its time with every leaf extracted
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every leaf extracted one ``cal`` run took 127 s of analysis at tt where it had taken 102 s with the core alone, and the specification check of ``signoff/anstil.toml`` took 981 s of its 8 cores, which left CI no room within its 20 minutes. The whole-circuit decks had run at a 0.1 ns step. At 0.5 ns, runs of the same folders at tt, at tt with a mismatch sample and at slow with 2 uA of dark current gave the same trim codes, ``offset_mv`` and ``untrimmed_mv`` to six digits and ``vcas_error_pct`` within 0.0001 %, in 57 s against 122 s at tt; ``function`` gave ``zt_db`` 73.9300 against 73.9302 dBohm in 75 s against 173 s. Both decks now run at 0.5 ns.

Crossings report stopped on a vector
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``make crossings`` on every leaf extracted ran all its benches, but its report stopped with ``could not convert string to float: '5.0111e-07..1.08'``: the comparator's deck measures ``final`` once a trial, and ``signoff sim`` prints such a vector as its range. The report now keeps a figure that is no number as text and marks its cell as failed where a table uses it, and ``tests/test_crossings_report.py`` holds that case. It was then run alone over the same logs to write ``runs/crossings.md``. After that record the deck reads each trial's decision as the last point of its run instead of by a measure, so it prints no vector at all; ``signoff run signoff/comparator.toml`` gives the same 3 sigma bounds as before, and the same mean and sigma of its 20 samples to every printed digit.

Range mode notes
----------------

The range mode, ``extend``, cancels the mean photocurrent at ``in`` once the trim is done. ``mean_cancel`` senses ``out`` against ``ref`` with a symmetrical OTA in weak inversion whose pair is two fingers against five of 2 by 2 um, so the loop holds ``out``'s DC mean at ref + n kT/q ln 2.5. The OTA's output is the gate of a ten-unit PMOS source into ``in``, held by a 2.48 pF cap_cmim integrator; each unit is 2 fingers of 1.5 by 0.2 um over its own 10 kohm rppd strip, and one more unit is the 1:10 copy on ``rssi``. A replica of the source's ten units sets the park level, and a clamp through a diode 16 times its strength stops the gate just above the source's turn-on. While ``cancel_on`` is low, switches hold the gate, the clamp's level, the OTA's common source and both sinks' switched nodes at vdd. ``cal_sar`` raises ``cancel_on`` while ``extend`` and ``done`` are both high, and clears it with ``en``.

The figures below are on the extraction of every leaf, ``mean_cancel`` included, at the locked corners, from the runs named in the README.

The mode's THD was read before its loop moved
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``extend_thd`` reads its 10 MHz tone of 140 uA p-p on an 80 uA mean 200 to 600 ns after the tone starts, and ``make extend_function`` 400 to 800 ns after, both before the cancelling loop has moved. With the tone held, the mode fails its own THD row at slow and cold. We ran the deck of ``extend_thd``, with KLU and its 50 ps step, to 12 us instead of 600 ns, on every leaf extracted: the decks that ``signoff sim signoff/anstil.toml extend_thd --corner slow,cold`` wrote on a copy of commit 97c8b73 with its transient taken to 12 us, run again in ngspice 45 directly with ``v(ref)`` added to the record, because ``signoff sim`` stops a run at 30 minutes and each took about 45 minutes of CPU (2026-12-23, 08:01 to 08:51 UTC). The table reads four periods ending at each window's end:

==============  ==========  =========  ==============  ==========  =========  ==============
after the tone  cold (dBc)  cold (mV)  cold out (V)    slow (dBc)  slow (mV)  slow out (V)
==============  ==========  =========  ==============  ==========  =========  ==============
0.2 to 0.6 us   -47.13      +0.2       0.211 to 0.988  -42.78      +16.6      0.226 to 1.004
2.0 to 2.4 us   -45.95      -111.0     0.101 to 0.878  -45.14      -73.0      0.137 to 0.918
4.0 to 4.4 us   -35.59      -216.9     0.016 to 0.766  -39.36      -167.4     0.050 to 0.821
6.0 to 6.4 us   -26.69      -244.5     0.014 to 0.730  -32.23      -214.9     0.022 to 0.767
11.6 to 12 us   -25.68      -249.3     0.014 to 0.724  -27.78      -232.1     0.020 to 0.746
==============  ==========  =========  ==============  ==========  =========  ==============

The mV columns are ``out``'s mean less ``ref`` over each window. A smaller held tone walks too: 80 uA p-p on 60 uA at cold, the saturation row's tone, settles ``out``'s mean 112.4 mV below ``ref`` after 12 us, with ``out`` from 0.271 to 0.704 V and -77.1 dBc, since its troughs stay off vss (the same deck at cold, written with ``--at swing=80u --at mean=60u`` and run in the same way).

Cause: the sense OTA in weak inversion (75 nA tail) sees ``out`` swing about 390 mV either side of its target, far beyond a weak-inversion pair's linear range. Its output current averaged over a period is then not zero with ``out`` centred on the target, so the integrator walks the source's gate down and ``out``'s mean with it, until the troughs clip at vss and that balances it. The loop's small-signal corner (20 to 262 kHz) says nothing about this.

Fix: none yet. We withdrew the mode's THD range, its -40 dBc points and the whole circuit's THD in the mode. ``extend_thd`` still reads the first 600 ns and meets its row; ``signoff/pending`` lists the held tone.

The whole circuit into the mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make extend_function`` ran the whole circuit with its logic at tt on every leaf extracted (the design of commit bc87498, 22:02 to 22:23 UTC): the trim at dark left 1.30 mV of offset with ``done`` 640.5 ns after ``en``; ``cancel_on`` rose 0.58 ns after ``extend``, 1 us after ``en``; with an 80 uA mean from 2 us, ``out``'s mean sat 28.26 mV above ``ref`` at 29.5 to 30 us and ``rssi`` carried 7.573 uA; a 10 MHz tone of 140 uA p-p from 30 us was read 400 to 800 ns after it started, before the loop had moved, so the THD that ``runs/extend_function.txt`` holds is not the mode's steady state (see above). It took about 21 minutes of CPU.

Cal bench at 37 % of its CPU
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cal deck runs at a 5 ns ceiling with KLU and ``en`` at 10 ns, where it ran at 0.1 ns (at 0.5 ns since the last stage) with ``en`` at 110 ns. Beyond 5 ns the truncation error, not the ceiling, sets the step. KLU cut factoring and solving from 5.0 to 1.9 s a run and the matrix load with it. With ``en`` earlier the untrimmed reading moves with it, 314 ns after ``en``. The eight corner runs of the deck before (0.1 ns), of last stage's deck (0.5 ns) and of the new one were run interleaved, at most four at once, on the same extracted netlists, before ``mean_cancel`` joined the front end:

==========  ===================  ===================  =================  =========================
run         untrimmed_mv         offset_mv            done_ns            CPU (s), 0.1 / 0.5 / 5 ns
==========  ===================  ===================  =================  =========================
tt, 0 uA    -1.95607 / -1.95607  1.29906 / 1.29906    640.475 / 640.489  115.6 / 58.7 / 45.3
tt, 2 uA    7.99593 / 7.99594    0.38874 / 0.38874    640.490 / 640.482  119.7 / 58.6 / 42.4
slow, 0 uA  -1.21780 / -1.21757  -0.15245 / -0.15245  640.508 / 640.515  124.0 / 63.7 / 46.5
slow, 2 uA  9.76167 / 9.76190    0.18459 / 0.18459    640.493 / 640.496  130.7 / 62.1 / 46.5
cold, 0 uA  -3.19099 / -3.19094  -0.25695 / -0.25696  640.504 / 640.509  119.3 / 53.5 / 47.2
cold, 2 uA  7.65605 / 7.65611    0.72059 / 0.72059    640.511 / 640.524  113.9 / 58.2 / 42.8
fast, 0 uA  -2.57781 / -2.57784  0.75730 / 0.75730    640.470 / 640.467  122.5 / 63.1 / 41.4
fast, 2 uA  6.38964 / 6.38961    0.86591 / 0.86590    640.465 / 640.458  118.7 / 67.5 / 44.5
==========  ===================  ===================  =================  =========================

Each pair is the 0.1 ns deck against the new one. The eight runs took 964.4 s, 485.5 s and 356.5 s of CPU: the new deck takes 37 % of the 0.1 ns deck's CPU and 73 % of last stage's. ``vcas_error_pct`` moved by at most 0.0002 % and the trim codes are the same. Three mismatch samples at tt at both dark currents gave the same codes and figures within 0.00002 mV and 0.02 ns. Saving only the measured vectors changed nothing, since ngspice in batch mode keeps only what the measures read; bridges' delays and clock edges saved at most 2 % and moved ``done_ns`` by up to 0.35 ns, and were not kept. KLU took ``function`` from 71.5 to 64.5 s and ``powerdown`` from 58.2 to 52.4 s at tt with the same figures, and runs in the mode's THD and settling decks too (the THD deck's figures equal to every printed digit at cold).

Turning mirror gained a third of its current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first cut held ``out``'s mean at ref + 12.3 mV at tt where n kT/q ln 2 gave about 23 mV. The sense device carried 34.6 nA and the ref device 46.1 nA, yet the NMOS mirror that turns the sense current onto the gate gave 46.5 nA: its diode sat at 0.16 V and its copy at 0.57 V, and the thin-oxide NMOS in weak inversion gains 35 to 60 % from that drain swing even at 4 to 20 um (the PMOS mirrors 1 %). The turning mirror is now cascoded, so its copy's drain sits at the diode's own 0.16 V, and the gate still reaches about 0.26 V. The pair went from 2 : 4 to 2 : 5 fingers, which holds the mean at ref + 23.9 mV at fast to 33.6 mV at slow.

rssi's slope moved with its voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 0.13 um units the copy's slope from 20 to 80 uA moved from +6.1 % with ``rssi`` at 0.3 V to -2.4 % at 0.7 V, from the drain voltage's pull on a short channel. At 0.2 um it is +3.0 to -1.4 % alone and +3.9 to -2.0 % in the loop over the corners (row ``rssi_slope``), and the ten units are 1.5 um wide so that the gate still carries 100 uA at cold above 0.32 V.

Parked leakage spread over a factor of 14
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The parked source leaked 1.4 nA at cold and 38 nA at ff, 1.32 V, 85 C when the clamp's level came from a 0.15 by 20 um sink, whose current tracks the tail's badly. The clamp's gate sits above park by n kT/q ln of the OTA's push over the level current, so the two must come from the same device: the level sink is now the tail's 0.3 by 10 um. The leakage was then 26 to 73 nA, with the level diode and the clamp at different lengths; at one length it was 13 to 49 nA. A replica of two units instead of four doubled it, since fewer units need more drive for the same current; the replica is now the source's own ten units, and the parked source leaks 10.8 to 20.7 nA at the locked corners on the extraction and 44 nA at ff, 1.32 V, 85 C on the schematic (``extend_dark``, ``parked_na``).

Settling set by the gate's travel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``extend_settle`` took 26 us at slow with the first park, where the gate rested at 1.009 V, 0.07 V below vdd, and had 0.57 V to travel to the 70 uA level at about 26 mV/us (65 nA of tail into 2.5 pF). With park nearer turn-on it takes 24.5 us at slow. Faster slewing needs more tail, which raises the loop's corner, already 262 kHz at fast against the 200 kHz of the budget (see "Open against the budgets").

An undrawn leaf failed every row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``mean_cancel`` listed as a leaf with no layout, ``signoff run`` failed every row whose bench holds it as "met on the schematic", and every planted fault as unable to catch anything, since its row failed without it. ``mean_cancel`` was therefore drawn in this stage rather than with the assembled macro, so that every row is judged on the extraction of every leaf.

Shorted dummies read as triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``extend_sat`` on the drawn cell gave -91.8 mV: the pair row's inner dummies have drain, gate and source on one net, so Vds is zero whatever the bias. The saturation benches now leave out every device with its drain and source on one net, with a test on a small netlist. The least margin is the sense device at the tone's crest at cold, 1.2 mV on the extraction (2.6 mV before the off switches below were drawn) against 22 mV on the schematic.

Command benches without the new leaf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``sat`` and ``model`` name the leaves that their netlist must hold, and the first ``signoff run`` with ``mean_cancel`` in ``anstil_analog`` left it out of both lists: each stopped with "xcancel ... is an instance of mean_cancel, which no file defines", so ``saturation`` and ``model_bw`` gave no value. Both lists, and the records' and the crossings' copies of them, now name ``mean_cancel``.

Off-state nodes on leakage
~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``cancel_on`` low, the OTA's common source and the nodes between each sink and its switch sat on picoamperes of leakage. Every operating point of the front end then needed ngspice's transient fallback, the model's transfer sweep at its tight tolerance stalled for more than 13 minutes a corner, and at cold the model's open-loop deck, whose loop break is a 1 F capacitor, landed with ``out`` on the rail ("the loop gain never crosses 0 dB"). Three PMOS switches now hold those nodes at vdd while ``cancel_on`` is low, which lets the schematic's operating point converge by gmin stepping, but the extraction still needs the transient fallback (the sign-off notes it on every bench) and the sweep still stalls. The model's two block decks therefore leave ``mean_cancel`` out; its off-state load, about 40 fF on ``out`` and 8 fF on ``in``, is missing from the model, and ``model_bw`` rose from 0.1 to 0.4 % to 0.5 to 1.0 %. Finding the remaining nodes of the extraction is open.

Open against the budgets
------------------------

These figures miss a budget of the architecture but no row of the specification. The DAC figures come from ``make trim_dac`` at tt, slow, cold and fast and from ``make crossings``, on the schematic. The wiring figures come from ``signoff extract signoff/tia_core.toml tia_core`` of the drawn core.

- The fixed source runs from 6.70 to 9.01 uA and the DAC full scale from 11.4 to 15.5 uA over the corners and crossings, against 7 and 12 uA. The 14 uA mirror of nbias in ``bias_mirror`` has its drain at pbias, now 0.30 to 0.60 V with the degenerated diode, while its own diode sits at 0.29 to 0.38 V, and at L of 1 um its DIBL moves the ratio from 0.66 to 0.86. A cascode did not fit under the former pbias of 0.22 V at slow (see above). The trim range still covers every offset met at the corners and crossings.
- The DAC and the fixed source give 13.0 to 14.7 nA rms of noise from 1 to 120 MHz at code 32 over the four corners (16.2 to 18.3 nA at code 63), against 13 nA. Their share of the front end's noise is 13.8 to 16.1 nA.
- The input pair runs at about 63 uA a side (gm1 1.05 mS at slow) instead of 35 uA, to bring the op-amp's noise down, at a cost of about 55 uA of supply. The front end's noise is above the 35 nA budget at tt, slow and the hot crossings, and under the 60 nA limit (see "Noise margin" above).
- The extracted wiring is 22.7 fF on ``in`` and 48.8 fF on ``out``, against 10 to 20 fF and 20 to 30 fF. On ``out`` most of it (29.7 fF) is Metal1 between the interleaved drain and source strips of M6's 45 fingers. On ``in`` it is the gate pads of the 24 pair fingers and the route to the strips (13.3 fF to vss, 2.1 fF to the tail track, which follows ``in``). The mirror node ``x1`` carries 26.2 fF and ``x2`` 50.9 fF. The phase margin was taken back on the schematic (see above).
- Cf is 200 fF, at the top of its range.
- The comparator loads ``out`` with 93.7 fF at tt on its extraction, against the 40 fF of the output load's budget and the 57 to 86 fF that the plan's review foresaw, because its pair grew to 16 um2 a device for its offset budget (see "The comparator's offset over its budget").
- The cancelling loop's corner reaches 262 kHz at fast with 80 uA of mean (crossover of ``extend_loop``), against the 10 to 200 kHz of the range mode's budget; it is 20.5 kHz at slow with 10 uA.
- ``mean_cancel`` adds its sense device's gate to ``out``: the least phase margin fell from 58.2 to 57.6 degrees at fast, and the noise at slow rose from 40.7 to 41.1 nA.
- The inverter of ``on`` in ``mean_cancel`` drives nothing since the off switches take ``on`` directly; it stays until the cell is redrawn with the macro.
- The sense device's saturation margin at the tone's crest at cold is 1.2 mV on the extraction (``extend_saturation``).
