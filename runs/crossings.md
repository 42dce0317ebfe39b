Made by `make crossings`. Schematic of sg13g2_buf_1; every other cell from its extracted layout. **Bold** marks a figure that breaks a binding limit (the limits are listed at the end).

## Corners

| corner | process | vdd (V) | temp (C) | res | cap | hbt |
|---|---|---|---|---|---|---|
| ss_low_hot_bcs | ss | 1.08 | 85 | bcs | bcs | bcs |
| ff_high_cold_wcs | ff | 1.32 | -20 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 1.08 | 85 | bcs | bcs | bcs |
| ff_high_hot_bcs | ff | 1.32 | 85 | bcs | bcs | bcs |
| ss_high_cold_typ | ss | 1.32 | -20 | typ | typ | typ |
| sf_low_hot_typ | sf | 1.08 | 85 | typ | typ | typ |
| fs_low_cold_typ | fs | 1.08 | -20 | typ | typ | typ |

## Front end

ac, loop, noise, thd and sat of `anstil_analog`, and powerdown of `anstil` with the logic, each once at the corner's own supply and temperature. The 2 uA of the row powerdown binds at the locked corners only; here it is recorded.

| corner | pm (deg) | zt (dBohm) | bw (MHz) | noise (nA) | THD (dBc) | saturation margin (mV) | power-down (uA) |
|---|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 52.39 | 73.12 | 264.3 | 42.51 | -65.83 | 47.53 | 0.2239 |
| ff_high_cold_wcs | 68.37 | 74.69 | 163 | 31.33 | -81.37 | 132.2 | 0.05065 |
| ff_low_hot_bcs | 54.5 | 73.12 | 263.4 | 41.6 | -65.75 | 36.11 | 2.686 |
| ff_high_hot_bcs | 55.81 | 73.13 | 264.4 | 41.49 | -83.83 | 74.82 | 2.852 |
| ss_high_cold_typ | 62.36 | 73.9 | 210.9 | 32.68 | -82.6 | 64 | 0.02091 |
| sf_low_hot_typ | 59.52 | 74 | 209.2 | 41.12 | -63.22 | 16.24 | 0.51 |
| fs_low_cold_typ | 61.98 | 73.89 | 211.6 | 32.4 | -67.57 | 62.05 | 0.0291 |

## Calibration

cal of `anstil` with the logic, at 0 and 2 uA of dark current.

| corner | dark (uA) | offset (mV) | untrimmed (mV) | code | done (ns) |
|---|---|---|---|---|---|
| ss_low_hot_bcs | 0 | 0.4666 | -0.4353 | 33 | 640.5 |
| ss_low_hot_bcs | 2 | 0.5033 | 8.617 | 23 | 640.5 |
| ff_high_cold_wcs | 0 | 0.3953 | -3.533 | 35 | 640.5 |
| ff_high_cold_wcs | 2 | 0.8262 | 7.332 | 27 | 640.5 |
| ff_low_hot_bcs | 0 | -0.04264 | 0.9441 | 31 | 640.5 |
| ff_low_hot_bcs | 2 | 0.8894 | 9.998 | 23 | 640.5 |
| ff_high_hot_bcs | 0 | 0.5906 | -0.5731 | 33 | 640.5 |
| ff_high_hot_bcs | 2 | 0.4698 | 8.498 | 25 | 640.5 |
| ss_high_cold_typ | 0 | 0.4418 | -3.839 | 36 | 640.5 |
| ss_high_cold_typ | 2 | 0.6482 | 6.077 | 27 | 640.5 |
| sf_low_hot_typ | 0 | 0.9181 | -0.1296 | 33 | 640.5 |
| sf_low_hot_typ | 2 | 0.4942 | 9.889 | 23 | 640.5 |
| fs_low_cold_typ | 0 | 0.7552 | -2.189 | 35 | 640.5 |
| fs_low_cold_typ | 2 | 0.8417 | 7.709 | 25 | 640.5 |

## Blocks

dac (the DAC alone from enable) and comparator (its trip points without mismatch), each on its extracted layout once at the corner's own supply and temperature.

| corner | DAC settling (ns) | decision 1 mV above | decision 1 mV below | comparator offset (mV) | hysteresis (mV) | resolve (ns) | kick on inp (mV) |
|---|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 179.9 | 1 | 0 | 0.8496 | 0 | 1.832 | 5.754 |
| ff_high_cold_wcs | 138.2 | 1 | 0 | 0.5566 | 0 | 0.6493 | 9.987 |
| ff_low_hot_bcs | 175.2 | 1 | 0 | 0.6152 | 0 | 1.069 | 7.494 |
| ff_high_hot_bcs | 174.6 | 1 | 0 | 0.791 | 0 | 0.7687 | 10.41 |
| ss_high_cold_typ | 142.5 | 1 | 0 | 0.6738 | 0 | 1.001 | 8.792 |
| sf_low_hot_typ | 178.2 | 1 | 0 | 0.7324 | 0 | 1.355 | 6.15 |
| fs_low_cold_typ | 138.4 | 1 | 0 | 0.5566 | 0 | 1.346 | 6.637 |

## Trim DAC

`make trim_dac-CORNER`, the DAC's transfer bench with bias_mirror, on their schematics: it reads the saturation of named devices, which the extraction renumbers.

| corner | settling (ns) | source (uA) | full scale (uA) | worst DNL (LSB) | margin (mV) | switch margin (mV) | noise at 63 (nA) |
|---|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 151.3 | 7.313 | 12.49 | 0.05523 | 64.72 | 40.33 | 18.41 |
| ff_high_cold_wcs | 106.6 | 8.781 | 15.1 | 0.03233 | 147.1 | 51.56 | 17.58 |
| ff_low_hot_bcs | 139.7 | 8.187 | 14.14 | 0.04744 | 39.77 | 40.33 | 19.16 |
| ff_high_hot_bcs | 132.3 | 9.242 | 15.95 | 0.04133 | 74.82 | -14.21 | 19.74 |
| ss_high_cold_typ | 119.4 | 7.984 | 13.63 | 0.07029 | 191.3 | 15.27 | 17.18 |
| sf_low_hot_typ | 147.9 | 7.655 | 13.09 | 0.03755 | 35.35 | 59.43 | 18.29 |
| fs_low_cold_typ | 122.9 | 7.241 | 12.45 | 0.01879 | 92.84 | 89.98 | 16.9 |

## Limits

| figure | limit | kind | row or reason |
|---|---|---|---|
| loop.pm_deg | 45 or more | binding | pm |
| loop.pm_deg | 48 or more | binding | 48 degrees at every crossing |
| ac.zt_db | 72 to 76 | binding | zt |
| ac.bw_mhz | 120 or more | binding | bw |
| ac.bw_mhz | 160 or more | stretch | bw_stretch |
| noise.in_rms_na | 60 or less | binding | noise |
| noise.in_rms_na | 50 or less | binding | the design's noise margin, as the row noise_margin |
| thd.thd_db | -40 or less | binding | thd |
| thd.thd_db | -50 or less | stretch | thd_stretch |
| sat.margin_mv | 0 or more | binding | saturation |
| cal.offset_mv | -12 to 12 | binding | offset |
| cal.offset_mv | -12 to 12 | binding | offset_mismatch |
| cal.done_ns | 800 or less | binding | done within 800 ns of enable |
| dac.settle_ns | 225 or less | binding | the DAC settled 100 ns before the first evaluation, as dac_settle_budget |
| comparator.decision_pos | 1 | binding | decision 1 at 1 mV above the rising trip point |
| comparator.decision_neg | 0 | binding | decision 0 at 1 mV below the falling trip point |
| trim_dac.settle_from_enable_ns | 225 or less | binding | bias settled 100 ns before the first evaluation |
| trim_dac.margin_mv | 0 or more | binding | every biased DAC device saturated |
