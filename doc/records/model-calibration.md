# Calibration on the model

Written by `make model-calibration` (scripts/model_records.py) on commit 59b11c2 with uncommitted changes.

Each corner runs 10000 calibrations of `sar_cal` around `giebra_model`, 1000 on each of 10 mismatch samples of the `dac` deck's 128-code transfer. The model's other parameters are those of the `model` bench at the corner, with its noise on (the channel's noise and the comparator's decision noise) and a step of 50 ns. 80% of the source offsets are drawn from a normal spread with the sigma of `offset_before_mv` over the calibration bench's transistor mismatch samples at the corner, run first by this record with `signoff sim signoff/giebra.toml calibration --corner CORNER`, and the rest evenly over ±50 mV, across the trim range and beyond it. Each search also gets a comparator offset drawn with the 1.01 mV sigma of row comparator_sigma on the drawn comparator. The residual is read at the source with the noise off, through the gain that a 4 mV step gives in the same run.

| Corner | Spread before trim (sigma) | Spread cases | Within ±2 mV | Within ±1 mV | Residual sigma | Worst residual | Wide cases in range, within ±2 mV | Beyond range, code 0 or 127 |
|---|---|---|---|---|---|---|---|---|
| typical | 1.25 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.223 mV | -0.753 mV | 1519 of 1519 | 479 of 481 |
| slow_cold | 1.27 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.207 mV | -0.672 mV | 1406 of 1406 | 591 of 594 |
| fast_hot | 1.18 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.245 mV | +0.772 mV | 1747 of 1747 | 252 of 253 |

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
| -1 to -0.75 | 1 |
| -0.75 to -0.5 | 82 |
| -0.5 to -0.25 | 1100 |
| -0.25 to 0 | 2954 |
| 0 to 0.25 | 2805 |
| 0.25 to 0.5 | 985 |
| 0.5 to 0.75 | 73 |
| 0.75 to 1 | 0 |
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
| -0.75 to -0.5 | 46 |
| -0.5 to -0.25 | 944 |
| -0.25 to 0 | 3055 |
| 0 to 0.25 | 3018 |
| 0.25 to 0.5 | 895 |
| 0.5 to 0.75 | 42 |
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
| -1 to -0.75 | 1 |
| -0.75 to -0.5 | 128 |
| -0.5 to -0.25 | 1279 |
| -0.25 to 0 | 2646 |
| 0 to 0.25 | 2687 |
| 0.25 to 0.5 | 1149 |
| 0.5 to 0.75 | 109 |
| 0.75 to 1 | 1 |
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
| typical | +37.934 | +0.441 | 126 | +0.339 |
| typical | +39.145 | +2.289 | 126 | +0.513 |
| slow_cold | +35.255 | +0.171 | 126 | +0.286 |
| slow_cold | +35.855 | +0.888 | 126 | +0.503 |
| slow_cold | +35.190 | +0.697 | 126 | +0.336 |
| fast_hot | +42.914 | +0.569 | 126 | +0.349 |
