Made by `make crossings`. Schematic of bias_mirror, trim_dac, comparator; every other cell from its extracted layout. **Bold** marks a figure that breaks a binding limit (the limits are listed at the end).

## Corners

| corner | process | vdd (V) | temp (C) | res | cap | hbt |
|---|---|---|---|---|---|---|
| ss_low_hot_bcs | ss | 1.08 | 85 | bcs | bcs | bcs |
| ff_high_cold_wcs | ff | 1.32 | -20 | wcs | wcs | wcs |
| ff_low_hot_bcs | ff | 1.08 | 85 | bcs | bcs | bcs |
| ss_high_cold_typ | ss | 1.32 | -20 | typ | typ | typ |
| sf_low_hot_typ | sf | 1.08 | 85 | typ | typ | typ |
| fs_low_cold_typ | fs | 1.08 | -20 | typ | typ | typ |

## Front end

ac, loop, noise, thd and sat of `anstil_analog`, each once at the corner's own supply and temperature.

| corner | pm (deg) | zt (dBohm) | bw (MHz) | noise (nA) | THD (dBc) | saturation margin (mV) |
|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 49.53 | 73.13 | 239.8 | 53.8 | -64.54 | 49.59 |
| ff_high_cold_wcs | 64.26 | 74.69 | 162.4 | 38.72 | -78.39 | 130.2 |
| ff_low_hot_bcs | 51.1 | 73.13 | 242.8 | 52.2 | -64.6 | 38.44 |
| ss_high_cold_typ | 59.62 | 73.91 | 205.2 | 40.53 | -79.81 | 61.49 |
| sf_low_hot_typ | 56.45 | 74.01 | 197.3 | 52.32 | -61.74 | 18.41 |
| fs_low_cold_typ | 59.13 | 73.89 | 206.8 | 39.41 | -66.37 | 63.69 |

## Calibration

cal of `anstil` with the logic, at 0 and 2 uA of dark current.

| corner | dark (uA) | offset (mV) | untrimmed (mV) | code | done (ns) |
|---|---|---|---|---|---|
| ss_low_hot_bcs | 0 | -0.1979 | -2.692 | 35 | 640.5 |
| ss_low_hot_bcs | 2 | -0.2892 | 6.369 | 24 | 640.5 |
| ff_high_cold_wcs | 0 | -1.053 | -4.984 | 35 | 640.5 |
| ff_high_cold_wcs | 2 | -0.5911 | 5.882 | 27 | 640.5 |
| ff_low_hot_bcs | 0 | -0.5689 | -1.539 | 33 | 640.5 |
| ff_low_hot_bcs | 2 | -0.09842 | 7.523 | 24 | 640.5 |
| ss_high_cold_typ | 0 | -0.7916 | -4.969 | 36 | 640.5 |
| ss_high_cold_typ | 2 | -0.3533 | 4.947 | 27 | 640.5 |
| sf_low_hot_typ | 0 | -0.4909 | -2.466 | 34 | 640.5 |
| sf_low_hot_typ | 2 | -0.336 | 7.562 | 24 | 640.5 |
| fs_low_cold_typ | 0 | -0.1017 | -3.894 | 36 | 640.5 |
| fs_low_cold_typ | 2 | -0.6399 | 6.009 | 25 | 640.5 |

## Trim DAC

`make trim_dac-CORNER`, the block bench alone.

| corner | settling (ns) | source (uA) | full scale (uA) | worst DNL (LSB) | margin (mV) | switch margin (mV) | noise at 63 (nA) |
|---|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 195.2 | 6.415 | 11.04 | 0.05657 | 28.17 | 23.39 | 19.91 |
| ff_high_cold_wcs | 137.6 | 8.309 | 14.31 | 0.04694 | 164.6 | 18.61 | 20.72 |
| ff_low_hot_bcs | 179.6 | 7.305 | 12.71 | 0.05142 | 15.15 | 0.9715 | 20.97 |
| ss_high_cold_typ | 149.8 | 7.371 | 12.63 | 0.0733 | 227.4 | 12.79 | 19.76 |
| sf_low_hot_typ | 187.7 | 6.883 | 11.85 | 0.03552 | 23.57 | 28.23 | 20.38 |
| fs_low_cold_typ | 153.6 | 6.719 | 11.55 | 0.03279 | 99.24 | 55.91 | 19.27 |

## Comparator

`make comparator-CORNER`, the block bench alone.

| corner | +1 mV | -1 mV | offset (mV) | hysteresis (mV) | resolve (ns) | kick on inp (mV) |
|---|---|---|---|---|---|---|
| ss_low_hot_bcs | 1 | 0 | 0 | 0 | 1.552 | 1.951 |
| ff_high_cold_wcs | 1 | 0 | 0 | 0 | 0.5821 | 3.091 |
| ff_low_hot_bcs | 1 | 0 | 0 | 0 | 1.009 | 2.533 |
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
