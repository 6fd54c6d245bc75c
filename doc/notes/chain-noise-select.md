# The chain's noise at ss, 0.75 V, 85 C, wcs

Failure: with the study's network (R1s = R2s = 100 kohm, R3s = 104.5 kohm, C1s 9.54 pF across
the A nodes, C2s 2.12 pF) the chain's noise from the source to OUTS reads 61.06 uVrms at ss,
0.75 V, 85 C with wcs passives against 60 (row `chain_noise_hot_slow`), 52.4 uVrms at typical
and 57.1 at tt, 0.8 V, 85 C. Run: `signoff sim signoff/giebra.toml noise --corner slow_cold --at
csen=1 --at temp=85 --samples 0`.

Cause: the first stage alone reads 53.2 uVrms there with CSEN high, above the 49.1 uVrms that
the noise study left it for a 58 uVrms chain (row `noise_hot_slow_select`, open), so the stage's
own 28 to 30 uVrms takes the chain over 60. The stage's share is its OTA's noise through the
network's noise gain near f0 and its resistors' noise, and both fall with the impedance. Below
f0 the first stage's response divides it, so a higher f0 also lowers it, at the cost of the
chain's rejection at 1 MHz.

## Attempts

Each ran in a copy of the project with only `cells/gen_cs_network.py` changed, on the first cut
of `ota_cs` (second stage 30 uA a side), with `signoff sim signoff/giebra.toml noise ac --corner
slow_cold,fast_hot --at csen=1 --at temp=85 --samples 0`. The rejection and gain are at fast_hot
and at ff, 0.75 V, 85 C (the ac runs at `vdd=0.75`).

| Network | Chain noise, ss, 0.75 V, 85 C, wcs | Rejection at 1 MHz, fast_hot | Chain gain, ff, 0.75 V, 85 C |
|---|---|---|---|
| 100 kohm, capacitor units 26.53 um (the study's) | 61.06 | not run in this set | not run in this set |
| 100 kohm, units 25.77 um (f0 6 % up) | 60.29 | 30.52 | 19.55 |
| 81.8 kohm (18, 18 and 19 units), f0 as the study's | 60.58 | 31.49 | 19.53 |
| 81.8 kohm, f0 about 4 % up | 60.08 | 30.83 | 19.53 |
| 81.8 kohm, f0 about 6 % up | 59.84 | 30.50 | 19.53 |
| 68.2 kohm (15, 15 and 16 units), units 31.21 um | 59.59 | 30.60 | 19.50 |

The 68.2 kohm network met the three rows with little to spare (0.4 uVrms of noise, 0.6 dB of
rejection and 0.1 dB of gain at their worst) and was kept at first. The clean-clone CI run on it
then showed what it costs parked: with CSEN low its input network loads the first stage so much
that the channel's corner at fast_hot falls from 304.1 kHz without the stage to 276.3 kHz, and
row `model_corner` fails at 10.25 %. The study's 100 kohm network pulls it to 285.3 kHz, which
the model follows within 4.4 % once the model's OTA bench carries the parked stage as a load
(note on the model and the parked stage). So the network went back to 100 kohm, as the noise
study chose it, with 18, 18 and 19 units of 5.556 kohm (a gain of 1.056).

Result: row `chain_noise_hot_slow` reads 61.10 uVrms on the kept stage (`signoff sim
signoff/giebra.toml ac noise loop_select --corner typical,slow_cold,fast_hot --at csen=1
--samples 0`, with the final `ota_cs`), 57.15 at tt, 0.8 V, 85 C and 52.5 to 54.7 at the three
corners. It stays in `signoff/pending`. Closing it needs the first stage's own hot noise with
CSEN high down from 53.2 towards its 49.1 uVrms target (row `noise_hot_slow_select`, open),
since every network that takes the stage's share down loads the parked first stage or costs the
rejection.
