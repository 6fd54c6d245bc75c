# Input pair: bulk transconductance from one sweep

Before sizing, one input device was swept alone (`benches/pair_sweep.sp`, `signoff sim signoff/giebra.toml pair`).
The device is the OTA's final input device, sg13_lv_pmos W = 160 um, L = 8 um, 16 fingers, at 30 uA
with its gate at VSS, its drain at 0.29 V and its bulk swept from 0.3 to 0.5 V. At constant current
the ratio of the source's response to a bulk step and to a gate step gives eta.

| Corner | VSG at bulk 0.4 V | bulk forward bias | eta | gm_b | gm_b/ID |
|---|---|---|---|---|---|
| typical | 0.508 V | 0.108 V | 0.207 | 59.8 uS | 1.99 /V |
| slow_cold | 0.553 V | 0.153 V | 0.204 | 61.9 uS | 2.06 /V |
| fast_hot | 0.454 V | 0.054 V | 0.220 | 59.7 uS | 1.99 /V |

The first sweep, with a 10 um by 2 um device at 15 uA, gave eta = 0.22 and gm_b/ID = 1.55 per
volt with 0.18 V of bulk forward bias, which set the direction for the sizing below.

eta is near 0.2, a little above the plan's 0.15, but gm_b/ID is only about 2 per volt, not 5.
The pair has to stay in moderate inversion, because its source-drain voltage is VSG1 - VGS2 and a
wider, weakly inverted pair would lower VSG1 below what the second stage's VGS leaves. So gm_b came
out near 60 uS at 30 uA a side, and the tail went from the planned 30 uA to 60 uA.
