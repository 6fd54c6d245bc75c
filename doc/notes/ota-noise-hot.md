# OTA: noise above 60 uVrms when hot

Cause: the first cut read 60.2 uVrms at tt, 0.8 V, 85 C and 61.2 at ss, 0.75 V, 85 C with wcs
passives. The locked fast_hot corner passed at 59.5 only because its resistors are bcs. The
breakdown below shows that the noise when hot is almost all white and almost all in the first
stage. The pair and its loads are referred to the input through gm_b, which is only about 2 per
volt of ID (see the note on the pair sweep).

Fix: raise gm_b/ID by widening the input halves, and buy back the loop gain that the wider pair
costs with a longer second-stage device, a re-sized cross-coupled pair and a rebalanced CMFB.

## Breakdown at ss, 0.75 V, 85 C, wcs passives

From `signoff sim signoff/giebra.toml noise_breakdown --corner slow_cold --at temp=85 --schematic`
(the deck's `noise ... 1` summary per device). The white part is taken from the 100 to 250 kHz
band and the flicker part is what remains, so the split is approximate. Both sides are summed.

| Source | first cut, uVrms | white | flicker | revision 2, uVrms | white | flicker |
|---|---|---|---|---|---|---|
| input pair (XM1, XM2) | 43.0 | 40.7 | 13.9 | 38.1 | 37.8 | 4.6 |
| vbl loads (XM3, XM4) | 26.0 | 25.7 | 3.4 | 21.7 | 21.8 | 0 |
| CMFB shares (XM3C, XM4C) | 23.5 | 20.3 | 11.9 | 20.1 | 17.7 | 9.5 |
| R1, both sides | 20.1 | | | 20.1 | | |
| trim DAC units | 10.7 | | | 9.0 | | |
| cross-coupled pair (XM9, XM10) | 9.9 | | | 7.4 | | |
| R2, both sides | 6.3 | | | 6.2 | | |
| total | 61.2 | | | 53.9 | | |

Halving R1 and R2 with twice Cf would take only about 2.5 uVrms off, and it raised the loop's
crossover so far that the differential margin fell to 45 degrees at slow_cold. The loads cannot go
to a lower gm/ID, since they sit at 0.21 V of drain voltage at fast_hot.

## Attempts

Each step was run with the noise, loop and ac benches on the schematic. The gate for keeping a
step is a dc loop gain of at least 9.2 at fast_hot and 8.7 at ff, 0.75 V, 85 C, and 55 and 45
degrees of margin.

| Step | Noise, ss 85 C | Loop gain, fast_hot / ff 0.75 V | Margin, worst DM / CM | Kept |
|---|---|---|---|---|
| first cut: halves 80/8 um | 61.2 | 9.7 / 9.2 | 64.9 / 56.3 | |
| halves 160/4 um | 51.1 | 3.3 / 2.9 | 66.3 / 57.6 | no, the pair's VSD fell to 0.12 V |
| halves 160/8 um | 53.5 | 5.9 / 5.3 | 63.0 / 56.8 | no, loop gain |
| halves 160/8 um, R1 and R2 halved, Cf doubled | 50.9 | 5.4 / 4.8 | 45.1 / 56.8 | no, margin |
| halves 120/8 um | 56.2 | 7.4 / 6.8 | 63.1 / 56.7 | |
| and XM5, XM6 at 80/4 um | 55.4 | 8.9 / 8.4 | 56.9 / 50.1 | |
| and the CMFB share 20/6 of its diode | 55.5 | 9.4 / 8.9 | 56.8 / 44.8 | no, CM margin |
| and the share and diode at L = 4 um | 57.4 | 9.1 / 8.6 | 57.1 / 59.3 | no, flicker of the shares |
| instead an 8 uA error amplifier, share 2.5 times its diode | 55.5 | 9.4 / 8.8 | 56.8 / 51.9 | |
| and Cc of 0.7 pF | 55.5 | 9.4 / 8.8 | 63.5 / 54.9 | |
| and R2 1.7 % longer | 55.5 | 9.2 / 8.7 | 63.6 / 54.9 | |
| and halves 140/8 um, XM9 and XM10 at 2 um | 53.9 | 9.9 / 9.3 | 61.7 / 56.5 | yes |
| the same with Cc of 0.6 pF | 53.9 | 9.9 / 9.3 | 55.0 / 53.6 | no, DM margin |

The longer second stage (L = 4 um) gains less than its length suggests, because the kit's NMOS
output conductance hardly improves with L at 0.35 V of drain voltage. Most of its gain came from
the output common mode, which the rebalanced CMFB lifts by about 90 mV, so XM5 and XM6 get more
drain voltage. It now sits 7 to 52 mV above VOCM at the three corners (`ac` bench, `out_cm_v`).

Revision 2 costs 2 uA more VDDA current (140 uA at typical) and holds its gain on ten mismatch
samples at slow_cold (20.41 to 20.45 dB), where the loop gain at dc is 76.

The figures in this note come from the `noise` deck's old sweep, which stopped at 224 kHz. With
the sweep ending at 250 kHz itself, revision 2 reads 55.9 uVrms at tt, 0.8 V, 85 C and 56.8 at
ss, 0.75 V, 85 C (note on the noise band edge).
