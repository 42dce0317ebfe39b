# Anstil

Anstil is a linear shunt-feedback transimpedance front end for the photodiode of a short-reach multimode VCSEL link. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A two-stage Miller op-amp holds the photodiode cathode at a 0.6 V reference, and a 5 kohm rppd resistor shunted by 200 fF of cap_cmim closes the loop, which gives 74 dBohm over more than 120 MHz. At enable, a successive-approximation search sets a 6-bit current DAC at the input so that the output sits on the reference while the laser is dark. After the search the comparator stops and the code is held. A range mode, `extend`, cancels the mean photocurrent at `in` once the trim is done, so that a tone within its sense OTA's linear range swings about the middle of the output's window, and gives the cancelled current as a signal-strength output, `rssi`.

The input pair is one row of 4 um fingers, interleaved A B B A with M1 at both ends and a dummy finger beyond each end, and Rf is six equal rppd strips in series with a grounded dummy strip at each end. The op-amp and its feedback network are drawn as one cell, `tia_core`, and the bias mirror, the trim DAC and the comparator as one cell each, by short scripts in `layout/` that drive Magic and the kit's device generators through one shared drawing module. Every bench of the front end simulates the extraction of all four.

```
                ref ────────────────┬──────────────────────────┐
                                    │+                         │inn
 photodiode ── in ──┬────────── tia_opamp ──── out ──┬──── comparator ── decision ──> cal_sar
 (300 fF,           │           │−                   │ inp       ^ clk, en_cmp           │
  0 to 2 uA dark)   ├── tia_feedback (Rf ‖ Cf) ─ fb ─┘                             code[5:0]
                    │                                └── slicer, 100 fF                  │
                    ├── trim_dac: 7 uA PMOS source in, 0 to 12 uA NMOS sink out <────────┘
                    └── mean_cancel: sense OTA (out against ref), integrator, source into in ── rssi
                          ^ cancel_on from cal_sar (extend and done)
 ibias (20 uA) ── bias_mirror ── nbias, pbias, dbias        en ── bias_mirror, tia_core, trim_dac, cal_sar
```

## Results

The figures below come from the CI run of commit bc87498 (`.ci/run` in a fresh clone, 2026-12-22, 22:01 to 22:19 UTC): `signoff run` of `signoff/anstil.toml` and of each block's own configuration (`tia_core`, `bias_mirror`, `trim_dac` and `comparator`), as `make check` runs them. In every bench each analog leaf, `tia_core`, `bias_mirror`, `trim_dac`, `comparator` and `mean_cancel`, is the extraction of its drawn layout (Magic, wiring capacitance, `pre_layout=0` devices). The only cell simulated from SPICE is the kit's `sg13g2_buf_1`, which drives the logic's outputs into the analog blocks, and the sign-off's run note names it alone. For that cell the sign-off marks the rows of the benches with the logic or with `cancel_on` as met "on the schematic". The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, worst-case passives), cold (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, -20 C, best-case passives). The model column gives the least and greatest figure of the Python model over the same corners, fitted by the bench `model` to block runs on the extracted leaves (`runs/views.txt` from `make views`, and `runs/dynamic_range.csv` and `runs/calibration.csv` for THD at 1.08 V and -20 C and the residue). Those records were made before `mean_cancel` joined the front end and were not made again in this stage; the model's block decks leave `mean_cancel` out (see the design notes). `doc/datasheet.rst` has the schematic's figures beside these.

| row | limit | min | tt | max | worst at | view | model |
|---|---|---|---|---|---|---|---|
| transimpedance at 10 MHz (dBohm) | 72 to 76 | 73.03 | 73.93 | 74.78 | fast | extracted | 73.03 to 74.78 |
| -3 dB bandwidth (MHz) | 120 or more (stretch 160) | 168.7 | 211.9 | 272.2 | slow | extracted | 167.6 to 269.5 |
| loop phase margin (deg) | 45 or more (own row 50) | 57.6 | 61.0 | 65.5 | fast | extracted | |
| THD at 1.08 V, -20 C (dBc) | -40 or less (stretch -50) | -70.6 | -67.8 | -65.4 | cold | extracted | -67.1 at tt, -64.8 at cold |
| least Vds - Vdsat at 1.08 V, -20 C (mV) | 0 or more | 43.8 | 61.0 | 79.7 | cold | extracted | |
| input noise current, 1 to 120 MHz (nA rms) | 60 or less (own row 50) | 32.4 | 36.5 | 41.1 | slow | extracted | 31.9 to 40.2 |
| offset after trim, 0 and 2 uA dark (mV) | -12 to 12 | -0.26 | 1.30, 0.39 | 1.30 | tt, 0 uA | extracted, with the logic | -1.10 to 0 over 0 to 2 uA |
| offset after trim under mismatch, mean and 3 sigma (mV) | -12 to 12 | -5.79 | | 6.13 | tt, 0 uA | extracted, with the logic, 20 samples | |
| offset before trim under mismatch (mV) | reported | -4.42 | | 10.79 | | extracted, with the logic, 20 samples | |
| supply current after calibration (mA) | 4 or less | | 1.50 | | tt | extracted, with the logic | |
| transimpedance of the whole circuit after its own trim (dBohm) | 72 to 76 | 73.03 | 73.93 | 74.77 | fast | extracted, with the logic | |
| bandwidth of the drawn core alone (MHz) | 120 or more | 165.5 | 207.5 | 266.4 | cold | `tia_core` extracted alone | |
| model bandwidth against the transistors (%) | 10 or less | 0.53 | 0.82 | 1.02 | fast | model against extracted | |
| supply current with `en` low, 2 us after it falls (uA) | own row, 2 or less | 0.022 | 0.089 | 0.228 | slow | extracted, with the logic | |
| DAC's cascode level at the untrimmed reading against its final value (%) | own row, -1 to 1 | -0.016 | 0.000 | 0.000 | slow | extracted, with the logic | |
| comparator's input offset, mean and 3 sigma (mV) | 12 or less (own row 7) | -5.72 | | 6.73 | tt | `comparator` extracted alone, 20 samples | |
| DAC alone at full scale, settled to half an LSB after `en` (ns) | 1000 or less (own row 225) | 138.4 | 155.3 | 178.0 | slow | `trim_dac` extracted alone | |
| `bias_mirror` alone, settled to 1% after `en` (ns) | 1000 or less (own row 225) | 66.7 | 80.4 | 95.8 | slow | `bias_mirror` extracted alone | |
| range mode: THD, 140 uA p-p on an 80 uA mean at 1.08 V (dBc) | own row, -40 or less | -47.14 | | -42.78 | slow | extracted, slow and cold; read within 600 ns of the tone's start, and the held tone fails (below) | |
| range mode: least Vds - Vdsat of `tia_core` and `mean_cancel` over 80 uA p-p on 60 uA, 1.08 V, -20 C (mV) | own row, 0 or more | 1.2 | 26.7 | 56.5 | cold | extracted | |
| range mode: phase margin of the cancelling loop at 10 and 80 uA (deg) | own row, 60 or more | 77.7 | 80.2, 88.2 | 88.7 | fast, 80 uA | extracted | |
| range mode: settling of `out`'s mean to 5 mV (us) | own row, 30 or less | 10.6 | 16.5 | 24.5 | slow | extracted | |
| range mode: release to 47 nA after `cancel_on` and `en` fall (us) | own row, 2 or less | 0.007 | 0.012 | 0.043 | cold | extracted | |
| range mode: shift of `out` at dark, `cancel_on` high against low (mV) | own row, -0.5 to 0.5 | -0.089 | -0.078 | -0.056 | fast | extracted | |
| range mode: input noise at dark, `cancel_on` high (nA rms) | own row, 50 or less | 32.4 | 36.5 | 41.1 | slow | extracted | |
| range mode: slope of `rssi` from 20 to 80 uA, `rssi` at 0.3 and 0.7 V (%) | own row, -5 to 5 | -2.04 | 3.32, -1.51 | 3.86 | cold, 0.3 V | extracted | |
| failed checks of the logic bench | 0 | | 0 | | | RTL, Verilator, 400 cases | |
| unknown output bits after reset | 0 | | 0 | | | RTL, Icarus | |
| routing violations of the logic | 0 | | 0 | | | OpenROAD flow, routed | |
| worst setup slack, slow and fast, 5% derate (ns) | 0 or more | | 3.715 | | slow | OpenROAD flow, routed | |
| worst hold slack, slow and fast, 5% derate (ns) | 0 or more | | 0.132 | | fast | OpenROAD flow, routed | |

The rows marked "own row" are the project's, beside the locked ones: in `signoff/anstil.toml`, `noise_margin` and `pm_margin` hold the design's margins, `powerdown` the current with `en` low and `vcas_recharge` the DAC's cascode level before the untrimmed reading; in the blocks' own configurations, `comparator_offset_budget` holds the comparator's 7 mV share of the offset budget, and `dac_settle_budget` and `bias_settle_budget` the settling that the first evaluation needs, 100 ns before it. The locked rows of the blocks, `comparator_offset`, `dac_settle` and `bias_settle`, take the specification's 12 mV and 1 us.

All five configurations end SIGNOFF PASS. `signoff run` of `signoff/tia_core.toml`, `signoff/bias_mirror.toml`, `signoff/trim_dac.toml` and `signoff/comparator.toml` finds zero errors in the kit's KLayout DRC deck and an LVS match in netgen on each drawn block, and its rows met on its extraction at every corner. `mean_cancel` has no configuration of its own (no locked file names it); `signoff run signoff/anstil.toml` checks its DRC, LVS and extraction. The kit's deck does not report Mn.e or Mn.f between two wide shapes, so `make check` also runs `make wide_space` over the five leaves, which finds no pair. Eight planted faults are caught:

| fault | slip | caught by |
|---|---|---|
| `miller_to_ground` | the Miller capacitor returned to vss, in the schematic and the drawing | `pm`, 38.0 deg at fast |
| `cf_half_value` | Cf sized at 100 fF, in the schematic and the drawing | `pm`, 40.5 deg at fast; the model's bandwidth moves with it, from 210.2 to 327.8 MHz at tt, against 336.5 MHz on the transistors (`make fault_model`, `runs/fault_model.txt`) |
| `pair_drain_on_x2` | the drains of M1 wired to `x2` in the drawing | LVS of `signoff/tia_core.toml` |
| `split_pair_row` | the pair row drawn A A A A B B B B | the matching test |
| `bit5_in_one_half` | the DAC's bit 5 gathered in the array's top half, in the drawing | the matching test, through `signoff/trim_dac.toml` |
| `sense_inputs_swapped` | the sense OTA's inputs swapped in `mean_cancel`, in the schematic and the drawing, so the cancelling loop's feedback is positive | `extend_dark` |
| `decision_inverted` | the comparator's decision read the wrong way round in `cal_sar` | `logic_bench`, 720 failed checks |
| `island_beside_plate` | `mean_cancel`'s gate island 0.21 um from the integrator's Metal5 plate, M5.b's space where M5.e asks 0.24 um, in the drawing | `python3 -m anstil.wide_space`, through `signoff/anstil.toml`; the kit's deck does not report it |

With the tone held, the range mode fails its own THD row at 140 uA p-p on 80 uA at slow and cold. The sense OTA slews under a swing beyond its linear range and walks `out`'s mean down until the troughs clip at vss. The row's bench reads the tone's first 600 ns, before the loop has moved, so its figure is not the steady state. The same deck run to 12 us on the extracted leaves gives -25.68 dBc at cold and -27.78 dBc at slow over its last four periods, with `out`'s mean 249 mV below `ref` at cold (design notes, "The mode's THD was read before its loop moved"), and `signoff/pending` lists it. The whole circuit with its logic at tt, trimmed at dark, then switched into the mode and settled on an 80 uA mean without a tone, holds `out`'s mean 28.26 mV above `ref` with 7.573 uA on `rssi` (`make extend_function`, `runs/extend_function.txt`); its tone is read 400 to 800 ns after it starts, also before the loop has moved.

The model's THD at the row's tone is 0.7 dB above the transistors' at tt and 0.6 dB above at cold, both at 1.08 V and -20 C (`runs/dynamic_range.csv`). At slow, at its own 85 C, the output has the least headroom: the model's gain halves at 45.5 uA p-p, and the extracted leaves give -59.7 dBc at the 40 uA tone and -52.7 dBc at 60 uA (the same record).

The crossings of the ranges (ss, 1.08 V, 85 C and ff, 1.08 V, 85 C with best-case passives; ff, 1.32 V, -20 C with worst-case passives; ff, 1.32 V, 85 C with best-case passives; ss, 1.32 V, -20 C; sf at 1.08 V and 85 C; fs at 1.08 V and -20 C) are in `runs/crossings.md`, made by `make crossings` on every leaf extracted (16:48 to 17:08 UTC; its report step was run again alone over the same logs after a repair to its parser, see the design notes). Every row is met there. The least phase margin is 52.4 degrees and the most noise 42.5 nA, both at ss, 1.08 V, 85 C with best-case passives, and the least saturation margin 16.2 mV at sf, 1.08 V, 85 C. The drawn DAC settles within 179.9 ns and the drawn comparator's offset lies between 0.56 and 0.85 mV without mismatch at every crossing. With `en` low the front end draws 2.85 uA at ff, 1.32 V, 85 C and 2.69 uA at ff, 1.08 V, 85 C, both with best-case passives, where the 2 uA row does not bind; `doc/design_notes.rst` says where it flows. `make noise_split` (`runs/noise_split.txt`) splits the noise by contributor at every corner and crossing. These records predate `mean_cancel`. `make crossings` now also runs `extend_dark` (with the parked source's current) and `extend_thd` at every crossing, but it was not run again in this stage.

## Layout

![tia_core layout](doc/tia_core_layout.png)

`layout/tia_core.py` draws `tia_core` (about 103 by 46 um, 4,720 um2 as `tia_core.area_um2` of `signoff run signoff/tia_core.toml`). The input pair is the row in the middle of the NMOS stack, 26 fingers of 4 by 0.5 um in the order dummy, A B B A six times, dummy (A is M1, on `in`). The tail M5 lies below it in four rows of sixteen 2 by 1 um fingers, as the nbias diode's, and M7, M8 and M11 to its right. The power-down clamps on `x2` and `nload` and their inverter of `en` sit between M7 and M6. The PMOS row above holds the mirror (A B B A A B B A), M9 and M10, and M6 nearest `out`, with Rz and Cc at the right. The feedback network is the cell at the left: eight rppd strips of 2 by 6.18 um at a 3 um pitch (a grounded dummy, the six Rf strips, a grounded dummy) under Cf. `in` leaves the strips under the cell and runs to the pair's gates on its own track. The matching test (`python3 -m anstil.matching build/layout/tia_core.gds`) reads back the pair row and the strips from the GDS. The picture is drawn from the GDS by `layout/picture.py`.

The extracted wiring is 22.9 fF on `in` and 49.0 fF on `out` (`signoff extract signoff/tia_core.toml tia_core`).

`layout/draw.py` holds what the five scripts share: the Magic batch call, boxes, vias, labels, the kit's generators and the EXTBlock that Magic leaves out over rppd. Each block below is clean in the kit's DRC deck and in `make wide_space`, and matches its schematic in LVS in its own configuration, and the areas are `NAME.area_um2` of its `signoff run`.

| block | size (um) | area (um2) | drawing |
|---|---|---|---|
| `tia_core` | 103.5 by 45.6 | 4,720 | as above |
| `trim_dac` | 89.4 by 99.3 | 8,873 | one array of 24 rows of 8 fingers of 0.3 by 10 um: the 63 units and the 63-unit `dbias` diode in pairs of fingers about a shared drain, each bit spread about the array's centre (bit 5 in both halves, bit 4 in every quadrant, bits 0 and 1 at the centre), and a ring of dummy fingers, one at each row's end and a row above and below, with their gates on vss; the switch pairs, drivers and enable in columns beside it; the cascode level with its feed strips and hold capacitor; the fixed 7 uA source with its degeneration and gate filter in its own row |
| `comparator` | 54.8 by 43.2 | 2,369 | the preamplifier pair in one row, dummy, A B B A A B B A, dummy, above its tail and bias diode; the load strips side by side between grounded dummies under the two kick capacitors; the StrongARM mirrored about its centre line (clock switch, pair, cross-coupled NMOS and PMOS, reset switches), the output inverters and the SR latch to its right; the bias resistor as 20 strips |
| `mean_cancel` | 48.8 by 47.9 | 2,337 | the sense pair in one row, d B B x x A x A B B B d (A the `sense` device, B the `ref` device, x a dummy shorted to the strips beside it), both centroids on one gate; each mirror's diode and copy as one two-finger device; the cascoded turning mirror as one symmetric group; the source's ten units, the `rssi` copy and the ten replica units in one row of 23 equal units, symmetric about the copy, each over its own equal strip; the level diode's 16 fingers with the clamp's finger in line; four integrator plates of 20.27 um under one vdd plate |
| `bias_mirror` | 43.2 by 18.3 | 791 | one NMOS row (the 20 uA diode and its 14 uA mirror interdigitated) and one PMOS row (the degenerated diode and the 12 uA `dbias` branch, symmetric about the centre), dummies at each row's ends, the enable switches below and beside, the degeneration strips above |

| block | wiring on its matched nets (fF), from `signoff extract signoff/NAME.toml NAME` (the comparator's from its sign-off's extraction) |
|---|---|
| `trim_dac` | `dbias` 288, `out` 9.1 |
| `comparator` | `inp` 7.6, `inn` 7.2, `minus` 11.7, `plus` 11.4, `outm` 10.9, `outp` 10.9 |
| `bias_mirror` | `nbias` 31.0, `pbias` 26.4, `dbias` 17.2 |

The matching test reads the DAC's array and the comparator's pair row from the GDS as it reads the core's: in the DAC the centroids of bits 2 to 5 lie 0.17 um right of the array's centre, bit 1's 0.17 um right and 0.80 um down, bit 0's 5.36 um right and 0.80 um up, and the diode's 0.25 um left, all within one pitch of the pairs of fingers, 10.38 by 1.59 um (`python3 -m anstil.matching build/layout/trim_dac.gds`); in the comparator A and B have the same centroid. `make pictures` draws each block's picture from its GDS with `layout/picture.py`.

![trim_dac layout](doc/trim_dac_layout.png)

![comparator layout](doc/comparator_layout.png)

![bias_mirror layout](doc/bias_mirror_layout.png)

## Ports

| pin | direction | level | function |
|---|---|---|---|
| in | input | 0.6 V | photodiode cathode |
| out | output | 0.6 to 0.85 V | transimpedance output to the slicer (100 fF) |
| ref | input | 0.6 V | reference, 200 ohm source |
| ibias | input | 20 uA | bias current into the chip |
| clk | input | 0 / vdd | 20 MHz calibration clock |
| en | input | 0 / vdd | enable; while low the bias is off, the op-amp's gates are clamped, the DAC's cascode feed is open and the code is 100000. `en` must be low at power-up and rise only once vdd is within 1.08 to 1.32 V and `clk` runs. The logic is reset only while `en` is low, so `en` tied to vdd leaves the code unknown |
| extend | input | 0 / vdd | range mode; the mean photocurrent is cancelled while `extend` and `done` are both high |
| rssi | output | current, 0.3 to 0.7 V | a tenth of the cancelled mean photocurrent, into the monitor's input |
| done | output | 0 / vdd | high once the trim search ends |
| code[5:0] | output | 0 / vdd | trim code, read back for test |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Blocks

| cell | file | contents |
|---|---|---|
| tia_opamp | cells/tia_opamp.spice | NMOS pair 48u/0.5u a side with two end dummies on `x1`, PMOS mirror 8u/0.2u, 128 uA tail, PMOS second stage at 1.2 mA, Miller Cc of 85 fF with a 3.2 kohm nulling rppd, and clamps that hold `x2` at vdd and `nload` at vss while `en` is low |
| tia_feedback | cells/tia_feedback.spice | Rf of six 833 ohm rppd strips with two grounded dummies, Cf of 200 fF |
| tia_core | cells/tia_core.spice, layout/tia_core.py | the op-amp and its feedback network, drawn as one cell |
| bias_mirror | cells/bias_mirror.spice, layout/bias_mirror.py | 20 uA input diode on nbias, a degenerated PMOS diode on pbias (14 uA), 12 uA into the DAC's diode on dbias, enable switches |
| trim_dac | cells/trim_dac.spice, layout/trim_dac.py | 63 units of 190.5 nA (2^k a bit) steered through a cascode level whose feed opens while `en` is low, the 63-unit reference diode on `dbias`, and a fixed 7 uA PMOS source degenerated by rppd with a filtered gate |
| comparator | cells/comparator.spice, layout/comparator.py | gated preamplifier (16 um2 pair, 53 uA tail), StrongARM latch (4 um2 pair and cross-coupled NMOS), NAND SR latch |
| mean_cancel | cells/mean_cancel.spice, layout/mean_cancel.py | the range mode's loop: a symmetrical OTA in weak inversion (sense pair 2 : 5 fingers of 2/2 um, 75 nA tail) that holds `out`'s DC mean at ref + 24 to 34 mV (a held tone beyond its linear range settles `out`'s mean below `ref`), a 2.48 pF cap_cmim integrator on the source's gate, a ten-unit PMOS source into `in` degenerated by rppd with a one-unit copy on `rssi`, a park clamp set by a replica of the source, and switches that turn it all off while `cancel_on` is low |
| cal_sar | rtl/cal_sar.sv | enable synchroniser, four settling cycles, six bit cycles, then done; `cancel_on` is `extend` and `done` |
| anstil_analog, anstil | cells/anstil_analog.spice, cells/anstil.spice | the analog blocks; the blocks with the logic in ngspice's d_cosim, driven through the kit's sg13g2_buf_1 |

Every MOS device is given with as=0, so the kit computes its junction areas from w and ng. One operating point at tt of the first cut's pair (24u/1u in 12 fingers) showed M1 with as = 5.16 pm2, ad = 4.56 pm2 and 4.4 fF of drain junction, as the kit's formula gives for 12 fingers. No block's schematic carries an estimated wire load, because the extraction of each drawn leaf brings its own. `anstil_analog` carries estimated loads on the nets between the blocks, until the blocks are placed together.

The calibration takes 13 clock cycles from the first edge after `en`: two synchroniser cycles, one start cycle, four settling cycles and six bit cycles. `done` rises 640 ns after `en` in the cal bench. The residual offset is read exactly 1 us after `en`, and the untrimmed offset in the last settling cycle.

## Model

`anstil/model.py` is the front end in equations: the closed loop from a two-pole op-amp with its zero and output impedance, Rf, Cf and Cin; the input noise from Rf, the op-amp's input voltage noise across Cin and Cf, and the DAC and its source; HD2 and HD3 from the coefficients of the op-amp's static transfer divided by the loop gain at the tone; and the residue of the 6-bit search against dark current. The bench `model` (`anstil/model_bench.py`, decks in `benches/model/`) runs at each corner on the same netlists as the other benches: the op-amp's open loop, its noise and a DC sweep of its transfer, the DAC's steps and the comparator's balance point. It fits the model's parameters to them (the op-amp's gain and output impedance by SciPy's bounded least squares), runs the model, runs the transistor .ac of the whole front end, and prints `bw_error_pct` with the model's own figures. It also prints an estimate of the comparator's input noise from `.noise` on its preamplifier with the latch in reset, since ngspice has no periodic noise analysis (107 to 159 uV rms over the corners on the extracted leaves, `make views` in `runs/views.txt`; the latch's own noise is not in it). The model's equations and fit are in `doc/design_notes.rst`.

The records of the dynamic range and the calibration are make targets outside CI, and their CSVs under `runs/` say which commands made them, failed runs included:

| target | record | contents |
|---|---|---|
| `make dynamic_range` | `runs/dynamic_range.csv` | THD, HD2 and HD3 of the model against the swing from 1 uA p-p to the output's headroom at every corner, and transistor points at 10 to 80 uA p-p at tt and cold (1.08 V, -20 C) and slow (1.08 V, 85 C) with the model beside them |
| `make calibration` | `runs/calibration.csv` | the model's residue at 201 dark currents from 0 to 2 uA at every corner, and the whole circuit with the logic at 0, 0.5, 1, 1.5 and 2 uA at tt |
| `make curves` | `runs/zt_curves.csv`, `runs/noise_density.csv` | Zt and the input noise density against frequency at every corner, model and transistors |
| `make noise_split` | `runs/noise_split.txt` | the input noise at every corner and crossing split into Rf, the DAC with its fixed source and bias, and the op-amp and the rest, by swapping each for a noiseless equivalent |
| `make views` | `runs/views.txt` | the short benches and the model at every corner on the extracted leaves and on the schematic |
| `make fault_model` | `runs/fault_model.txt` | the bench `model` at every corner on a copy with the planted Cf fault, whose figures the fault moves |
| `make signoff_record` | `runs/signoff_values.csv` | the offset before and after trim of every mismatch sample of the last `make check` |

`make plots` draws the datasheet's curves from `runs/` with `doc/plots.py`, and `make records` makes all of these in turn.

## Logic

`cal_sar` (`rtl/cal_sar.sv`) has its own bench, `benches/logic/cal_sar_bench.sv`, which runs in Verilator around a behavioural model of the loop (out - ref = Rf (Idark + Idac - 7 uA) + Vos, and a comparator with its own offset). Over 400 cases with fixed seeds (op-amp offsets of up to 25 mV, comparator offsets of up to 7 mV, dark currents of 0 to 2 uA, `en` at any phase of the clock, one case in ten aborted) it checks the final code against the code that an exact search reaches and against the best code within one LSB, `done` on the 13th rising edge after `en`, `en_cmp` from the 3rd to the 12th, the code held after `done`, and the code 100000 with `done` and `en_cmp` low while `en` is low. It checks `cancel_on` against `extend` and `done` at every edge, 0.1 ns after every change of `extend`, and 0.1 ns after `en` falls with no clock edge between, with `extend` changing before, during and after the search and, in about one case in four, with the clock stopped after `done`; 35,524 checks in all. The reset test, `benches/logic/cal_sar_reset.sv`, runs in Icarus: it clocks with `en` low first, since the flops start unknown, and counts unknown or floating output bits, `cancel_on` among them, at 21 points. `python3 -m anstil.logic_bench` builds and runs both (the bench `logic`, about 6 s timed by hand).

## OpenROAD flow of the logic

`flow/run.sh` takes `cal_sar` from `rtl/cal_sar.sv` to a routed GDS in OpenROAD-flow-scripts (`$FLOW_HOME`) on the ihp-sg13g2 platform, with `flow/config.mk` and `flow/constraint.sdc`. It starts from an empty `build/flow`, where every result, log and report stays. It then reads the flow's own final reports with `python3 -m anstil.flow_report build/flow` and prints `route_violations`, `setup_slack_ns` and `hold_slack_ns`, each checked against the flow's metrics. It is the bench `flow` of `signoff/anstil.toml`, run once, because the flow times the slow and fast corners itself. One run takes about 45 s of wall time on two threads (`NUM_CORES`, default 2).

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | typedef enum and always_ff |
| CORNERS | slow (1.08 V, 125 C), fast (1.32 V, -40 C) | the stock flow repairs one corner; the kit's views lie beyond the specification's range |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair leaves a margin at the fast corner |
| DIE_AREA, CORE_AREA | 99.84 by 98.28 um, core 134 sites by 16 rows | room for the platform's TopMetal ring and stripes; corners on whole sites and rows |
| MAKE_TRACKS | 0.48 um across, 0.42 um up, Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells hold transistors that the final netlist leaves out |

| constraint | value |
|---|---|
| clk | 50 ns (20 MHz), uncertainty 0.25 ns setup and 0.05 ns hold, driven by sg13g2_buf_1 |
| derate | 0.95 early, 1.05 late, on cells and wires |
| decision | 0.3 to 5 ns after the falling edge, while the comparator strobes |
| en | asynchronous: at most 5 ns to the synchroniser, no hold check |
| extend | asynchronous level, driven by sg13g2_buf_1, no hold check; its path to `cancel_on` is held by `cancel_on`'s output delay |
| code, en_cmp, done, cancel_on | valid within 5 ns of the rising edge, 10 fF each |

The routed block has 104 cells without fill (21 flip-flops) on a die of 99.84 by 98.28 um. Both corners use the platform's one set of wire parasitics. The pins lie where the flow put them; their placement against the analog blocks is not done.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and `vlnggen` | every bench, and the logic's co-simulation |
| Verilator | builds the co-simulation library of cal_sar, and runs the logic's self-checking bench |
| Icarus Verilog | the logic's reset test |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts (ihp-sg13g2 platform) | synthesis, placement and routing of cal_sar |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models, rppd, cap_cmim, sg13g2_buf_1 |
| Magic with the kit's device generators | draws each leaf from its script in `layout/`, and extracts it for LVS |
| netgen | LVS of each drawn leaf |
| KLayout, and its Python module | the kit's DRC deck; EXTBlock over the rppd bodies, the matching test, the space beside wide metal and the layout pictures |
| Python 3 with NumPy, SciPy, pytest, klayout and matplotlib | the model, the THD, saturation and matching measurements, the flow's report reader, the records and the plots, and their tests |
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to the specification |

`signoff` is a tool that the project needs: it is installed on the machine, and the project does not build or change it. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. `signoff/pending` lists every figure or part not yet met; it now holds two rows: the range mode's THD with the tone held, and the kit's deck, which does not report Mn.e or Mn.f between two wide shapes, so that `make wide_space` (`python3 -m anstil.wide_space`) stands in for it.

## Commands

The whole front end at typical (calibration, then the 10 MHz tone, on transistors with the logic; it builds the co-simulation library and the layout first):

    make typical

The layout of the five leaves (writes `build/layout/tia_core.gds`, `trim_dac.gds`, `comparator.gds`, `bias_mirror.gds` and `mean_cancel.gds`), and their pictures in `doc/`:

    make layout
    make pictures

The tests (the layout and the co-simulation library from source, the unit tests, the space beside wide metal in every leaf (`make wide_space`, which writes `build/layout/wide_space.txt`), then `signoff run` on every configuration in `signoff/`, then the pending list):

    make check

`.ci/run` installs what the tests need and then calls `make check`. The block benches outside the sign-off are `make comparator` (the comparator's signoff deck at the four corners without mismatch, on its extraction) and `make trim_dac` (the DAC's transfer on the schematic, since it reads named devices); `make logic` runs the logic's bench and reset test, and `make flow` the OpenROAD flow. `make crossings` runs each block's shortest bench once at the crossings of the ranges and writes `runs/crossings.md`, and `make records` writes the records of the model and the datasheet's curves. `make extend_function` runs the whole circuit with its logic into the range mode at typical and writes `runs/extend_function.txt`. All three run outside CI.

## Run times

The whole CI run, `.ci/run` in a fresh clone with an empty HOME on 8 cores, took 11 minutes 42 seconds of wall time on 2026-12-22 (22:27 to 22:39 UTC, commit e4ea295, nothing else running), of which the specification check of `signoff/anstil.toml` took 544 s and its four faults 41 s, and the comparator's 20 mismatch samples 71 s. In that run a `cal` run took 47.6 s of ngspice's elapsed time on average over its 48 runs (56.6 s at most), a `function` run 80.5 s and a `powerdown` run 67.0 s, all in one ngspice thread. The last stage's CI run took 639 s; the slowest machine met took 1.78 times as long as this one before (23.5 against 13.2 minutes), so this run would take about 21 minutes there, about a minute over the 20 that CI is allowed. The mode's benches, each timed once at tt before `mean_cancel` was drawn, took about 117 s of CPU for `extend_thd` (slow and cold only), 30 s for `extend_settle`, 10 s for `extend_off` and `extend_sat`, and 6 to 7 s for `extend_dark`, `extend_noise`, `extend_loop` and `rssi`, about 600 CPU-seconds over their 41 runs; the cal deck's new step and solver took about 770 CPU-seconds off the 48 cal runs. One run of the comparator's deck takes about 22 s of CPU at tt, one of `dac` about 5 s and one of `bias` about 1 s; drawing the four earlier layouts took about 7 s of Magic and KLayout, and `mean_cancel`'s was not timed.

The records outside CI took, with two ngspice runs at a time (four in `make views`), each target alone: `make dynamic_range` 6 min 53 s, `make calibration` 3 min 37 s, `make curves` 44 s, `make views` 1 min 35 s, `make noise_split` 29 s and `make crossings` 11 min 20 s (timed before the power-down bench and its crossing were added). The records of the current figures came from `make records` and `make crossings` run side by side on 8 cores, on every leaf extracted, which took 23 min 36 s and 19 min 39 s.
