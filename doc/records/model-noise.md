# Noise record on the model

Written by `python3 scripts/model_records.py noise -j 3 --reuse` (scripts/model_records.py) on commit 4f54141.

3 records of 100000 samples of the output difference, one every 1 us (0.1 s each, 0.3 s in all), from `giebra_model` with the `model` bench's parameters at typical, its noise on, the code at midscale and the inputs still. The model steps at 50 ns, since its RK4 is unstable at a 1 us step, so each record takes minutes of CPU. The density is Welch's estimate (Hann window, segments of 16384 samples, half overlap, averaged over the records), referred to the source through the model's gain, and is set against the transistor channel's .noise (`noise` deck at the same corner). The segments resolve 61 Hz, so the record does not reach the 1 Hz end of the specification's band; the model's own frequency-domain figure (`model.vn_in_uvrms`) covers 1 Hz to 250 kHz.

| Figure, 61 Hz to 250 kHz | Model record | Transistors, .noise |
|---|---|---|
| Input-referred noise | 62.64 uVrms | 49.39 uVrms |

| Frequency | Model record (nV/rtHz) | Transistors (nV/rtHz) | Ratio |
|---|---|---|---|
| 30 Hz | 663.2 | 1130.3 | 0.587 |
| 100 Hz | 571.1 | 623.6 | 0.916 |
| 300 Hz | 389.2 | 367.5 | 1.059 |
| 1000 Hz | 244.9 | 214.9 | 1.140 |
| 3000 Hz | 165.2 | 144.3 | 1.145 |
| 10000 Hz | 140.4 | 109.2 | 1.285 |
| 30000 Hz | 129.2 | 97.0 | 1.332 |
| 100000 Hz | 122.9 | 93.2 | 1.319 |
| 200000 Hz | 115.7 | 95.0 | 1.218 |
