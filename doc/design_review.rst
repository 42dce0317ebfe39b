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
     - ``pm`` row from the ``loop`` bench at every corner in ``signoff run``; the model's closed loop comes with the model.
   * - DR3
     - The output load was budgeted at half its value, which costs up to 7 degrees at fast.
     - medium
     - The second stage runs at 1.2 mA (gm6 about 12 mS). The loop bench loads ``out`` with the real comparator, the DAC on ``in``, the slicer and the wire loads.
     - ``pm`` row from ``loop`` at fast with the transistor comparator on ``out``, in ``signoff run``.
   * - DR4
     - The comparator pair needed for its offset loads ``out`` with 57 to 86 fF, and kickback into ``out`` and ``ref`` adds 4 to 13 mV of systematic offset.
     - high
     - A preamplifier with an 8 um2 pair, on only while ``en_cmp`` is high, isolates both inputs from the StrongARM latch. Its input capacitance is 41 to 48 fF and the kick on ``inp`` 1.8 to 3.5 mV peak to peak (``make comparator`` at tt, cold and fast, schematic).
     - Nominal ``offset`` row at tt (no mismatch) in ``signoff run``, which holds the systematic part; ``make comparator`` at tt, cold and fast.
   * - DR5
     - An input pair of 0.39 um puts the tail in triode at cold, and a pair of 2 um loses the bandwidth at slow.
     - medium
     - The pair is 24u/1u in 12 fingers a side, chosen from Vth against L at ss and -20 C (0.385 V at 0.5 um, 0.350 V at 1 um, from a hand-run deck of one device at 35 uA). The tail keeps 56 mV of margin at cold (``sat`` bench run by hand, schematic).
     - ``saturation`` at cold and ``bw`` at slow on the schematic in ``signoff run``.
   * - DR6
     - Faults aimed at the mismatch row would add about an hour of CPU to CI.
     - medium
     - The planted circuit fault is aimed at the ``pm`` row of the short ``loop`` bench. The CPU time of one ``cal`` run and the wall time of CI are recorded in the README.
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
     - Not built yet. Once ``tia_core`` is drawn it gets a configuration of kind ``analog`` that carries those rows on its extracted netlist, with DRC and LVS. Until then ``signoff/pending`` holds the item ``tia_core_extracted``, and the README marks every figure as schematic.
     - ``signoff/pending``, row ``tia_core_extracted``.
