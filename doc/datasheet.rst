Anstil datasheet
================

Anstil is a linear shunt-feedback transimpedance front end for the photodiode of a short-reach multimode VCSEL link, on IHP SG13G2 with sg13_lv devices. It runs from 1.08 to 1.32 V over -20 to 85 C, gives 74 dBohm over more than 120 MHz, and nulls its own output offset at enable.

Design
------

A two-stage Miller op-amp holds the photodiode cathode ``in`` at the 0.6 V reference. Its input pair is one row of 4 by 0.5 um fingers interleaved A B B A with a dummy at each end, and its second stage is a PMOS common source at 1.2 mA. A 5 kohm rppd resistor of six equal strips, shunted by 200 fF of cap_cmim, closes the loop from ``out`` to ``in``. The pair's tail runs at 128 uA, and an 85 fF Miller capacitor with a 3.2 kohm nulling resistor sets the crossover. The op-amp and its feedback network are drawn as one cell, ``tia_core``, and the bias mirror, the trim DAC and the comparator as one cell each. Every figure of the front end below is simulated on the extraction of all four unless the table says otherwise.

At enable a 6-bit successive-approximation search, ``cal_sar``, sets a current DAC at ``in`` (63 units of about 190 nA, copied from a 63-unit diode inside the DAC, against a fixed 7 uA source) so that ``out`` sits on the reference while the laser is dark. A gated preamplifier and a StrongARM latch make one decision per 50 ns clock cycle. After six decisions the comparator stops and the code is held. The logic is SystemVerilog, run in ngspice through ``d_cosim`` with Verilator in the whole-circuit benches, and taken through the OpenROAD flow on the kit's standard cells.

While ``en`` is low the bias is off, clamps hold the op-amp's second-stage gates off, and the DAC's cascode feed is open. The front end then draws 0.022 to 0.228 uA over the four corners (row ``powerdown`` of the run *check* below) and 2.85 uA at ff, 1.32 V, 85 C with best-case passives (``make crossings``, ``runs/crossings.md``), the bench's bias current aside.

A Python model (``anstil/model.py``) computes the closed-loop transimpedance, the noise spectrum, the second- and third-order distortion and the calibration residue from parameters that the bench ``model`` fits at each corner to block simulations of the extracted leaves.

Ports
-----

=========  =========  ================  ==================================================================================================
pin        direction  level             function
=========  =========  ================  ==================================================================================================
in         input      0.6 V             photodiode cathode
out        output     0.6 to 0.85 V     transimpedance output to the slicer (100 fF)
ref        input      0.6 V             reference, 200 ohm source
ibias      input      20 uA             bias current into the chip
clk        input      0 / vdd           20 MHz calibration clock
en         input      0 / vdd           enable; low at power-up (see Calibration sequence); bias off, gates clamped, code 100000 while low
extend     input      0 / vdd           range mode, active once done is high
rssi       output     0.3 to 0.7 V      a tenth of the cancelled mean photocurrent, as a current
done       output     0 / vdd           high once the trim search ends
code[5:0]  output     0 / vdd           trim code, read back for test
vdd, vss   supply     1.08 to 1.32 V
=========  =========  ================  ==================================================================================================

Operating conditions
--------------------

=========================  ===================================================
condition                  range
=========================  ===================================================
supply                     1.08 to 1.32 V
temperature                -20 to 85 C
photodiode                 300 fF, dark current 0 to 2 uA
output load                slicer of 100 fF, the comparator, wiring
clock                      20 MHz from the bench, 100 ps edges
=========================  ===================================================

The corners of every table are tt (tt, 1.2 V, 27 C, typical passives), slow (ss, 1.08 V, 85 C, worst-case passives), cold (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, -20 C, best-case passives). THD and saturation are taken at 1.08 V and -20 C, as the specification states them, at tt, cold and fast.

Calibration sequence
--------------------

=============  ======  =====================================================================
phase          cycles  what happens
=============  ======  =====================================================================
synchroniser   2       ``en`` released through two flops; code 100000, comparator off
start          1       comparator enabled
settling       4       bias, DAC and loop settle at code 100000
search         6       one decision a cycle, MSB first; a decision of 1 (out above ref) clears the trial bit
hold           \-      ``done`` high 13 rising edges after ``en``, comparator off, code held
=============  ======  =====================================================================

``done`` rose 640 ns after ``en`` in the cal bench (tt, 0 uA dark, extracted leaves with the logic, in *check*). The residual offset is read exactly 1 us after ``en``.

``en`` must be low at power-up and rise only once vdd is within 1.08 to 1.32 V and ``clk`` runs. The logic is reset only while ``en`` is low, so ``en`` tied to vdd leaves the code unknown: the flops start in any state, no search need run, and the offset after trim can miss the specification's 12 mV. With a slow supply ramp, even a cleared logic would search at a low supply.

Results
-------

Each table gives the least value, the value at tt and the greatest value over the corners, with the corner of each extreme. Runs: *check* is ``signoff run signoff/anstil.toml`` in the CI run of commit bc87498 (``.ci/run`` in a fresh clone, 2026-12-22, 22:01 to 22:19 UTC), on every leaf extracted, ``mean_cancel`` included; *blocks* are ``signoff run`` of ``signoff/tia_core.toml``, ``signoff/bias_mirror.toml``, ``signoff/trim_dac.toml`` and ``signoff/comparator.toml`` in the same CI run; *comparator* is ``make comparator`` of 16:47 UTC; *views* is ``make views`` of 17:09 UTC (``runs/views.txt``); *records* are ``make dynamic_range`` and ``make calibration`` (``runs/dynamic_range.csv``, ``runs/calibration.csv``). *comparator*, *views* and *records* were made before ``mean_cancel`` joined the front end.

Extracted leaves
~~~~~~~~~~~~~~~~

``tia_core``, ``bias_mirror``, ``trim_dac`` and ``comparator`` are each the extraction of its drawn layout (Magic, wiring capacitance, ``pre_layout=0`` devices). The benches with the logic drive the analog blocks through the kit's ``sg13g2_buf_1``, simulated from its SPICE netlist. The block rows run each block alone on its own extraction. A limit marked "own row" is the project's design budget, tighter than the specification's or beyond it.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 10 12 8

   * - figure
     - limit
     - min
     - tt
     - max
     - run
   * - transimpedance at 10 MHz (dBohm)
     - 72 to 76
     - 73.03 fast
     - 73.93
     - 74.78 slow
     - check
   * - -3 dB bandwidth (MHz)
     - 120 (stretch 160)
     - 168.7 slow
     - 211.9
     - 272.2 fast
     - check
   * - -3 dB bandwidth of the drawn core alone (MHz)
     - 120
     - 165.5 cold
     - 207.5
     - 266.4 fast
     - blocks
   * - loop phase margin (deg)
     - 45 (own row 50)
     - 57.6 fast
     - 61.0
     - 65.5 cold
     - check
   * - THD, 40 uA p-p at 10 MHz, 1.08 V, -20 C (dBc)
     - -40 (stretch -50)
     - -70.6 fast
     - -67.8
     - -65.4 cold
     - check
   * - least Vds - Vdsat, 1.08 V, -20 C (mV)
     - 0
     - 43.8 cold
     - 61.0
     - 79.7 fast
     - check
   * - input noise, 1 to 120 MHz (nA rms)
     - 60 (own row 50)
     - 32.4 cold
     - 36.5
     - 41.1 slow
     - check
   * - offset after trim, 0 and 2 uA dark (mV)
     - -12 to 12
     - -0.26 cold, 0 uA
     - 1.30 at 0 uA, 0.39 at 2 uA
     - 1.30 tt, 0 uA
     - check
   * - offset after trim under mismatch, mean and 3 sigma (mV)
     - -12 to 12
     - -5.79 at 0 uA
     -
     - 6.13 at 0 uA
     - check
   * - offset before trim under mismatch (mV)
     - reported
     - -4.42
     -
     - 10.79
     - check
   * - supply current after calibration (mA)
     - 4
     -
     - 1.50
     -
     - check
   * - transimpedance after its own trim, from a transient (dBohm)
     - 72 to 76
     - 73.03 fast
     - 73.93
     - 74.77 slow
     - check
   * - model bandwidth against the transistors (%)
     - 10
     - 0.53 cold
     - 0.82
     - 1.02 fast
     - check
   * - supply current with en low, 2 us after it falls (uA)
     - own row 2
     - 0.022 cold
     - 0.089
     - 0.228 slow
     - check
   * - DAC's cascode level at the untrimmed reading against its final value (%)
     - own row -1 to 1
     - -0.016 slow
     - 0.000
     - 0.000 fast
     - check
   * - comparator alone, input offset, mean and 3 sigma of 20 samples (mV)
     - 12 (own row 7)
     - -5.72
     -
     - 6.73
     - blocks
   * - DAC alone at full scale, settled to half an LSB after en (ns)
     - 1000 (own row 225)
     - 138.4 cold
     - 155.3
     - 178.0 slow
     - blocks
   * - bias_mirror alone, nbias, pbias and the dbias current settled to 1% after en (ns)
     - 1000 (own row 225)
     - 66.7 fast
     - 80.4
     - 95.8 slow
     - blocks

The offset rows run the whole circuit with ``cal_sar`` in ``d_cosim``; the mismatch rows take 20 samples at tt with the sign-off's fixed seeds.

Schematic
~~~~~~~~~

Every block is its schematic; ``tia_core`` carries no estimated wire load, since its drawing brings its own.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 10 12 8

   * - figure
     - limit
     - min
     - tt
     - max
     - run
   * - transimpedance at 10 MHz (dBohm)
     - 72 to 76
     - 73.03 fast
     - 73.93
     - 74.78 slow
     - views
   * - -3 dB bandwidth (MHz)
     - 120 (stretch 160)
     - 161.9 slow
     - 202.6
     - 259.4 fast
     - views
   * - loop phase margin (deg)
     - 45
     - 62.7 fast
     - 66.1
     - 70.3 cold
     - views
   * - THD, 40 uA p-p at 10 MHz, 1.08 V, -20 C (dBc)
     - -40 (stretch -50)
     - -70.2 fast
     - -67.5
     - -65.1 cold
     - views
   * - least Vds - Vdsat, 1.08 V, -20 C (mV)
     - 0
     - 43.8 cold
     - 61.0
     - 79.7 fast
     - views
   * - input noise, 1 to 120 MHz (nA rms)
     - 60
     - 31.4 cold
     - 35.4
     - 39.6 slow
     - views
   * - model bandwidth against the transistors (%)
     - 10
     - 0.05 slow
     - 0.14
     - 0.36 fast
     - views

On the schematic the bandwidth at slow is 161.9 MHz, against 167.7 MHz on the extraction. The schematic's devices carry the kit's layout estimates (``pre_layout=1``), which the extraction replaces with drawn junctions.

Model
~~~~~

Parameters fitted at each corner by the bench ``model`` to block simulations of the extracted leaves. The model's bandwidth lies within 0.53 to 1.02 % of the extracted transistors' in *check*, where the model's block decks leave ``mean_cancel`` out and the transistors carry its off-state load; the table below and the schematic's figures (0.05 to 0.36 %) are from *views*, made before ``mean_cancel`` joined the front end.

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 10 12 8

   * - figure
     - limit
     - min
     - tt
     - max
     - run
   * - transimpedance at 10 MHz (dBohm)
     - 72 to 76
     - 73.03 fast
     - 73.93
     - 74.78 slow
     - views
   * - -3 dB bandwidth (MHz)
     - 120
     - 167.6 slow
     - 210.2
     - 269.5 fast
     - views
   * - input noise, 1 to 120 MHz (nA rms)
     - 60
     - 31.9 cold
     - 36.0
     - 40.2 slow
     - views
   * - THD, 40 uA p-p at 10 MHz, each corner's own supply and temperature (dBc)
     -
     - -82.9 fast
     - -73.0
     - -60.1 slow
     - views
   * - THD, 40 uA p-p at 10 MHz, 1.08 V, -20 C (dBc)
     - -40 (stretch -50)
     - -67.1 tt
     - -67.1
     - -64.8 cold
     - records
   * - swing at which the output's upper peak reaches the level where its gain halves, mean max(30 uA, swing / 2) (uA p-p)
     -
     - 45.5 slow
     - 78.2
     - 111.6 fast
     - records
   * - largest residue after trim over 0 to 2 uA dark (mV)
     - -12 to 12
     - -1.10 fast
     - -1.09
     - -0.99 cold
     - records

Model against transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 8

   * - figure
     - model
     - extracted
     - difference
     - run
   * - bandwidth at tt (MHz)
     - 210.2
     - 210.6
     - -0.2 %
     - views
   * - noise at tt, 1 to 120 MHz (nA rms)
     - 36.0
     - 36.2
     - -0.5 %
     - views
   * - THD at tt, 40 uA p-p, 1.08 V, -20 C (dBc)
     - -67.1
     - -67.8
     - +0.7 dB
     - records
   * - THD at cold, 40 uA p-p (dBc)
     - -64.8
     - -65.4
     - +0.6 dB
     - records
   * - residue after trim at tt, 0, 1 and 2 uA dark (mV)
     - -0.11, -0.55, -0.99
     - 1.30, -0.26, 0.39
     - -1.41, -0.29, -1.38
     - records

The model's THD is 0.6 to 0.7 dB above the transistors' at the row's tone, from the second harmonic: the static transfer about the tone's mean does not hold the distortion as the loop sees it at 10 MHz. The search ends on the largest code whose output lies at or below the reference, so the residue lies between one LSB below the reference and the reference itself, about -0.5 mV on average. The model's residue uses an ideal binary DAC with the measured mean LSB, and its comparator is the preamplifier's DC balance alone, about zero. The drawn comparator trips 0.5 to 0.7 mV above the reference without mismatch (*comparator*), and its kick is in the transistors' search too, so their residue lies higher: at tt the two searches end one code apart at 0 and 2 uA and two codes apart at 0.5 uA, where the residues differ by 2.49 mV (``runs/calibration.csv``).

Comparator
~~~~~~~~~~

The comparator alone on its extraction, from its bench (``benches/comparator.sp``) at the four corners without mismatch (*comparator*). The bench finds both trip points by bisection over -15 to 15 mV, then reads the decisions and the resolution 1 mV beyond them; ``inp`` comes through 1 kohm with 300 fF, as from the op-amp, and ``inn`` through 200 ohm with 115 fF.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 14 14

   * - figure
     - tt
     - slow
     - cold
     - fast
   * - input offset, no mismatch (mV)
     - 0.67
     - 0.62
     - 0.50
     - 0.73
   * - hysteresis (mV)
     - 0
     - 0
     - 0
     - 0
   * - input capacitance, en and clock high, 10 MHz (fF)
     - 93.7
     - 85.1
     - 88.4
     - 103.8
   * - decision after the clock's falling edge, 1 mV beyond the trip point (ns)
     - 1.05
     - 1.82
     - 1.74
     - 0.65
   * - kick on inp, peak to peak (mV)
     - 7.9
     - 5.3
     - 5.5
     - 11.0
   * - kick on inn, peak to peak (mV)
     - 5.4
     - 3.2
     - 3.3
     - 8.3
   * - supply current with en high (uA)
     - 66.1
     - 51.2
     - 46.2
     - 85.4
   * - supply current with en low (uA)
     - 0.015
     - 0.032
     - 0.002
     - 0.011

Under mismatch its offset is -5.72 to 6.73 mV as mean and 3 sigma of 20 samples at tt (*blocks*). The offset after trim of the whole circuit (*check*) is simulated with this kick on ``out`` and ``ref``.

The comparator's input noise is an estimate: ngspice has no periodic noise analysis, so the bench ``model`` runs ``.noise`` on the preamplifier with the latch held in reset and refers its output noise over 1 kHz to 10 GHz to the input by the low-frequency gain. The latch's own noise is not in it. The estimate is 107 uV rms at fast, 129 at tt, 115 at cold and 159 at slow (views), against an LSB of about 1 mV at ``out``, so it moves a decision only within a fraction of an LSB of the reference.

Logic
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 30 12

   * - figure
     - value
     - limit
   * - failed checks of the Verilator bench, 400 cases
     - 0
     - 0
   * - unknown or floating output bits after reset in Icarus, 21 check points
     - 0
     - 0
   * - routing violations in the OpenROAD flow
     - 0
     - 0
   * - worst setup slack at slow (1.08 V, 125 C) with a 5% derate
     - 3.715 ns, from done to the output cancel_on
     - 0 or more
   * - worst hold slack at fast (1.32 V, -40 C) with a 5% derate
     - 0.132 ns, code[5] to itself
     - 0 or more
   * - cells without fill
     - 104, of which 21 flip-flops
     -
   * - die
     - 99.84 by 98.28 um
     -

All from *check*. The kit's slow and fast Liberty views lie beyond the specification's temperature range, on the safe side.

Range mode
----------

With ``extend`` high and ``done`` high, ``cal_sar`` raises ``cancel_on`` and ``mean_cancel`` cancels the mean photocurrent at ``in``: a symmetrical OTA in weak inversion compares ``out`` with ``ref`` and integrates the difference on a 2.48 pF cap_cmim that is the gate of a degenerated PMOS source into ``in``. The loop holds ``out``'s DC mean at a target above ``ref`` set by the sense pair's 2 : 5 fingers, so a tone within the sense OTA's linear range swings about the middle of the output's window instead of from ``ref`` upwards. A larger held tone settles ``out``'s mean below ``ref``. Under about 5 uA of mean the source is parked just above its turn-on, and the front end is the front end without the mode. A tenth of the source's current leaves on ``rssi``. ``cancel_on`` falls at once with ``en``.

All figures of the table are from the benches of the mode in the run *check*, on every leaf extracted, ``mean_cancel`` included, with ``cancel_on`` driven through a kit buffer and the code at 100000.

.. list-table::
   :header-rows: 1
   :widths: 40 14 12 10 12

   * - figure
     - limit (own row)
     - min
     - tt
     - max
   * - THD, 140 uA p-p at 10 MHz on an 80 uA mean, 1.08 V (dBc), slow and cold; read within 600 ns of the tone's start, and the held tone fails (below)
     - -40
     - -47.14 cold
     -
     - -42.78 slow
   * - least Vds - Vdsat of tia_core and mean_cancel, 80 uA p-p on 60 uA, 1.08 V, -20 C (mV)
     - 0
     - 1.2 cold
     - 26.7
     - 56.5 fast
   * - phase margin of the cancelling loop at 10 and 80 uA (deg)
     - 60
     - 77.7 fast, 80 uA
     - 80.2, 88.2
     - 88.7 slow, 10 uA
   * - settling of out's mean to 5 mV after a 70 uA step, cancel_on rising, and the light going (us)
     - 30
     - 10.6 fast
     - 16.5
     - 24.5 slow
   * - release of the source to 47 nA after cancel_on and en fall (us)
     - 2
     - 0.007 fast
     - 0.012
     - 0.043 cold
   * - shift of out at dark, cancel_on high against low (mV)
     - -0.5 to 0.5
     - -0.089 fast
     - -0.078
     - -0.056 cold
   * - input noise at dark with cancel_on high, 1 to 120 MHz (nA rms)
     - 50
     - 32.4 cold
     - 36.5
     - 41.1 slow
   * - slope of rssi from 20 to 80 uA against a tenth, rssi at 0.3 and 0.7 V (%)
     - -5 to 5
     - -2.04 slow, 0.7 V
     - 3.32, -1.51
     - 3.86 cold, 0.3 V

With the tone held, the mode fails its own THD row at 140 uA p-p on 80 uA at slow and cold. The sense OTA slews under a swing beyond its linear range and walks ``out``'s mean down until the troughs clip. The row's bench reads the tone's first 600 ns, before the loop has moved, so its figure is not the steady state. Run to 12 us, the same deck gives -25.68 dBc at cold and -27.78 dBc at slow over its last four periods, on every leaf extracted (the design notes, "The mode's THD was read before its loop moved").

==================================  ================================================================
quantity                            value
==================================  ================================================================
target, out's DC mean above ref     28.3 mV at tt, 33.7 slow, 24.4 cold, 24.0 fast, at 100 uA
threshold                           the loop takes over between 5 and 10 uA of mean at every corner
range                               0 to 120 uA of DC mean held at the target at every corner
rssi transfer                       9.52 to 9.66 uA at 100 uA of mean, with rssi at 0.5 V
loop corner                         20.5 kHz (slow, 10 uA) to 262 kHz (fast, 80 uA), ``extend_loop``
==================================  ================================================================

The target, threshold, range and transfer are from ``make mode_curve`` (``runs/mode_curve.csv``, a .dc of the mean photocurrent at each corner on the extracted leaves).

.. figure:: mode_curve.png

   ``out``'s mean above ``ref`` and ``rssi`` against the mean photocurrent at the four corners, with the range mode on and ``rssi`` held at 0.5 V, on the extracted leaves (``make mode_curve``).

Layout
------

Each leaf is drawn by its script in ``layout/``, clean in the kit's KLayout DRC deck and matched in netgen's LVS in its own configuration (*blocks*), and clean in the project's check of the space beside wide metal, which that deck leaves out between two wide shapes. The areas are each block's bounding box as ``NAME.area_um2`` of that run.

===============  =============  ==========  =======================================================================================
block            size (um)      area (um2)  matching
===============  =============  ==========  =======================================================================================
``tia_core``     103.5 by 45.6  4,720       input pair A B B A six times with end dummies; Rf six strips between grounded dummies
``trim_dac``     89.4 by 99.3   8,873       63 units and the dbias diode in one array, each bit about its centre, a ring of dummies
``comparator``   54.8 by 43.2   2,369       pair A B B A A B B A with end dummies; load strips side by side; the latch mirrored
``bias_mirror``  43.2 by 18.3   791         NMOS and PMOS rows interdigitated, dummies at the row ends
``mean_cancel``  48.8 by 47.9   2,337       sense pair d B B x x A x A B B B d on one centroid; 23 equal source units over equal strips
===============  =============  ==========  =======================================================================================

The matching test (``python3 -m anstil.matching``) reads the core's and the comparator's pair rows and the DAC's array from the GDS, since LVS merges the parallel fingers and cannot see their order.

Curves
------

.. figure:: zt_corners.png

   Transimpedance against frequency at the four corners: the model (lines) and the extracted leaves (points), from ``make curves``.

.. figure:: thd_amplitude.png

   THD against the swing of the 10 MHz photocurrent: the model at every corner (lines, each ending where the output's gain halves) and transistor points on the extracted leaves at tt and cold (1.08 V, -20 C) and at slow (1.08 V, 85 C), from ``make dynamic_range``. For swings above 60 uA p-p the mean follows the swing, so that the photocurrent never goes below zero.

.. figure:: noise_density.png

   Input-referred noise current density at the four corners: the model (lines) and ``.noise`` on the extracted leaves (points), from ``make curves``.

.. figure:: offset_trim.png

   Output offset before and after trim over the 20 mismatch samples at tt, 0 and 2 uA dark, on the extracted leaves with the logic, from the sign-off run of *check* (copied by ``make signoff_record``).

.. figure:: calibration_residue.png

   Residue after trim against dark current: the model at every corner (lines) and the extracted leaves with the logic at tt (points), from ``make calibration``.

.. figure:: tia_core_layout.png

   The drawn core, ``tia_core``, about 103 by 46 um (``layout/picture.py`` from the built GDS).

.. figure:: trim_dac_layout.png

   ``trim_dac``, 89.4 by 99.3 um: the unit array at the top, the switch columns and the cascode level below it, and the fixed source's row at the bottom.

.. figure:: comparator_layout.png

   ``comparator``, 54.8 by 43.2 um: the load strips under the kick capacitors at the left above the pair, tail and bias diode; the 20 bias strips at the top; the latch, its buffers and the SR latch at the right.

.. figure:: bias_mirror_layout.png

   ``bias_mirror``, 43.2 by 18.3 um.

.. figure:: mean_cancel_layout.png

   ``mean_cancel``, 48.8 by 47.9 um: the four integrator plates over most of the cell, the source row with its strips along one edge, the sense pair and the mirrors below.
