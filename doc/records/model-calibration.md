# Calibration on the model

Written by `make model-calibration` (scripts/model_records.py) on commit eb8ae40.

Each corner runs 10000 calibrations of `sar_cal` around `giebra_model`, 1000 on each of 10 mismatch samples of the `dac` deck's 128-code transfer. The model's other parameters are those of the `model` bench at the corner, with its noise on (the channel's noise and the comparator's decision noise) and a step of 50 ns. 80% of the source offsets are drawn from a normal spread with the sigma of `offset_before_mv` over the calibration bench's transistor mismatch samples at the corner, run first by this record with `signoff sim signoff/giebra.toml calibration --corner CORNER`, and the rest evenly over ±50 mV, across the trim range and beyond it. Each search also gets a comparator offset drawn with the 1.01 mV sigma of row comparator_sigma on the drawn comparator. The residual is read at the source with the noise off, through the gain that a 4 mV step gives in the same run.

| Corner | Spread before trim (sigma) | Spread cases | Within ±2 mV | Within ±1 mV | Residual sigma | Worst residual | Wide cases in range, within ±2 mV | Beyond range, code 0 or 127 |
|---|---|---|---|---|---|---|---|---|
| typical | 1.23 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.221 mV | +0.760 mV | 1529 of 1529 | 471 of 471 |
| slow_cold | 1.24 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.205 mV | +0.675 mV | 1409 of 1409 | 591 of 591 |
| fast_hot | 1.20 mV (10 samples) | 8000 | 8000 (100.00%) | 8000 (100.00%) | 0.244 mV | +0.768 mV | 1741 of 1741 | 258 of 259 |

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
| -0.75 to -0.5 | 67 |
| -0.5 to -0.25 | 1075 |
| -0.25 to 0 | 2907 |
| 0 to 0.25 | 2903 |
| 0.25 to 0.5 | 986 |
| 0.5 to 0.75 | 60 |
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
| -0.75 to -0.5 | 40 |
| -0.5 to -0.25 | 912 |
| -0.25 to 0 | 2971 |
| 0 to 0.25 | 3127 |
| 0.25 to 0.5 | 914 |
| 0.5 to 0.75 | 36 |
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
| -1 to -0.75 | 0 |
| -0.75 to -0.5 | 115 |
| -0.5 to -0.25 | 1263 |
| -0.25 to 0 | 2632 |
| 0 to 0.25 | 2681 |
| 0.25 to 0.5 | 1186 |
| 0.5 to 0.75 | 122 |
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
| fast_hot | +43.098 | +0.830 | 126 | +0.437 |
