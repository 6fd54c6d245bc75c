# Crossings

Each block's shortest benches at the crossings of the specification's ranges that the locked
corners do not reach, on the schematic with the drawn OTA core extracted. Written by
`make crossings` (scripts/crossings.py); every figure below comes from that run. A row marked
**not met** failed at that crossing, and an empty cell means the bench gave no value there.

| Crossing | ss, 0.75 V, 0 C | ss, 0.75 V, 0 C, bcs passives | ss, 0.75 V, 85 C, wcs passives | ff, 0.75 V, 85 C | ff, 0.9 V, 85 C, wcs passives | ff, 0.75 V, 85 C, wcs passives | tt, 0.8 V, 0 C | tt, 0.8 V, 85 C |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 20.43 | 20.42 | 20.15 | 19.67 | 19.74 | 19.69 | 20.41 | 20.06 |
| corner (kHz) | 244.5 | 300 | 201.3 | 246.4 | 205.8 | 205.7 | 245.4 | 243.1 |
| thd (dB) | -84.72 | -84.49 | -74.58 | -69.84 | -74.29 | -70.12 | -86.1 | -75.14 |
| noise (uVrms) | 49.33 | 48.67 | 56.85 | 56.47 | 56.96 | 57.31 | 49.27 | 55.93 |
| phase_margin_dm (deg) | 62.9 | 63.15 | 64.93 | 70.47 | 68.69 | 69.6 | 62.7 | 66.03 |
| phase_margin_cm (deg) | 55.24 | 52.8 | 55.21 | 60.61 | 62.5 | 62.4 | 55.51 | 54.39 |
| function_typical (dB) | 20.43 | 20.42 | 20.15 | 19.67 | 19.74 | 19.68 | 20.41 | 20.05 |
| function (dB) | 20.43 | 20.42 | 20.15 | 19.67 | 19.74 | 19.68 | 20.41 | 20.05 |
| thd_swing (V) | 0.3999 | 0.3999 | 0.3998 | 0.3996 | 0.3998 | 0.3996 | 0.3999 | 0.3998 |
| offset_supply_order (mV) | 0.1394 | 0.1391 | 0.1481 | 0.1679 | 0.1691 | 0.1686 | 0.1494 | 0.1554 |
| comparator_decisions () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_clear () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_monotonic (LSB) | 0.9999 | 0.9999 | 1 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 1 |
| ota_unity_gain (MHz) | 12.18 | 13.17 | **not met** 9.489 | **not met** 9.308 | **not met** 8.999 | **not met** 8.735 | 12.43 | 10.19 |

## Not met

- ota_unity_gain at ss_85c_075_wcs (ss, 0.75 V, 85 C, wcs passives): missed, 9.4888919204 MHz
- ota_unity_gain at ff_85c_075 (ff, 0.75 V, 85 C): missed, 9.3076061951 MHz
- ota_unity_gain at ff_85c_09_wcs (ff, 0.9 V, 85 C, wcs passives): missed, 8.9986218127 MHz
- ota_unity_gain at ff_85c_075_wcs (ff, 0.75 V, 85 C, wcs passives): missed, 8.7345392352 MHz
