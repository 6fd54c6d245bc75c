# Trim transfer on the model

Written by `make model-trim` (scripts/model_records.py) on commit 59b11c2.

The model holds each of the 128 codes, half element on XN, and reads the output's offset at the source through its own gain. The trim tables are those of the nominal `dac` run and of 10 mismatch samples at each corner, scaled as the `model` bench scales its own. DNL and INL are in steps of each transfer's mean step, against the line through its end points. A positive code moves the offset down, so a step is the fall from one code to the next.

| Corner | DAC | Range (mV) | Mean step (mV) | Step 63 to 64 (mV) | Smallest step (steps) | DNL, worst | INL, worst |
|---|---|---|---|---|---|---|---|
| typical | nominal | -38.32 to +38.62 | 0.6058 | 0.6058 | 1.000 | -0.000 | -0.000 |
| typical | typical_sample_1 | -38.78 to +39.09 | 0.6132 | 0.4943 | 0.806 | -0.194 | -0.196 |
| typical | typical_sample_2 | -38.07 to +38.37 | 0.6019 | 0.4623 | 0.768 | -0.232 | -0.184 |
| typical | typical_sample_3 | -37.97 to +38.27 | 0.6003 | 0.6047 | 0.911 | -0.089 | -0.084 |
| typical | typical_sample_4 | -38.26 to +38.56 | 0.6049 | 0.4842 | 0.800 | -0.200 | -0.116 |
| typical | typical_sample_5 | -37.89 to +38.20 | 0.5992 | 0.6576 | 0.855 | +0.261 | -0.209 |
| typical | typical_sample_6 | -38.95 to +39.26 | 0.6159 | 0.7697 | 0.923 | +0.250 | -0.162 |
| typical | typical_sample_7 | -38.43 to +38.74 | 0.6077 | 0.4399 | 0.724 | -0.276 | -0.157 |
| typical | typical_sample_8 | -38.67 to +38.98 | 0.6114 | 0.5493 | 0.833 | -0.167 | -0.120 |
| typical | typical_sample_9 | -38.48 to +38.78 | 0.6084 | 0.5936 | 0.962 | +0.240 | -0.172 |
| typical | typical_sample_10 | -38.14 to +38.45 | 0.6031 | 0.5861 | 0.925 | -0.075 | -0.060 |
| slow_cold | nominal | -35.30 to +35.58 | 0.5581 | 0.5580 | 1.000 | +0.000 | -0.000 |
| slow_cold | slow_cold_sample_1 | -35.76 to +36.05 | 0.5654 | 0.4478 | 0.792 | -0.208 | -0.212 |
| slow_cold | slow_cold_sample_2 | -35.04 to +35.32 | 0.5541 | 0.4151 | 0.749 | -0.251 | -0.199 |
| slow_cold | slow_cold_sample_3 | -34.96 to +35.23 | 0.5527 | 0.5573 | 0.903 | -0.097 | -0.092 |
| slow_cold | slow_cold_sample_4 | -35.25 to +35.53 | 0.5573 | 0.4367 | 0.784 | -0.216 | -0.126 |
| slow_cold | slow_cold_sample_5 | -34.88 to +35.16 | 0.5515 | 0.6092 | 0.842 | +0.284 | -0.226 |
| slow_cold | slow_cold_sample_6 | -35.93 to +36.22 | 0.5681 | 0.7222 | 0.916 | +0.271 | -0.176 |
| slow_cold | slow_cold_sample_7 | -35.41 to +35.70 | 0.5599 | 0.3920 | 0.700 | -0.300 | -0.170 |
| slow_cold | slow_cold_sample_8 | -35.65 to +35.93 | 0.5636 | 0.5007 | 0.819 | -0.181 | -0.131 |
| slow_cold | slow_cold_sample_9 | -35.46 to +35.74 | 0.5606 | 0.5444 | 0.958 | +0.260 | -0.188 |
| slow_cold | slow_cold_sample_10 | -35.13 to +35.41 | 0.5554 | 0.5379 | 0.918 | -0.082 | -0.066 |
| fast_hot | nominal | -42.74 to +43.08 | 0.6758 | 0.6758 | 1.000 | +0.000 | +0.000 |
| fast_hot | fast_hot_sample_1 | -43.22 to +43.56 | 0.6833 | 0.5663 | 0.829 | -0.171 | +0.170 |
| fast_hot | fast_hot_sample_2 | -42.56 to +42.90 | 0.6729 | 0.5378 | 0.799 | -0.201 | -0.158 |
| fast_hot | fast_hot_sample_3 | -42.35 to +42.69 | 0.6696 | 0.6727 | 0.923 | -0.077 | -0.072 |
| fast_hot | fast_hot_sample_4 | -42.70 to +43.03 | 0.6750 | 0.5580 | 0.827 | -0.173 | -0.102 |
| fast_hot | fast_hot_sample_5 | -42.36 to +42.70 | 0.6698 | 0.7269 | 0.875 | +0.225 | -0.180 |
| fast_hot | fast_hot_sample_6 | -43.32 to +43.66 | 0.6849 | 0.8319 | 0.933 | +0.215 | -0.139 |
| fast_hot | fast_hot_sample_7 | -42.85 to +43.19 | 0.6775 | 0.5158 | 0.761 | -0.239 | +0.136 |
| fast_hot | fast_hot_sample_8 | -43.08 to +43.41 | 0.6810 | 0.6228 | 0.855 | -0.145 | +0.104 |
| fast_hot | fast_hot_sample_9 | -42.90 to +43.24 | 0.6782 | 0.6660 | 0.967 | +0.207 | -0.147 |
| fast_hot | fast_hot_sample_10 | -42.54 to +42.88 | 0.6726 | 0.6574 | 0.935 | -0.065 | -0.051 |
