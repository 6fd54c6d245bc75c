# Calibration on the model

Written by `python3 scripts/model_records.py calibration -j 8 --reuse` (scripts/model_records.py) on commit 4344038. The simulations were kept from an earlier run of the same record, whose parameter and case files were checked to be the same, and only the figures were worked out again.

Each corner runs 10000 calibrations of `sar_cal` around `giebra_model`, 1000 on each of 10 mismatch samples of the `dac` deck's 128-code transfer. The model's other parameters are those of the `model` bench at the corner, with its noise on (the channel's noise and the comparator's decision noise) and a step of 50 ns. 80% of the source offsets are drawn from a normal spread with the sigma of `offset_before_mv` over the transistor calibration samples of the last `signoff run` (build/signoff/giebra/spec/calibration), and the rest evenly over ±50 mV, across the trim range and beyond it. Each search also gets a comparator offset drawn with the 1.3 mV sigma of row comparator_sigma. The residual is read at the source with the noise off, through the gain that a 4 mV step gives in the same run.

| Corner | Spread before trim (sigma) | Spread cases | Within ±2 mV | Within ±1 mV | Residual sigma | Worst residual | Wide cases in range, within ±2 mV | Beyond range, code 0 or 127 |
|---|---|---|---|---|---|---|---|---|
| typical | 1.45 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.234 mV | -0.772 mV | 1522 of 1522 | 477 of 478 |
| slow_cold | 1.46 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.222 mV | +0.728 mV | 1415 of 1415 | 584 of 585 |
| fast_hot | 1.36 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.258 mV | -0.854 mV | 1734 of 1734 | 266 of 266 |

Offsets beyond the range are counted as trimmed when the search ends at code 0 or 127, since the rest of the offset can't be removed.

## Residual histograms

### typical

| Residual (mV) | Spread cases |
|---|---|
| below -2 | 0 |
| -2 to -1.75 | 0 |
| -1.75 to -1.5 | 0 |
| -1.5 to -1.25 | 0 |
| -1.25 to -1 | 0 |
| -1 to -0.75 | 3 |
| -0.75 to -0.5 | 96 |
| -0.5 to -0.25 | 1133 |
| -0.25 to 0 | 2822 |
| 0 to 0.25 | 2754 |
| 0.25 to 0.5 | 1092 |
| 0.5 to 0.75 | 99 |
| 0.75 to 1 | 1 |
| 1 to 1.25 | 0 |
| 1.25 to 1.5 | 0 |
| 1.5 to 1.75 | 0 |
| 1.75 to 2 | 0 |
| 2 and above | 0 |

### slow_cold

| Residual (mV) | Spread cases |
|---|---|
| below -2 | 0 |
| -2 to -1.75 | 0 |
| -1.75 to -1.5 | 0 |
| -1.5 to -1.25 | 0 |
| -1.25 to -1 | 0 |
| -1 to -0.75 | 0 |
| -0.75 to -0.5 | 62 |
| -0.5 to -0.25 | 1019 |
| -0.25 to 0 | 2926 |
| 0 to 0.25 | 2869 |
| 0.25 to 0.5 | 1044 |
| 0.5 to 0.75 | 80 |
| 0.75 to 1 | 0 |
| 1 to 1.25 | 0 |
| 1.25 to 1.5 | 0 |
| 1.5 to 1.75 | 0 |
| 1.75 to 2 | 0 |
| 2 and above | 0 |

### fast_hot

| Residual (mV) | Spread cases |
|---|---|
| below -2 | 0 |
| -2 to -1.75 | 0 |
| -1.75 to -1.5 | 0 |
| -1.5 to -1.25 | 0 |
| -1.25 to -1 | 0 |
| -1 to -0.75 | 4 |
| -0.75 to -0.5 | 176 |
| -0.5 to -0.25 | 1229 |
| -0.25 to 0 | 2542 |
| 0 to 0.25 | 2600 |
| 0.25 to 0.5 | 1259 |
| 0.5 to 0.75 | 185 |
| 0.75 to 1 | 5 |
| 1 to 1.25 | 0 |
| 1.25 to 1.5 | 0 |
| 1.5 to 1.75 | 0 |
| 1.75 to 2 | 0 |
| 2 and above | 0 |

## Cases outside ±2 mV

None of the spread or in-range cases ended outside ±2 mV.

## Offsets beyond the range that did not end at code 0 or 127

Each is listed with the code and the residual that it ended at.

| Corner | Source offset (mV) | Comparator offset (mV) | Code | Residual (mV) |
|---|---|---|---|---|
| typical | +37.966 | +1.327 | 126 | +0.333 |
| slow_cold | +35.855 | +1.143 | 126 | +0.373 |
