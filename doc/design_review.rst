Design review
=============

The plan was reviewed before any design work by reviewers who had only the specification and the plan. A second review of the plan and the specification followed once the first cut was under way. Each finding below gives its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Runs named ``signoff run`` are the whole sign-off of ``signoff/anstil.toml`` that CI makes.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Saturation read through device probes voids the THD run once ``tia_core`` is extracted, because the flat netlist renumbers its devices.
     - high
     - Saturation is its own command bench ``sat``. It builds the device list from ``$SIGNOFF_NETLIST`` and reads ``vdss`` for every biased MOS below ``tia_core``, ``bias_mirror`` and ``trim_dac``, whatever its name. The THD bench probes no device.
     - ``saturation`` row at tt, cold and fast, 1.08 V and -20 C, on the schematic in ``signoff run``; ``tests/test_saturation.py``.
   * - DR2
     - With Cf left out of the budget the phase margin is 13 to 42 degrees, and the bandwidth formula is 10 to 20% off.
     - high
     - Cf is 200 fF (cap_cmim), sized from the phase margin at fast. The loop bench carries Cin and Cf as drawn in the schematic.
     - ``pm`` row from the ``loop`` bench at every corner in ``signoff run``; ``model_bw`` row from the bench ``model``, whose closed loop takes A(s), the output impedance, Rf, Cf and Cin fitted to block runs, within 0.1 to 3.5% of the extracted transistors' bandwidth in ``signoff run``.
   * - DR3
     - The output load was budgeted at half its value, which costs up to 7 degrees at fast.
     - medium
     - The second stage runs at 1.2 mA (gm6 about 12 mS). The loop bench loads ``out`` with the real comparator, the DAC on ``in``, the slicer and the wire loads.
     - ``pm`` row from ``loop`` at fast with the transistor comparator on ``out``, in ``signoff run``.
   * - DR4
     - The comparator pair needed for its offset loads ``out`` with 57 to 86 fF, and kickback into ``out`` and ``ref`` adds 4 to 13 mV of systematic offset.
     - high
     - A preamplifier, on only while ``en_cmp`` is high, isolates both inputs from the StrongARM latch. Its pair was first 8 um2 a device. Once drawn, the comparator's offset was 8.8 mV at 3 sigma against its 7 mV budget, and the pair is now 16 um2 and the latch's pair and cross-coupled NMOS 4 um2 a device. On the extraction its input capacitance is 85 to 104 fF and the kick on ``inp`` 5.3 to 11.0 mV peak to peak over the four corners (``make comparator``), above the range foreseen here (see the design notes, "Open against the budgets").
     - Nominal ``offset`` row at tt (no mismatch) and ``offset_mismatch`` in ``signoff run``, with the comparator extracted; rows ``comparator_offset`` and ``comparator_offset_budget`` in ``signoff run signoff/comparator.toml``; ``make comparator`` at the four corners.
   * - DR5
     - An input pair of 0.39 um puts the tail in triode at cold, and a pair of 2 um loses the bandwidth at slow.
     - medium
     - The pair is 24u/1u in 12 fingers a side, chosen from Vth against L at ss and -20 C (0.385 V at 0.5 um, 0.350 V at 1 um, from a hand-run deck of one device at 35 uA). The tail keeps 56 mV of margin at cold (``sat`` bench run by hand, schematic).
     - ``saturation`` at cold and ``bw`` at slow on the schematic in ``signoff run``.
   * - DR6
     - Faults aimed at the mismatch row would add about an hour of CPU to CI.
     - medium
     - Both planted circuit faults are aimed at the ``pm`` row of the short ``loop`` bench, and the logic fault at the logic bench. The CPU time of one ``cal`` run and the wall time of CI are recorded in the README.
     - ``faults`` check in ``signoff run``; README, section on run times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SR1
     - The rows that bind on the extraction (``zt``, ``bw``, ``pm``, ``noise``, and ``model_bw`` once the model exists) sit in a configuration of kind ``models``, which judges schematics. Layout capacitance at ``in`` and ``out`` could take a schematic that passes below its limits, and no DRC or LVS result gates the release.
     - high
     - ``tia_core`` is drawn by ``layout/tia_core.py``. It has its ``layout`` key in ``signoff/anstil.toml``, so every bench there simulates its extraction, and ``signoff/tia_core.toml`` of kind ``analog`` gates DRC, LVS and the row ``bw`` on the drawn core alone.
     - ``signoff run`` on both configurations in ``make check``.

Review of the layout plan and the first cut
-------------------------------------------

A third review took the specification, the plan, the locked limits and the first-cut schematics, and looked for faults that appear once the core is drawn and extracted, and in the way the drawn core is checked. Its findings and the repairs of the first cut are below. The runs named ``signoff run`` are the whole sign-offs of ``signoff/anstil.toml`` and ``signoff/tia_core.toml`` that ``make check`` makes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR1
     - Once every bench simulates the extracted core, a fault that patches only the schematic extracts the unchanged GDS, so it is no longer caught.
     - high
     - The Miller fault patches ``cells/tia_opamp.spice`` and ``layout/tia_core.py`` alike (the tab under Cc lands on the vss line of M7) and rebuilds the layout with ``make layout``. It was regenerated against the schematic without wire loads.
     - ``faults`` check of ``signoff run`` on ``signoff/anstil.toml``: faults ``miller_to_ground`` and ``cf_half_value`` (Cf at 100 fF in the schematic and the drawing, also with ``build = "make layout"``), both against ``pm``.
   * - LR2
     - Kind ``models`` checks no DRC or LVS, and in a fresh clone the GDS does not exist until the script runs.
     - high
     - ``make check`` draws the layout, runs the unit tests, then ``signoff run`` on every configuration in ``signoff/`` and fails if any fails. ``signoff/tia_core.toml`` (kind ``analog``) holds DRC, LVS, the extraction and the row ``bw`` on the core alone.
     - ``make check`` in ``.ci/run``; ``signoff run signoff/tia_core.toml``.
   * - LR3
     - The end dummies of the pair row share M1's outer drain diffusion, so LVS sees them as devices from ``x1`` to vss, not as shorted dummies.
     - medium
     - The schematic carries each dummy with its drain on ``x1`` and every other terminal on vss, as drawn. This costs about 0.3 degrees of phase margin on the schematic.
     - ``lvs`` check of ``signoff run signoff/tia_core.toml``.
   * - LR4
     - LVS merges parallel fingers and series strips, so a split pair row or unequal strips pass DRC, LVS and every row.
     - medium
     - ``anstil/matching.py`` traces the built GDS with KLayout and checks the core's pair row (dummy, A B B A ... A, dummy, equal centroids) and strips (six of equal length at one pitch, a grounded dummy at each end), the comparator's pair row, and the DAC's unit array (each bit's and the diode's centroid within one pitch of the array's centre, bits by their count of units, a dummy on every side), chosen by the top cell's name.
     - ``tests/test_matching.py`` (good layouts, split rows, unequal strips, bit 5 in either half, a missing dummy side, missing and garbled files, an unknown cell, the built core, comparator and DAC); faults ``split_pair_row`` of ``signoff/tia_core.toml`` and ``bit5_in_one_half`` of ``signoff/trim_dac.toml``.

Repairs of the first cut
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Case
     - Repair
     - Test or run
   * - Phase margin of 46.3 degrees at ss, 1.08 V, 85 C with best-case passives, and 47.2 degrees at ff, 1.08 V, 85 C with best-case passives (schematic).
     - Cc from 97 to 64 fF, Rz from 1.35 to 7.8 kohm (a left-half-plane zero near 320 MHz), the mirror at 0.2 um. Rz was sized on the extraction, which costs about 4 degrees against the schematic.
     - ``pm`` at the four corners in ``signoff run``; ``make crossings`` (``runs/crossings.md``) on the extraction.
   * - DAC bias settled 270 to 384 ns after ``en``, against a first evaluation about 325 ns after ``en`` at the earliest.
     - The dbias branch runs at 12 uA into a 63-unit diode, and settles in 134 to 191 ns at every corner and crossing. ``cal_sar`` is unchanged (``done`` 640 ns after ``en``), and the untrimmed reading at 424 ns is more than 100 ns after the bias has settled.
     - ``make trim_dac`` (``settle_from_enable_ns`` at tt, slow, cold and fast) and ``make crossings``.
   * - Fixed source of 6.55 to 8.76 uA and DAC full scale of 11.1 to 15.1 uA over the corners and crossings.
     - No cascode. pbias sits at 0.235 V at ss, 1.08 V and 85 C, which leaves no room for two saturation voltages under it. The trim range still covers every offset seen.
     - ``make trim_dac``; ``offset`` and ``offset_mismatch`` in ``signoff run``.
   * - Noise of 51.8 nA at ss, 1.08 V, 85 C with best-case passives, read over 1 to 114.8 MHz, where the noise bench's sweep then ended.
     - Kept under 60 nA on the extraction at every corner and crossing. Over the whole band of 1 to 120 MHz it is 56.1 nA there, the most of any corner or crossing.
     - ``noise`` in ``signoff run``; ``make crossings``.

Review of the plan beyond the specification
-------------------------------------------

A fourth review took the specification, the plan's sections on noise margin, drawn blocks and modes, and the circuits as built, and worked cases through them by hand. Its findings and what was done with each are below. The runs named ``signoff run`` are the whole sign-off of ``signoff/anstil.toml`` that ``make check`` makes, with ``tia_core`` extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - BR1
     - A switched low-transimpedance branch beside ``in`` cannot carry its current at ss, 1.08 V, -20 C: the switch saturates near 120 uA, so the crest of a 160 uA p-p tone clips into Rf, and below clipping its triode law gives about -38.6 dBc of HD2. A switch wide enough to be linear puts far more than 20 fF on ``in``.
     - high
     - Withdrawn from the plan: no switched branch is built. A mode that extends the linear range is planned again around a mean-current cancellation, and reviewed before any design.
     - None: nothing of the branch exists to test. The range extension comes with its own rows.
   * - BR2
     - With ``en`` low the cascode feed of ``trim_dac`` had no enable, and ``x2`` sat at 1.0 V, 0.2 V from turning M6 on. Adding enables after the blocks are drawn would redraw ``tia_core`` and ``trim_dac``.
     - high
     - ``tia_core`` has an ``en`` port whose clamps hold ``x2`` at vdd and ``nload`` at vss while ``en`` is low, drawn between M7 and M6. ``trim_dac`` has an ``en`` port whose PMOS switch opens the feed. The first ``powerdown`` run without the DAC's enable read 3.16 uA at tt, 3.08 uA of it in the feed, which is 142 kohm and not 290 kohm (see the design notes).
     - Row ``powerdown`` (2 uA or less, the bench ``powerdown``) at tt, slow, cold and fast, and row ``vcas_recharge`` (``vcas`` within 1% at the untrimmed reading, from the cal bench) at every corner and dark current, in ``signoff run``; ``make crossings`` records ``powerdown`` at ff, 1.32 V, 85 C.
   * - BR3
     - The noise split summed to 52.0 nA at slow over 1 to 114.8 MHz, against 54.6 nA from the bench over 1 to 120.2 MHz, and 50 nA needed more than the named levers.
     - medium
     - ``make noise_split`` splits the bench's own band by swapping Rf, the DAC with its source and bias, and both for noiseless equivalents. The op-amp's pair went to 48u/0.5u at the same gate area with a 128 uA tail, Cc to 85 fF and Rz to 3.2 kohm; the DAC's fixed source and PMOS branch are degenerated with a gate filter on the source, and its units narrowed. The slow corner went from 54.6 to about 40 nA.
     - Rows ``noise`` and ``noise_margin`` (50 nA or less) at every corner in ``signoff run``; ``make noise_split`` (``runs/noise_split.txt``) and ``make crossings`` (``runs/crossings.md``, 50 nA at every crossing).
   * - BR4
     - Once the ``dbias`` diode moves into ``trim_dac``, ``bias_mirror`` holds neither the diode nor the unit gates, and ``bias_settle`` at 1% by 1 us would pass a DAC that settles too late for the first evaluation at about 325 ns.
     - medium
     - The diode is 63 unit instances inside ``trim_dac``; ``bias_mirror`` drives 12 uA into ``dbias``. The bench ``dac`` holds the DAC alone, fed as ``bias_mirror`` feeds it, to half an LSB at full scale, and the bench ``bias`` holds ``nbias``, ``pbias`` and the ``dbias`` current to 1%. A ring of dummy units with their gates on ``dbias`` would take the DAC to 261 ns at slow, so the drawn array's dummies are planned with their gates on vss.
     - Rows ``dac_settle_budget`` and ``bias_settle_budget`` (225 ns or less) beside the locked rows ``dac_settle`` and ``bias_settle`` (1 us), at every corner on the drawn blocks' extractions, in ``signoff run`` of ``signoff/trim_dac.toml`` and ``signoff/bias_mirror.toml``.

Of the lesser points, the comparator's project row at 7 mV and the DAC's settling as its locked row stand in the drawn blocks' configurations; the fast corner of the three new limits files carries its cap and hbt; the CPU budget is counted in the README's run times; and the planted-fault patches were written again against the changed ``tia_opamp``, ``tia_core`` and ``layout/tia_core.py``, each still caught in ``signoff run``.

Review of the range extension and the range mode
------------------------------------------------

A fifth review took the plan's section on the range extension and worked cases through it by reading and hand calculation (RR1 to RR5). A sixth took the revised section and the design as built after the fourth stage (MR1 to MR5); MR6 came from a run of the built mode. The mode was designed after both. The runs named ``signoff run`` are the whole sign-off of ``signoff/anstil.toml`` that ``make check`` makes, with every leaf, ``mean_cancel`` included, extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RR1
     - With the mean held at ref + 50 mV, a 120 uA p-p tone drives M6 30 to 80 mV into triode at 1.08 V and -20 C.
     - high
     - The target is ref + 24 to 34 mV (n kT/q ln 2.5 from the sense pair's 2 : 5 fingers), and the rows' tone is taken from the window: 140 uA p-p on 80 uA for THD, 80 uA p-p on 60 uA for saturation.
     - Rows ``extend_thd`` (slow and cold, read within 600 ns of the tone's start; the held tone fails, MR6) and ``extend_saturation`` (tt, cold, fast at 1.08 V, -20 C) in ``signoff run``.
   * - RR2
     - From dark the gate first crosses the source's dead zone, 36 to 70 us in all.
     - high
     - A replica of the source's ten units sets the park level, and a clamp through a matched diode holds the gate there, so the parked source carries 10.8 to 20.7 nA at the locked corners. When ``on`` rises the clamp takes the gate from vdd towards the park level, and the settling after ``cancel_on`` rises with 70 uA present is one of the three steps of ``extend_settle`` (24.5 us at slow at most).
     - Row ``extend_settle`` (30 us, all three steps) at every corner in ``signoff run``.
   * - RR3
     - With the loop on, ``thd``, ``sat`` and ``function`` would judge the mode's operating point, not the one they claim.
     - high
     - Every deck of a locked row holds ``extend`` or ``cancel_on`` low (``benches/idle_logic.spice``, ``benches/whole_circuit.spice``, ``benches/powerdown.sp``). The mode has its own saturation bench, which steps from the mean to each extreme and reads 50 ns later.
     - Every locked row in ``signoff run``; row ``extend_saturation``.
   * - RR4
     - A thin-oxide integrating capacitor leaks as much as the transconductor supplies.
     - medium
     - The integrator is cap_cmim, four plates of 20.27 um (2.48 pF).
     - Row ``extend_dark`` at every corner in ``signoff run``; ``make crossings`` now runs ``extend_dark`` with the parked current at every crossing, ff, 1.32 V, 85 C included, but was not run again in this stage (44 nA there on the schematic, design notes).
   * - RR5
     - New bias branches and ports would change closed cells.
     - medium
     - ``mean_cancel`` takes its tail from ``nbias`` through a 0.3 by 10 um device; no drawn cell changed its ports or its drawing.
     - LVS of every leaf in the five configurations of ``signoff run``.
   * - MR1
     - A five-transistor sense OTA cannot drive the source's gate low enough, and its pair leaves saturation at the tone's crest.
     - high
     - A symmetrical OTA: both pair drains into PMOS diodes, copied onto the gate. The turning NMOS mirror is cascoded (see the design notes). The gate reaches 0.32 V at 100 uA at cold.
     - Rows ``extend_saturation`` and ``rssi_slope`` (which needs the loop's gain up to 80 uA) in ``signoff run``.
   * - MR2
     - ``powerdown`` and ``function`` never see the loop act.
     - medium
     - Both keep ``extend`` low. The bench ``extend_off`` drops ``cancel_on`` and ``en`` together from the closed loop at 70 uA; the logic bench checks that ``cancel_on`` falls with ``en``; ``make extend_function`` runs the whole circuit into the mode outside CI.
     - Row ``extend_release`` in ``signoff run``; row ``logic_bench``; ``runs/extend_function.txt``.
   * - MR3
     - With the flat macro as the only cell, benches that pick devices by leaf or run a leaf alone fail.
     - high
     - Not yet met: the macro is not assembled. Each leaf is listed with its own layout, and ``extend_sat`` walks into ``tia_core`` and ``mean_cancel`` as ``sat`` does.
     - ``tests/test_extend_saturation.py``; the macro's stage.
   * - MR4
     - The model cannot give the mode's -40 dBc crossing.
     - medium
     - Left to the model's stage. The transistors give none yet: the held tone fails the row at 140 uA p-p (MR6).
     - The model's stage.
   * - MR5
     - The cal bench had no measured saving, and CI would pass 20 minutes on the slowest machine.
     - medium
     - The cal deck runs at a 5 ns ceiling with KLU and ``en`` at 10 ns: 37 % of the 0.1 ns deck's CPU over its eight corner runs, side by side, with every figure within a fiftieth of its tolerance (design notes, "The cal bench at 37 % of its CPU").
     - The side-by-side runs in the design notes; the CI time in the README.
   * - MR6
     - Held 12 us, 140 uA p-p on 80 uA gives -25.7 dBc at cold and -27.8 at slow; ``extend_thd`` reads before the loop moves.
     - high
     - Open; the mode's THD range is withdrawn.
     - Design notes; ``signoff/pending``.

Of the lesser points, ``extend_pm`` shows the cancelling loop's stability at 10 and 80 uA; the loop's corner is in the design notes; the strapped macro is the next stage's; settling from the park at cold is in ``extend_settle``; the parked leakage at ff, 1.32 V, 85 C is in ``make crossings``, not yet run with the mode.
