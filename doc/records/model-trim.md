# Trim transfer on the model

Written by `make model-trim` (scripts/model_records.py) on commit a9e1017 with uncommitted changes.

The model holds each of the 128 codes, half element on XN, and reads the output's offset at the source through its own gain. The trim tables are those of the nominal `dac` run and of 10 mismatch samples at each corner, scaled as the `model` bench scales its own. DNL and INL are in steps of each transfer's mean step, against the line through its end points. A positive code moves the offset down, so a step is the fall from one code to the next.

| Corner | DAC | Range (mV) | Mean step (mV) | Step 63 to 64 (mV) | Smallest step (steps) | DNL, worst | INL, worst |
|---|---|---|---|---|---|---|---|
| typical | nominal | -38.32 to +38.62 | 0.6058 | 0.6058 | 1.000 | -0.000 | -0.000 |
| typical | typical_sample_1 | -38.38 to +38.69 | 0.6068 | 0.7703 | 0.881 | +0.269 | -0.147 |
| typical | typical_sample_2 | -39.15 to +39.47 | 0.6190 | 0.5951 | 0.961 | +0.165 | -0.109 |
| typical | typical_sample_3 | -37.88 to +38.17 | 0.5988 | 0.6777 | 0.969 | +0.154 | -0.115 |
| typical | typical_sample_4 | -37.92 to +38.22 | 0.5996 | 0.6292 | 0.835 | -0.165 | -0.106 |
| typical | typical_sample_5 | -38.14 to +38.44 | 0.6030 | 0.4735 | 0.785 | -0.215 | -0.149 |
| typical | typical_sample_6 | -37.78 to +38.08 | 0.5973 | 0.5509 | 0.922 | +0.214 | -0.189 |
| typical | typical_sample_7 | -37.77 to +38.07 | 0.5971 | 0.6400 | 0.893 | -0.107 | -0.104 |
| typical | typical_sample_8 | -38.77 to +39.07 | 0.6129 | 0.5770 | 0.941 | -0.059 | -0.071 |
| typical | typical_sample_9 | -38.93 to +39.23 | 0.6154 | 0.5811 | 0.903 | -0.097 | -0.063 |
| typical | typical_sample_10 | -38.66 to +38.96 | 0.6112 | 0.6523 | 0.961 | +0.153 | -0.102 |
| slow_cold | nominal | -35.29 to +35.57 | 0.5580 | 0.5580 | 1.000 | -0.000 | -0.000 |
| slow_cold | slow_cold_sample_1 | -35.35 to +35.63 | 0.5589 | 0.7206 | 0.871 | +0.289 | -0.157 |
| slow_cold | slow_cold_sample_2 | -36.13 to +36.42 | 0.5712 | 0.5472 | 0.958 | +0.179 | -0.118 |
| slow_cold | slow_cold_sample_3 | -34.86 to +35.13 | 0.5511 | 0.6295 | 0.966 | +0.166 | -0.125 |
| slow_cold | slow_cold_sample_4 | -34.89 to +35.17 | 0.5516 | 0.5811 | 0.823 | -0.177 | -0.114 |
| slow_cold | slow_cold_sample_5 | -35.11 to +35.39 | 0.5551 | 0.4257 | 0.767 | -0.233 | -0.162 |
| slow_cold | slow_cold_sample_6 | -34.77 to +35.04 | 0.5497 | 0.5033 | 0.916 | +0.232 | -0.205 |
| slow_cold | slow_cold_sample_7 | -34.75 to +35.02 | 0.5494 | 0.5911 | 0.884 | -0.116 | -0.112 |
| slow_cold | slow_cold_sample_8 | -35.75 to +36.03 | 0.5652 | 0.5295 | 0.937 | -0.063 | -0.076 |
| slow_cold | slow_cold_sample_9 | -35.92 to +36.20 | 0.5678 | 0.5331 | 0.892 | -0.108 | -0.069 |
| slow_cold | slow_cold_sample_10 | -35.64 to +35.92 | 0.5635 | 0.6034 | 0.958 | +0.167 | -0.111 |
| fast_hot | nominal | -42.69 to +43.03 | 0.6749 | 0.6749 | 1.000 | -0.000 | -0.000 |
| fast_hot | fast_hot_sample_1 | -42.77 to +43.10 | 0.6761 | 0.8380 | 0.898 | +0.239 | -0.130 |
| fast_hot | fast_hot_sample_2 | -43.49 to +43.84 | 0.6876 | 0.6648 | 0.967 | +0.140 | -0.094 |
| fast_hot | fast_hot_sample_3 | -42.25 to +42.58 | 0.6680 | 0.7456 | 0.973 | +0.133 | -0.100 |
| fast_hot | fast_hot_sample_4 | -42.33 to +42.67 | 0.6693 | 0.6980 | 0.856 | -0.144 | -0.092 |
| fast_hot | fast_hot_sample_5 | -42.53 to +42.87 | 0.6724 | 0.5485 | 0.816 | -0.184 | -0.128 |
| fast_hot | fast_hot_sample_6 | -42.16 to +42.49 | 0.6665 | 0.6210 | 0.932 | +0.186 | -0.164 |
| fast_hot | fast_hot_sample_7 | -42.15 to +42.48 | 0.6664 | 0.7100 | 0.905 | -0.095 | -0.092 |
| fast_hot | fast_hot_sample_8 | -43.10 to +43.44 | 0.6814 | 0.6475 | 0.950 | -0.050 | -0.061 |
| fast_hot | fast_hot_sample_9 | -43.25 to +43.59 | 0.6838 | 0.6507 | 0.919 | -0.081 | -0.053 |
| fast_hot | fast_hot_sample_10 | -43.00 to +43.34 | 0.6799 | 0.7206 | 0.966 | +0.129 | -0.088 |
