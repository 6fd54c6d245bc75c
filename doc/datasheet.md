# Giebra datasheet

Giebra is a fully differential baseband channel on IHP SG13G2 with 20 dB of gain, a first-order
low-pass near 250 kHz and an input offset trimmed at start-up. It runs its analog part from
0.75 to 0.9 V and its comparator and logic from 1.08 to 1.32 V.

Every figure below is marked with where it comes from. **Extracted** means the channel with the
OTA core drawn by `layout/ota.py` and extracted by Magic (its parallel fingers merged, see
`make extracted`), and every other block on its schematic with the kit's junction areas, estimated
wire loads and the n-well diodes sized from the drawn wells. These figures are from
`signoff run signoff/giebra.toml` (table in `build/signoff/giebra/spec/table.md`) unless the row
names another run. **Schematic** means the OTA on its schematic too. There is no model figure
yet.

## Main figures

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Gain from the source | 10 kHz | 19.70 | 20.34 | 20.43 | dB | extracted, ac |
| -3 dB corner | | 203.5 | 244.4 | 301.9 | kHz | extracted, ac |
| Offset after calibration | 10 mismatch samples a corner | -0.27 | | 0.32 | mV | extracted, calibration |
| Offset after calibration, ±30 mV injected at INP | no mismatch | -0.31 | | 0.27 | mV | extracted, calibration (row `offset_injected`) |
| THD | 20 kHz, 400 mVppd out within 1 % | | -82.8 | -73.6 | dB | extracted, thd |
| Input noise | 1 Hz to 250 kHz | | 49.0 | 52.6 | uVrms | extracted, noise (.noise) |
| Input noise, hot | 1 Hz to 250 kHz, 85 C, tt 0.8 V and ss 0.75 V wcs | | 53.1 | 53.9 | uVrms | extracted, noise (rows `noise_hot_typical`, `noise_hot_slow`) |
| Input noise density | 10 kHz | | 109 | | nV/rtHz | extracted, noise |
| VDDA current after calibration | typical, 0.8 V, 27 C | | 140.1 | | uA | extracted, calibration |
| Differential phase margin | | 62.8 | 63.3 | | deg | extracted, loop |
| Common-mode phase margin | | 54.7 | 54.7 | | deg | extracted, loop |
| PSRR, differential | 100 kHz, 10 mismatch samples | 69.7 | | | dB | extracted, psrr |
| Gain of a 10 kHz tone after power-up and own calibration | | 19.69 | 20.34 | 20.43 | dB | extracted, channel |
| Time from reset release to DONE | 1 MHz clock | | 35.5 | | us | extracted, calibration |
| Offset after calibration, VDDD 90 us before VDDA | typical | | 0.16 | | mV | extracted, supply_order |

Min and Max span the typical, slow_cold (ss, 0.75 V, 0 C, wcs passives) and fast_hot (ff, 0.9 V,
85 C, bcs passives) corners, and Typ is the typical corner. The noise is a .noise figure, since
ngspice's devices are silent in a transient. The clocked comparator and logic are idle in that
analysis. `doc/crossings.md` has the same benches at the crossings of the specification's ranges.

## Output common mode

The common-mode loop holds the outputs near VOCM = VDDA/2, a little above it. The channel-select
stage that follows takes this level as its input common mode.

| Corner | VDDA/2 | Output common mode | Source |
|---|---|---|---|
| typical | 0.400 V | 0.436 V | extracted, ac (`out_cm_v`) |
| slow_cold | 0.375 V | 0.427 V | extracted, ac (`out_cm_v`) |
| fast_hot | 0.450 V | 0.457 V | extracted, ac (`out_cm_v`) |

The level is not trimmed. Over ten mismatch samples at slow_cold, before calibration, it spreads
from 0.35 to 0.47 V (`signoff sim signoff/giebra.toml ac --corner slow_cold --samples 10`, OTA on
its schematic), because the error amplifier's small gm_b refers its own offset and the loads'
current mismatch to the output.

## Calibration

At start-up `sar_cal` searches the 7-bit trim code from midscale, one bit per 4 us, and raises
DONE 35.5 us after the reset release. A step keeps its bit while OUTP is above OUTN, so the
search stops on the last code that leaves the output positive. During the search the DAC's
half-weight element sits on XN, and when DONE rises the logic moves it to XP. That lowers the
output by half a step, so the residual is centred on zero and lies within half a step either
way, plus the comparator's offset over 10.

| Corner | Offset after calibration, 10 mismatch samples | Source |
|---|---|---|
| typical | -0.27 to 0.19 mV | extracted, calibration |
| slow_cold | -0.25 to 0.32 mV | extracted, calibration |
| fast_hot | -0.24 to 0.25 mV | extracted, calibration |

DONE rises after the last step whether or not the offset was in range, so a final code of 0 or
127 may mean that the offset was out of range and is only partly trimmed. With 48 mV injected
at slow_cold the search ended at code 0 with -13.7 mV left (and at code 127 with 12.7 mV left
for +48 mV), and with 70 mV injected at typical it ended at code 127 with 32.1 mV left (code 0
and -33.4 mV for -70 mV). DONE rose 35.5 us after the release in all four runs. These are
extracted runs of `signoff sim signoff/giebra.toml calibration --corner slow_cold
--at vinject=-0.048,0.048 --samples 0` and `... --corner typical --at vinject=-0.07,0.07
--samples 0`. The typical pair puts the DAC's range at -36.6 to +37.9 mV at the source.

## Blocks

| Figure | Typical | Source |
|---|---|---|
| Input pair eta, gm_b/ID of one half device at 15 uA | 0.20, 2.38 per volt | schematic, `signoff sim signoff/giebra.toml pair` |
| OTA open-loop wu, gain-bandwidth at 1 MHz, channel loads | 11.8 MHz (10.3 at fast_hot) | extracted, `signoff run signoff/ota.toml` |
| OTA core area | 59,150 um2 | drawn, `signoff run signoff/ota.toml` |
| DAC unit current (w=1u, l=9.2u) | 19.7 nA | schematic, dac (`i_unit_na`) |
| DAC half element, two units in series | 9.9 nA, 0.50 of a unit | schematic, dac (`i_half_na`) |
| DAC step at the source, code 63 to 64 | 0.631 mV | extracted, dac_step (row `dac_step`) |
| DAC smallest step over 128 codes, 30 mismatch samples | 0.68 LSB | schematic, dac (row `dac_monotonic_samples`) |
| Comparator decision delay | 4.7 ns (6.5 ns at slow_cold) | schematic, comparator |
| Comparator offset sigma, 30 mismatch samples | 1.30 mV (0.13 mV at the channel input) | schematic, comparator_offset (row `comparator_sigma`) |
| Bias block VDDA current | 3.0 uA | schematic, `signoff sim signoff/giebra.toml bias` |

![Drawn OTA core](plots/ota_layout.png)

The OTA core is drawn by `layout/ota.py` (`make layout`), which reads every device's size from
`cells/ota.spice`. The four input wells form a common-centroid quad, the loads are interdigitated
with dummies at the ends, and every N+ area lies within 13 um of a substrate tie
(`make kit-rules`). `signoff run signoff/ota.toml` passes DRC and LVS.

## Plots

![Gain from the source at the three corners](plots/response.png)

![Power-up, calibration and the 10 kHz tone at typical](plots/channel.png)

Both plots are drawn by `scripts/plot_datasheet.py` from the data that the `ac` and `channel`
benches write (`make plots`).
