Made by `make crossings`. Schematic of bias_mirror, trim_dac, comparator, sg13g2_buf_1; every other cell from its extracted layout. **Bold** marks a figure that breaks a binding limit (the limits are listed at the end).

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
| ss_low_hot_bcs | 52.9 | 73.12 | 263.6 | 42.08 | -65.83 | 47.53 | 0.2113 |
| ff_high_cold_wcs | 68.8 | 74.69 | 162.4 | 31.04 | -81.36 | 132.2 | 0.05207 |
| ff_low_hot_bcs | 55 | 73.12 | 262.6 | 41.2 | -65.8 | 36.1 | 2.55 |
| ff_high_hot_bcs | 56.31 | 73.13 | 263.5 | 41.14 | -83.71 | 74.82 | 2.704 |
| ss_high_cold_typ | 62.84 | 73.9 | 209.8 | 32.38 | -82.62 | 63.97 | 0.01997 |
| sf_low_hot_typ | 60.01 | 73.99 | 208.4 | 40.74 | -63.2 | 16.24 | 0.4862 |
| fs_low_cold_typ | 62.46 | 73.89 | 210.5 | 31.99 | -67.59 | 62.05 | 0.02851 |

## Calibration

cal of `anstil` with the logic, at 0 and 2 uA of dark current.

| corner | dark (uA) | offset (mV) | untrimmed (mV) | code | done (ns) |
|---|---|---|---|---|---|
| ss_low_hot_bcs | 0 | -0.4308 | -0.4316 | 32 | 640.5 |
| ss_low_hot_bcs | 2 | -0.3936 | 8.62 | 22 | 640.5 |
| ff_high_cold_wcs | 0 | -0.9154 | -3.533 | 34 | 640.5 |
| ff_high_cold_wcs | 2 | -0.4844 | 7.332 | 26 | 640.5 |
| ff_low_hot_bcs | 0 | -0.0408 | 0.9518 | 31 | 640.5 |
| ff_low_hot_bcs | 2 | -0.1273 | 10.01 | 22 | 640.5 |
| ff_high_hot_bcs | 0 | -0.5647 | -0.565 | 32 | 640.5 |
| ff_high_hot_bcs | 2 | -0.6787 | 8.506 | 24 | 640.5 |
| ss_high_cold_typ | 0 | -0.6319 | -3.839 | 35 | 640.5 |
| ss_high_cold_typ | 2 | -0.4215 | 6.077 | 26 | 640.5 |
| sf_low_hot_typ | 0 | -0.1256 | -0.1263 | 32 | 640.5 |
| sf_low_hot_typ | 2 | -0.5481 | 9.893 | 22 | 640.5 |
| fs_low_cold_typ | 0 | -0.2268 | -2.189 | 34 | 640.5 |
| fs_low_cold_typ | 2 | -0.1403 | 7.709 | 24 | 640.5 |

## Trim DAC

`make trim_dac-CORNER`, the block bench alone.

| corner | settling (ns) | source (uA) | full scale (uA) | worst DNL (LSB) | margin (mV) | switch margin (mV) | noise at 63 (nA) |
|---|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 151.2 | 7.313 | 12.49 | 0.0556 | 64.74 | 40.3 | 18.42 |
| ff_high_cold_wcs | 106.4 | 8.781 | 15.1 | 0.03226 | 147.1 | 51.57 | 17.59 |
| ff_low_hot_bcs | 139.6 | 8.181 | 14.12 | 0.04226 | 39.96 | 40.11 | 19.13 |
| ff_high_hot_bcs | 132.3 | 9.234 | 15.93 | 0.03668 | 74.82 | -14.28 | 19.72 |
| ss_high_cold_typ | 119.3 | 7.984 | 13.63 | 0.07029 | 191.3 | 15.24 | 17.19 |
| sf_low_hot_typ | 147.8 | 7.654 | 13.09 | 0.03828 | 35.39 | 59.45 | 18.3 |
| fs_low_cold_typ | 122.8 | 7.241 | 12.45 | 0.01875 | 92.84 | 89.95 | 16.92 |

## Comparator

`make comparator-CORNER`, the block bench alone.

| corner | +1 mV | -1 mV | offset (mV) | hysteresis (mV) | resolve (ns) | kick on inp (mV) |
|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 1 | 0 | 0 | 0 | 1.552 | 1.951 |
| ff_high_cold_wcs | 1 | 0 | 0 | 0 | 0.5821 | 3.091 |
| ff_low_hot_bcs | 1 | 0 | 0 | 0 | 1.009 | 2.533 |
| ff_high_hot_bcs | 1 | 0 | 0 | 0 | 0.7854 | 3.357 |
| ss_high_cold_typ | 1 | 0 | 0 | 0 | 0.8506 | 2.726 |
| sf_low_hot_typ | 1 | 0 | 0 | 0 | 1.178 | 1.992 |
| fs_low_cold_typ | 1 | 0 | 0 | 0 | 1.125 | 2.276 |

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
| trim_dac.settle_from_enable_ns | 225 or less | binding | bias settled 100 ns before the first evaluation |
| trim_dac.margin_mv | 0 or more | binding | every biased DAC device saturated |
| comparator.decision_pos | 1 | binding | decision 1 for +1 mV |
| comparator.decision_neg | 0 | binding | decision 0 for -1 mV |
