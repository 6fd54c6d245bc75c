# Crossings

Each block's shortest benches at the crossings of the specification's ranges that the locked
corners do not reach, with every analog leaf drawn and extracted. Written by
`make crossings` (scripts/crossings.py); every figure below comes from that run. A row marked
**not met** failed at that crossing, and an empty cell means the bench gave no value there.

| Crossing | ss, 0.75 V, 0 C | ss, 0.75 V, 0 C, bcs passives | ss, 0.75 V, 85 C, wcs passives | ff, 0.75 V, 85 C | ff, 0.9 V, 85 C, wcs passives | ff, 0.75 V, 85 C, wcs passives | tt, 0.8 V, 0 C | tt, 0.8 V, 85 C |
|---|---|---|---|---|---|---|---|---|
| gain (dB) | 20.39 | 20.38 | 20.11 | 19.91 | 19.98 | 19.92 | 20.37 | 20.06 |
| corner (kHz) | 248.1 | 304.8 | 204.1 | 247.4 | 206.3 | 206.1 | 249 | 246.2 |
| thd (dB) | -85.39 | -85.2 | -75.48 | -73.28 | -77.32 | -73.49 | -86.83 | -76.79 |
| noise (uVrms) | 50.62 | 49.95 | 58.3 | 57.73 | 58.22 | 58.58 | 50.56 | 57.33 |
| phase_margin_dm (deg) | 62.84 | 63.05 | 64.95 | 67.49 | 65.84 | 66.85 | 62.67 | 65.55 |
| phase_margin_cm (deg) | 61.42 | 59.45 | 61.02 | 60.46 | 61.67 | 62.12 | 61.69 | 59.42 |
| function_typical (dB) | 20.39 | 20.38 | 20.1 | 19.91 | 19.97 | 19.92 | 20.37 | 20.06 |
| function (dB) | 20.39 | 20.38 | 20.1 | 19.91 | 19.97 | 19.92 | 20.37 | 20.06 |
| thd_swing (V) | 0.3999 | 0.3999 | 0.3998 | 0.3997 | 0.3998 | 0.3997 | 0.3999 | 0.3998 |
| offset_supply_order (mV) | 0.1399 | 0.1393 | 0.1496 | 0.1689 | 0.171 | 0.1706 | 0.15 | 0.1562 |
| comparator_decisions () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| comparator_clear () | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| dac_monotonic (LSB) | 0.9997 | 0.9997 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 | 0.9999 |
| ota_unity_gain (MHz) | 12.12 | 13.12 | **not met** 9.411 | **not met** 9.903 | **not met** 9.552 | **not met** 9.237 | 12.37 | 10.23 |

## Not met

- ota_unity_gain at ss_85c_075_wcs (ss, 0.75 V, 85 C, wcs passives): missed, 9.4107232089 MHz
- ota_unity_gain at ff_85c_075 (ff, 0.75 V, 85 C): missed, 9.9027428128 MHz
- ota_unity_gain at ff_85c_09_wcs (ff, 0.9 V, 85 C, wcs passives): missed, 9.5522680309 MHz
- ota_unity_gain at ff_85c_075_wcs (ff, 0.75 V, 85 C, wcs passives): missed, 9.2374797636 MHz
