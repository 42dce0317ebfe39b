# Anstil

Anstil is a linear shunt-feedback transimpedance front end for the photodiode of a short-reach multimode VCSEL link. It is built on IHP SG13G2 with sg13_lv devices at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A two-stage Miller op-amp holds the photodiode cathode at a 0.6 V reference, and a 5 kohm rppd resistor shunted by 200 fF of cap_cmim closes the loop, which gives 74 dBohm over more than 120 MHz. At enable, a successive-approximation search sets a 6-bit current DAC at the input so that the output sits on the reference while the laser is dark. After the search the comparator stops and the code is held.

The input pair is one instance a side in 2 um fingers, interleaved ABBA with a shorted dummy finger at each end, and Rf is six equal rppd strips in series with a grounded dummy strip at each end. The layout will keep that matched construction.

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

Every figure below is from the schematic (no block is drawn yet), from `signoff run signoff/anstil.toml` as `.ci/run` makes it in a fresh clone, on 2026-12-21. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 85 C, worst-case passives), cold (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, -20 C, best-case passives). Rows that the specification states at extraction are met on the schematic only; they bind once `tia_core` is drawn and extracted.

| row | limit | min | tt | max | worst at | view |
|---|---|---|---|---|---|---|
| transimpedance at 10 MHz (dBohm) | 72 to 76 | 73.04 | 73.95 | 74.81 | fast | schematic |
| -3 dB bandwidth (MHz) | 120 or more (stretch 160) | 162.1 | 202.4 | 254.5 | slow | schematic |
| loop phase margin (deg) | 45 or more | 50.7 | 53.6 | 58.4 | fast | schematic |
| THD at 1.08 V, -20 C (dBc) | -40 or less (stretch -50) | -68.3 | -65.6 | -63.0 | cold | schematic |
| least Vds - Vdsat at 1.08 V, -20 C (mV) | 0 or more | 44.7 | 61.9 | 80.6 | cold | schematic |
| input noise current, 1 to 120 MHz (nA rms) | 60 or less | 38.6 | 43.5 | 50.1 | slow | schematic |
| offset after trim, 0 and 2 uA dark (mV) | -12 to 12 | -1.01 | -1.01, -0.46 | -0.13 | tt, 0 uA | schematic with the logic |
| offset after trim under mismatch, mean and 3 sigma (mV) | -12 to 12 | -6.99 | | 3.71 | tt, 0 uA | schematic with the logic, 20 samples |
| offset before trim under mismatch (mV) | reported | -7.45 | | 10.16 | | schematic with the logic, 20 samples |
| supply current after calibration (mA) | 4 or less | | 1.46 | | tt | schematic with the logic |
| transimpedance of the whole circuit after its own trim (dBohm) | 72 to 76 | 73.04 | 73.95 | 74.80 | fast | schematic with the logic |

The model's bandwidth, the logic's own bench and reset test, and the OpenROAD flow of the logic are not built yet, and stand in `signoff/pending` with every other part still to come.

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
| tia_opamp | cells/tia_opamp.spice | NMOS pair 24u/1u a side, PMOS mirror, 100 uA tail, PMOS second stage at 1.2 mA, Miller Cc of 97 fF with a 1.35 kohm nulling rppd |
| tia_feedback | cells/tia_feedback.spice | Rf of six 833 ohm rppd strips with two grounded dummies, Cf of 200 fF |
| tia_core | cells/tia_core.spice | the op-amp and its feedback network, which the layout draws as one cell |
| bias_mirror | cells/bias_mirror.spice | 20 uA input diode on nbias, pbias and dbias branches, enable switches |
| trim_dac | cells/trim_dac.spice | 63 units of 190.5 nA (2^k a bit) steered through a cascode level, fixed 7 uA PMOS source |
| comparator | cells/comparator.spice | gated preamplifier (8 um2 pair), StrongARM latch, NAND SR latch |
| cal_sar | rtl/cal_sar.sv | enable synchroniser, four settling cycles, six bit cycles, then done |
| anstil_analog, anstil | cells/anstil_analog.spice, cells/anstil.spice | the analog blocks; the blocks with the logic in ngspice's d_cosim, driven through the kit's sg13g2_buf_1 |

Every MOS device is given with as=0, so the kit computes its junction areas from w and ng. One operating point at tt showed M1 of the input pair with as = 5.16 pm2, ad = 4.56 pm2 and 4.4 fF of drain junction, as the kit's formula gives for 12 fingers. Each schematic carries estimated wire loads as labelled capacitors on its own nets, and `anstil_analog` carries those between the blocks.

The calibration takes 13 clock cycles from the first edge after `en`: two synchroniser cycles, one start cycle, four settling cycles and six bit cycles. `done` rises 640 ns after `en` in the cal bench. The residual offset is read exactly 1 us after `en`, and the untrimmed offset in the last settling cycle.

## Tools

| tool | use |
|---|---|
| ngspice 45 with XSPICE and `vlnggen` | every bench, and the logic's co-simulation |
| Verilator | builds the co-simulation library of cal_sar |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | device models, rppd, cap_cmim, sg13g2_buf_1 |
| Python 3 with NumPy and pytest | THD and saturation measurements and their tests |
| signoff | the project's sign-off, which runs every bench at every corner and holds each figure to the specification |

Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. Until every part is built the run ends SIGNOFF OPEN or FAIL, and `signoff/pending` says what is open.

## Commands

The whole front end at typical (calibration, then the 10 MHz tone, on transistors with the logic):

    make typical

The tests (unit tests of the measurement code, then the whole sign-off, then the pending list):

    make check

`.ci/run` installs what the tests need and then calls `make check`. The block benches outside the sign-off are `make comparator` and `make trim_dac`.

## Run times

One `cal` run takes 75 to 78 s of CPU in one ngspice thread (tt, 0 uA dark, ngspice's total analysis time in two sign-off runs). The whole CI run, `.ci/run` in a fresh clone with an empty HOME on 8 cores, took 10 minutes 7 seconds of wall time and 72 CPU-minutes in one run, and 11 minutes 22 seconds and 81 CPU-minutes in the next, of which the sign-off's specification check took 586 s and 658 s.
