# Input pair: bulk transconductance from one sweep

`benches/pair_sweep.sp` (`signoff sim signoff/giebra.toml pair`) sweeps XM1A, one half of an OTA
input device, alone at its own 15 uA, with its gate at VSS, its drain at 0.28 V (the second
stage's gate level) and its bulk swept from 0.3 to 0.5 V. At constant current the ratio of the
source's response to a bulk step and to a gate step gives eta.

The bench once swept a 112 um by 5.6 um device at 30 uA while the OTA used 160 um by 8 um, and
this note called it the final device. It now sweeps the OTA's own half device, and the table
below is taken again for the first cut (80 um by 8 um a half, 8 fingers) and for revision 2
(140 um by 8 um a half, 14 fingers).

| Device, corner | VSG at bulk 0.4 V | bulk forward bias | VDDA - VSG | eta | gm_b | gm_b/ID |
|---|---|---|---|---|---|---|
| first cut, typical | 0.508 V | 0.108 V | 0.292 V | 0.207 | 29.7 uS | 1.98 /V |
| first cut, slow_cold | 0.553 V | 0.153 V | 0.197 V | 0.204 | 30.8 uS | 2.05 /V |
| first cut, fast_hot | 0.454 V | 0.054 V | 0.446 V | 0.219 | 29.2 uS | 1.95 /V |
| revision 2, typical | 0.465 V | 0.065 V | 0.335 V | 0.199 | 35.7 uS | 2.38 /V |
| revision 2, slow_cold | 0.512 V | 0.112 V | 0.238 V | 0.197 | 37.2 uS | 2.48 /V |
| revision 2, fast_hot | 0.408 V | 0.008 V | 0.492 V | 0.210 | 36.2 uS | 2.41 /V |

eta stays near 0.2 and barely moves with the width, so gm_b/ID rises only as the device moves
towards weak inversion. The cost is VSG: it falls by about 45 mV, and the pair's source-drain
voltage (VSG1 - VGS2) falls with it. That, not noise, sets how wide the halves can go (see the
note on noise when hot).
