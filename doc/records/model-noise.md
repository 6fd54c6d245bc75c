# Noise record on the model

Written by `make model-noise` (scripts/model_records.py) on commit 59b11c2 with uncommitted changes.

3 records of 400000 samples of the output difference, each the mean over 250 ns (0.1 s a record, 0.3 s in all), from `giebra_model` with the `model` bench's parameters at typical, its noise on, the code at midscale and the inputs still. The model steps at 50 ns, since its RK4 is unstable at a 1 us step, so each record takes about 20 minutes of CPU. The mean over each sample keeps the output's noise above 2 MHz, which Cin's noise gain carries up to the OTA's bandwidth, from folding into the band: read every 1 us without it, the record read about 30 % above the .noise density from 10 to 200 kHz. The density is Welch's estimate (Hann window, segments of 131072 samples, half overlap, averaged over the records), referred to the source through the model's gain at each frequency (its response bench's sweep), and is set against the transistor channel's .noise (`noise` deck at the same corner). The segments resolve 31 Hz, so the record does not reach the 1 Hz end of the specification's band; the model's own frequency-domain figure (`model.vn_in_uvrms`) covers 1 Hz to 250 kHz.

| Figure, 31 Hz to 250 kHz | Model record | Transistors, .noise |
|---|---|---|
| Input-referred noise | 51.09 uVrms | 51.05 uVrms |

| Frequency | Model record (nV/rtHz) | Transistors (nV/rtHz) | Ratio |
|---|---|---|---|
| 100 Hz | 548.3 | 615.8 | 0.890 |
| 300 Hz | 391.0 | 363.6 | 1.076 |
| 1000 Hz | 222.0 | 213.8 | 1.038 |
| 3000 Hz | 142.4 | 145.0 | 0.982 |
| 10000 Hz | 112.3 | 111.3 | 1.009 |
| 30000 Hz | 99.1 | 99.7 | 0.994 |
| 100000 Hz | 96.3 | 96.2 | 1.001 |
| 200000 Hz | 98.3 | 98.3 | 1.001 |
