# Trim search: one-sided residual and a long step

## Symptom

The first cut's sign-off run read +0.04 to +0.96 mV of offset after calibration on all thirty
samples of the `calibration` bench (ten at each corner), never below zero. Its step was also
about 0.8 mV at the source at typical, where the budget asks 0.63 mV. With the unit at w=1u,
l=8.6u, the `dac_step` bench reads 0.796 mV.

## Cause

A step keeps its bit while OUTP is above OUTN, so the search ends on the last code that leaves
the output positive and the residual lies between zero and one step, plus the comparator's
offset over 10. The unit had been tuned for 22 nA from the DAC's own budget, before the input
pair was final, and the step goes as I_u / gm_b.

## Fix

The DAC got a half-weight element, two units in series with their own switch pair (w=0.5u, so
it runs at the same current density as the other switches). It sits on XN during the search, and
`sar_cal`'s HALF output, which follows DONE, moves it to XP. The `dac` bench reads 8.37 nA for
it, 0.502 of a unit, and the `dac_step` bench 0.317 mV at the source for the move, in the
direction that lowers OUTP - OUTN. The residual is now centred.

The unit length is now the generator's only sizing parameter (`--unit-length`, default 10.9 um).
We swept it with `python3 cells/gen_trim_dac.py --unit-length L` and
`signoff sim signoff/giebra.toml dac_step --corner typical` (and `dac` for the unit current):

| Unit L | i_unit_na | dac_step_mv | half_step_mv |
|---|---|---|---|
| 8.6 um | 21.08 | 0.796 | 0.399 |
| 10.5 um | 17.31 | 0.655 | 0.329 |
| 10.9 um | 16.68 | 0.631 | 0.317 |
| 11.0 um | 16.53 | 0.626 | 0.314 |
| 11.5 um | 15.82 | 0.599 | 0.301 |
| 12.0 um | 15.16 | 0.574 | 0.288 |

The step goes close to 1/L, about -0.057 mV per um near 10.9 um. Once the OTA's pair and tail
are final, L is scaled by the measured step over 0.63 mV and the file regenerated.

With L = 10.9 um, `signoff sim signoff/giebra.toml calibration --corner CORNER` reads -0.40 to
+0.33 mV at typical, -0.20 to +0.19 mV at slow_cold and -0.17 to +0.20 mV at fast_hot, on ten
mismatch samples each, so the residual now straddles zero at every corner.

The sweep above is on the first-cut OTA. Revision 2 raised the pair's gm_b by about 18 %, so the
step fell to 0.534 mV with L = 10.9 um, and L was scaled to 9.2 um, which reads 0.631 mV
(`signoff sim signoff/giebra.toml dac_step --corner typical`, extracted core). The sign-off run
then reads -0.27 to +0.19 mV at typical, -0.25 to +0.32 mV at slow_cold and -0.24 to +0.25 mV at
fast_hot.
