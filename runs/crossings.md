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
| ss_low_hot_bcs | 49.53 | 73.13 | 239.8 | 56.14 | -64.54 | 49.59 |
| ff_high_cold_wcs | 64.26 | 74.69 | 162.4 | 40.43 | -78.39 | 130.2 |
| ff_low_hot_bcs | 51.1 | 73.13 | 242.8 | 54.45 | -64.6 | 38.44 |
| ss_high_cold_typ | 59.62 | 73.91 | 205.2 | 42.28 | -79.81 | 61.49 |
| sf_low_hot_typ | 56.45 | 74.01 | 197.3 | 54.73 | -61.74 | 18.41 |
| fs_low_cold_typ | 59.13 | 73.89 | 206.8 | 41.11 | -66.37 | 63.69 |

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
| ss_low_hot_bcs | 190.9 | 6.693 | 11.51 | 0.0562 | 20.59 | 24.72 | 20.13 |
| ff_high_cold_wcs | 133.8 | 8.755 | 15.05 | 0.04637 | 164.6 | 19.77 | 21.04 |
| ff_low_hot_bcs | 175.9 | 7.611 | 13.24 | 0.05126 | 7.241 | 2.262 | 21.2 |
| ss_high_cold_typ | 145.4 | 7.777 | 13.31 | 0.07265 | 222.1 | 14.04 | 20.08 |
| sf_low_hot_typ | 183.6 | 7.177 | 12.35 | 0.03538 | 15.81 | 29.55 | 20.61 |
| fs_low_cold_typ | 150 | 7.02 | 12.06 | 0.03254 | 92.67 | 56.89 | 19.51 |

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
