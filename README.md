# Anstil

Anstil is a linear shunt-feedback transimpedance front end for the photodiode of a short-reach multimode VCSEL link. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A two-stage Miller op-amp holds the photodiode cathode at a 0.6 V reference, and a 5 kohm rppd resistor shunted by 200 fF of cap_cmim closes the loop, which gives 74 dBohm over more than 120 MHz. At enable, a successive-approximation search sets a 6-bit current DAC at the input so that the output sits on the reference while the laser is dark. After the search the comparator stops and the code is held.

The input pair is one row of 2 um fingers, interleaved A B B A with M1 at both ends and a dummy finger beyond each end, and Rf is six equal rppd strips in series with a grounded dummy strip at each end. The op-amp and its feedback network are drawn as one cell, `tia_core`, by `layout/tia_core.py`, which drives Magic and the kit's device generators. Every bench of the front end simulates its extraction.

```
                ref ────────────────┬──────────────────────────┐
                                    │+                         │inn
 photodiode ── in ──┬────────── tia_opamp ──── out ──┬──── comparator ── decision ──> cal_sar
 (300 fF,           │           │−                   │ inp       ^ clk, en_cmp           │
  0 to 2 uA dark)   ├── tia_feedback (Rf ‖ Cf) ─ fb ─┘                             code[5:0]
                    │                                └── slicer, 100 fF                  │
                    └── trim_dac: 7 uA PMOS source in, 0 to 12 uA NMOS sink out <────────┘
 ibias (20 uA) ── bias_mirror ── nbias, pbias, dbias        en ── bias_mirror, cal_sar
```

## Results

The figures below come from `signoff run signoff/anstil.toml` and `signoff run signoff/tia_core.toml` as `make check` runs them, on 2026-12-21. In every bench `tia_core` is the extraction of its drawn layout (Magic, wiring capacitance, `pre_layout=0` devices), and `bias_mirror`, `trim_dac` and `comparator` are schematics, which no layout is planned for yet. The sign-off's own table marks the rows of `signoff/anstil.toml` as met on the schematic because those three blocks are schematics in every bench. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, worst-case passives), cold (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, -20 C, best-case passives).

| row | limit | min | tt | max | worst at | view |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz (dBohm) | 72 to 76 | 73.04 | 73.94 | 74.80 | fast | core extracted |
| -3 dB bandwidth (MHz) | 120 or more (stretch 160) | 161.5 | 203.6 | 260.5 | slow | core extracted |
| loop phase margin (deg) | 45 or more | 55.1 | 58.6 | 63.1 | fast | core extracted |
| THD at 1.08 V, -20 C (dBc) | -40 or less (stretch -50) | -69.3 | -66.5 | -63.9 | cold | core extracted |
| least Vds - Vdsat at 1.08 V, -20 C (mV) | 0 or more | 45.3 | 62.6 | 81.3 | cold | core extracted |
| input noise current, 1 to 120 MHz (nA rms) | 60 or less | 39.8 | 44.9 | 52.0 | slow | core extracted |
| offset after trim, 0 and 2 uA dark (mV) | -12 to 12 | -0.89 | -0.60, -0.07 | -0.07 | cold, 0 uA | core extracted, with the logic |
| offset after trim under mismatch, mean and 3 sigma (mV) | -12 to 12 | -8.69 | | 7.72 | tt, 0 uA | core extracted, with the logic, 20 samples |
| offset before trim under mismatch (mV) | reported | -9.61 | | 11.61 | | core extracted, with the logic, 20 samples |
| supply current after calibration (mA) | 4 or less | | 1.47 | | tt | core extracted, with the logic |
| transimpedance of the whole circuit after its own trim (dBohm) | 72 to 76 | 73.04 | 73.94 | 74.79 | fast | core extracted, with the logic |
| bandwidth of the drawn core alone (MHz) | 120 or more | 160.9 | 202.6 | 259.6 | slow | extracted (`signoff/tia_core.toml`) |

`signoff run signoff/tia_core.toml` ends SIGNOFF PASS: zero errors in the kit's KLayout DRC deck, an LVS match in netgen, and the row `bw` met on the extraction at every corner. Three planted faults are caught: the Miller capacitor returned to vss in the schematic and the drawing (`pm`, in `signoff/anstil.toml`), the drains of M1 wired to `x2` (LVS), and a split pair row (the matching test). `signoff run signoff/anstil.toml` ends SIGNOFF OPEN, with only the rows of the model, the logic bench and the logic's flow open.

The crossings of the ranges (ss, 1.08 V, 85 C and ff, 1.08 V, 85 C with best-case passives; ff, 1.32 V, -20 C with worst-case passives; ss, 1.32 V, -20 C; sf at 1.08 V and 85 C; fs at 1.08 V and -20 C) are in `runs/crossings.md`, made by `make crossings` with the core extracted. Every row is met there. The least phase margin is 49.5 degrees, at ss, 1.08 V, 85 C with best-case passives, and the most noise is 53.8 nA at the same corner.

The model's bandwidth, the logic's own bench and reset test, and the OpenROAD flow of the logic are not built yet, and stand in `signoff/pending` with every other part still to come.

## Layout

![tia_core layout](doc/tia_core_layout.png)

`layout/tia_core.py` draws `tia_core` (about 113 by 44 um, 4,971 um2 as `tia_core.area_um2` of the same sign-off run). The input pair is the row in the middle of the NMOS stack, 26 fingers of 2 by 1 um in the order dummy, A B B A six times, dummy (A is M1, on `in`). The tail M5 lies below it in two rows, and M7, M8 and M11 to its right. The PMOS row above holds the mirror (A B B A A B B A), M9 and M10, and M6 nearest `out`, with Rz and Cc at the right. The feedback network is the cell at the left: eight rppd strips of 2 by 6.18 um at a 3 um pitch (a grounded dummy, the six Rf strips, a grounded dummy) under Cf. `in` leaves the strips under the cell and runs to the pair's gates on its own track. The matching test (`python3 -m anstil.matching build/layout/tia_core.gds`) reads back the pair row and the strips from the GDS. The picture is drawn from the GDS by `layout/picture.py`.

The extracted wiring is 31.6 fF on `in` and 48.7 fF on `out` (`signoff extract signoff/tia_core.toml tia_core`).

## Ports

| pin | direction | level | function |
|---|---|---|---|
| in | input | 0.6 V | photodiode cathode |
| out | output | 0.6 to 0.85 V | transimpedance output to the slicer (100 fF) |
| ref | input | 0.6 V | reference, 200 ohm source |
| ibias | input | 20 uA | bias current into the chip |
| clk | input | 0 / vdd | 20 MHz calibration clock |
| en | input | 0 / vdd | enable; the bias is off and the code is 100000 while low |
| done | output | 0 / vdd | high once the trim search ends |
| code[5:0] | output | 0 / vdd | trim code, read back for test |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Blocks

| cell | file | contents |
|---|---|---|
| tia_opamp | cells/tia_opamp.spice | NMOS pair 24u/1u a side with two end dummies on `x1`, PMOS mirror 8u/0.2u, 100 uA tail, PMOS second stage at 1.2 mA, Miller Cc of 64 fF with a 7.8 kohm nulling rppd |
| tia_feedback | cells/tia_feedback.spice | Rf of six 833 ohm rppd strips with two grounded dummies, Cf of 200 fF |
| tia_core | cells/tia_core.spice, layout/tia_core.py | the op-amp and its feedback network, drawn as one cell |
| bias_mirror | cells/bias_mirror.spice | 20 uA input diode on nbias, pbias (14 uA) and dbias (12 uA into 63 units) branches, enable switches |
| trim_dac | cells/trim_dac.spice | 63 units of 190.5 nA (2^k a bit) steered through a cascode level, fixed 7 uA PMOS source |
| comparator | cells/comparator.spice | gated preamplifier (8 um2 pair), StrongARM latch, NAND SR latch |
| cal_sar | rtl/cal_sar.sv | enable synchroniser, four settling cycles, six bit cycles, then done |
| anstil_analog, anstil | cells/anstil_analog.spice, cells/anstil.spice | the analog blocks; the blocks with the logic in ngspice's d_cosim, driven through the kit's sg13g2_buf_1 |

Every MOS device is given with as=0, so the kit computes its junction areas from w and ng. One operating point at tt showed M1 of the input pair with as = 5.16 pm2, ad = 4.56 pm2 and 4.4 fF of drain junction, as the kit's formula gives for 12 fingers. The schematics of the blocks that are not drawn yet carry estimated wire loads as labelled capacitors on their own nets, and `anstil_analog` carries those between the blocks. `tia_core` and `tia_opamp` carry none, because the extraction of the drawn core brings its own.

The calibration takes 13 clock cycles from the first edge after `en`: two synchroniser cycles, one start cycle, four settling cycles and six bit cycles. `done` rises 640 ns after `en` in the cal bench. The residual offset is read exactly 1 us after `en`, and the untrimmed offset in the last settling cycle.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and `vlnggen` | every bench, and the logic's co-simulation |
| Verilator | builds the co-simulation library of cal_sar |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models, rppd, cap_cmim, sg13g2_buf_1 |
| Magic with the kit's device generators | draws `tia_core` from `layout/tia_core.py`, and extracts it for LVS |
| netgen | LVS of the drawn core |
| KLayout, and its Python module | the kit's DRC deck; EXTBlock over the rppd bodies, the matching test and the layout picture |
| Python 3 with NumPy, pytest and klayout | THD, saturation and matching measurements and their tests |
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to the specification |

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every part is built the run ends SIGNOFF OPEN or FAIL, and `signoff/pending` says what is open.

## Commands

The whole front end at typical (calibration, then the 10 MHz tone, on transistors with the logic):

    make typical

The layout of the core (writes `build/layout/tia_core.gds`):

    make layout

The tests (the layout and the co-simulation library from source, the unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

    make check

`.ci/run` installs what the tests need and then calls `make check`. The block benches outside the sign-off are `make comparator` and `make trim_dac`. `make crossings` runs each block's shortest bench once at the crossings of the ranges and writes `runs/crossings.md`. It runs outside CI.

## Run times

One `cal` run takes 58 s of analysis time in one ngspice thread (tt, 0 uA dark, with the extracted core, from ngspice's own total in the CI run below). The whole CI run, `.ci/run` in a fresh clone with an empty HOME on 8 cores, took 7 minutes 54 seconds of wall time on 2026-12-21, of which the specification check of `signoff/anstil.toml` took 449 s, and 7 minutes 26 seconds in the next run, with 422 s for that check. Drawing the layout takes about 1 s of Magic, and the checks of `signoff/tia_core.toml` (DRC, LVS, extraction, the core bench and its two faults) 10.5 s in all in the same run.
