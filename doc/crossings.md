# Crossings

Each block's shortest benches at the crossings of the specification's ranges that the locked
corners do not reach, with every analog leaf drawn and extracted. Written by
`make crossings` (scripts/crossings.py); every figure below comes from that run. A row marked
**not met** failed at that crossing, and an empty cell means the bench gave no value there.

| Crossing | ss, 0.75 V, 0 C | ss, 0.75 V, 0 C, bcs passives | ss, 0.75 V, 85 C, wcs passives | ff, 0.75 V, 85 C | ff, 0.9 V, 85 C, wcs passives | ff, 0.75 V, 85 C, wcs passives | tt, 0.8 V, 0 C | tt, 0.8 V, 85 C |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 20.39 | 20.39 | 20.11 | 19.64 | 19.71 | 19.65 | 20.38 | 20.02 |
| corner (kHz) | 247.8 | 304.3 | 203.9 | 249.6 | 208.4 | 208.2 | 248.7 | 246.4 |
| thd (dB) | -84.73 | -84.5 | -74.58 | -69.86 | -74.3 | -70.13 | -86.11 | -75.15 |
| noise (uVrms) | 49.35 | 48.69 | 56.87 | 56.5 | 56.99 | 57.34 | 49.29 | 55.95 |
| phase_margin_dm (deg) | 63.33 | 63.57 | 65.34 | 70.92 | 69.18 | 70.04 | 63.14 | 66.44 |
| phase_margin_cm (deg) | 54.65 | 52.15 | 54.84 | 60.29 | 62.11 | 62.09 | 54.92 | 53.98 |
| function_typical (dB) | 20.39 | 20.39 | 20.11 | 19.63 | 19.7 | 19.65 | 20.38 | 20.02 |
| function (dB) | 20.39 | 20.39 | 20.11 | 19.63 | 19.7 | 19.65 | 20.38 | 20.02 |
| thd_swing (V) | 0.3999 | 0.3999 | 0.3998 | 0.3996 | 0.3998 | 0.3996 | 0.3999 | 0.3998 |
| offset_supply_order (mV) | 0.14 | 0.1393 | 0.1496 | 0.1686 | 0.1708 | 0.1703 | 0.1501 | 0.1562 |
| comparator_decisions () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_clear () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_monotonic (LSB) | 0.9997 | 0.9997 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| ota_unity_gain (MHz) | 12.19 | 13.19 | **not met** 9.48 | **not met** 9.38 | **not met** 9.018 | **not met** 8.763 | 12.44 | 10.2 |

## Not met

- ota_unity_gain at ss_85c_075_wcs (ss, 0.75 V, 85 C, wcs passives): missed, 9.4802982402 MHz
- ota_unity_gain at ff_85c_075 (ff, 0.75 V, 85 C): missed, 9.3798739021 MHz
- ota_unity_gain at ff_85c_09_wcs (ff, 0.9 V, 85 C, wcs passives): missed, 9.0178706166 MHz
- ota_unity_gain at ff_85c_075_wcs (ff, 0.75 V, 85 C, wcs passives): missed, 8.7634880744 MHz
