# Trim transfer on the model

Written by `make model-trim` (scripts/model_records.py) on commit 82e97de.

The model holds each of the 128 codes, half element on XN, and reads the output's offset at the source through its own gain. The trim tables are those of the nominal `dac` run and of 10 mismatch samples at each corner, scaled as the `model` bench scales its own. DNL and INL are in steps of each transfer's mean step, against the line through its end points. A positive code moves the offset down, so a step is the fall from one code to the next.

| Corner | DAC | Range (mV) | Mean step (mV) | Step 63 to 64 (mV) | Smallest step (steps) | DNL, worst | INL, worst |
|---|---|---|---|---|---|---|---|
| typical | nominal | -38.34 to +38.64 | 0.6061 | 0.6061 | 1.000 | -0.000 | -0.000 |
| typical | typical_sample_1 | -38.42 to +38.72 | 0.6074 | 0.6963 | 0.948 | +0.146 | -0.103 |
| typical | typical_sample_2 | -37.84 to +38.14 | 0.5983 | 0.5637 | 0.809 | -0.191 | -0.124 |
| typical | typical_sample_3 | -39.37 to +39.68 | 0.6225 | 0.5412 | 0.869 | -0.131 | -0.148 |
| typical | typical_sample_4 | -38.55 to +38.86 | 0.6095 | 0.4884 | 0.801 | -0.199 | -0.145 |
| typical | typical_sample_5 | -38.67 to +38.98 | 0.6114 | 0.6272 | 0.829 | -0.171 | -0.092 |
| typical | typical_sample_6 | -38.35 to +38.66 | 0.6063 | 0.6758 | 0.950 | +0.115 | -0.097 |
| typical | typical_sample_7 | -38.49 to +38.79 | 0.6085 | 0.5918 | 0.857 | -0.143 | -0.102 |
| typical | typical_sample_8 | -38.50 to +38.80 | 0.6086 | 0.5840 | 0.960 | -0.040 | -0.027 |
| typical | typical_sample_9 | -38.50 to +38.80 | 0.6087 | 0.5770 | 0.902 | +0.105 | -0.132 |
| typical | typical_sample_10 | -37.80 to +38.10 | 0.5976 | 0.5626 | 0.658 | -0.342 | -0.190 |
| slow_cold | nominal | -35.32 to +35.60 | 0.5584 | 0.5582 | 1.000 | +0.000 | -0.000 |
| slow_cold | slow_cold_sample_1 | -35.40 to +35.67 | 0.5596 | 0.6487 | 0.943 | +0.159 | -0.113 |
| slow_cold | slow_cold_sample_2 | -34.83 to +35.10 | 0.5506 | 0.5159 | 0.792 | -0.208 | -0.135 |
| slow_cold | slow_cold_sample_3 | -36.35 to +36.63 | 0.5747 | 0.4912 | 0.855 | -0.145 | -0.161 |
| slow_cold | slow_cold_sample_4 | -35.53 to +35.81 | 0.5618 | 0.4402 | 0.784 | -0.216 | -0.157 |
| slow_cold | slow_cold_sample_5 | -35.66 to +35.94 | 0.5638 | 0.5795 | 0.814 | -0.186 | -0.100 |
| slow_cold | slow_cold_sample_6 | -35.34 to +35.62 | 0.5587 | 0.6264 | 0.947 | +0.121 | -0.104 |
| slow_cold | slow_cold_sample_7 | -35.47 to +35.75 | 0.5608 | 0.5432 | 0.845 | -0.155 | -0.111 |
| slow_cold | slow_cold_sample_8 | -35.47 to +35.74 | 0.5607 | 0.5353 | 0.955 | -0.045 | -0.030 |
| slow_cold | slow_cold_sample_9 | -35.48 to +35.76 | 0.5609 | 0.5296 | 0.894 | +0.113 | -0.142 |
| slow_cold | slow_cold_sample_10 | -34.78 to +35.05 | 0.5498 | 0.5156 | 0.628 | -0.372 | -0.206 |
| fast_hot | nominal | -42.71 to +43.05 | 0.6752 | 0.6752 | 1.000 | +0.000 | +0.000 |
| fast_hot | fast_hot_sample_1 | -42.79 to +43.13 | 0.6766 | 0.7614 | 0.955 | +0.125 | -0.088 |
| fast_hot | fast_hot_sample_2 | -42.23 to +42.56 | 0.6676 | 0.6352 | 0.835 | -0.165 | -0.107 |
| fast_hot | fast_hot_sample_3 | -43.71 to +44.05 | 0.6911 | 0.6170 | 0.888 | -0.112 | +0.128 |
| fast_hot | fast_hot_sample_4 | -42.92 to +43.26 | 0.6786 | 0.5626 | 0.829 | -0.171 | -0.125 |
| fast_hot | fast_hot_sample_5 | -43.00 to +43.35 | 0.6799 | 0.6952 | 0.851 | -0.149 | -0.080 |
| fast_hot | fast_hot_sample_6 | -42.70 to +43.04 | 0.6751 | 0.7454 | 0.955 | +0.104 | -0.086 |
| fast_hot | fast_hot_sample_7 | -42.85 to +43.19 | 0.6774 | 0.6626 | 0.876 | -0.124 | +0.089 |
| fast_hot | fast_hot_sample_8 | -42.88 to +43.21 | 0.6779 | 0.6555 | 0.967 | -0.033 | +0.021 |
| fast_hot | fast_hot_sample_9 | -42.87 to +43.21 | 0.6777 | 0.6466 | 0.916 | +0.092 | -0.115 |
| fast_hot | fast_hot_sample_10 | -42.19 to +42.52 | 0.6670 | 0.6324 | 0.706 | -0.294 | +0.164 |
