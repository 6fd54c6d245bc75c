# Giebra datasheet

Giebra is a fully differential baseband channel on IHP SG13G2 with 20 dB of gain, a first-order
low-pass near 250 kHz and an input offset trimmed at start-up. It runs its analog part from
0.75 to 0.9 V and its comparator and logic from 1.08 to 1.32 V.

Every figure below is marked with where it comes from. **Schematic** means transistors with the
kit's junction areas, estimated wire loads and n-well diodes, simulated by
`signoff run signoff/giebra.toml` (table in `build/signoff/giebra/spec/table.md`) unless the row
names another run. There is no extracted figure and no model figure yet.

## Main figures

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Gain from the source | 10 kHz | 19.53 | 20.13 | 20.27 | dB | schematic, ac |
| -3 dB corner | | 203.2 | 243.9 | 301.3 | kHz | schematic, ac |
| Offset after calibration | 10 mismatch samples a corner | -0.40 | | 0.33 | mV | schematic, `signoff sim signoff/giebra.toml calibration --corner CORNER` |
| Offset after calibration, ±30 mV injected at INP | no mismatch | -0.26 | | 0.15 | mV | schematic, `signoff sim signoff/giebra.toml calibration --corner CORNER --at vinject=-0.03,0.03 --samples 0` |
| THD | 20 kHz, 386 to 419 mVppd out | | -80.4 | -73.6 | dB | schematic, thd |
| Input noise | 1 Hz to 250 kHz | | 55.9 | 59.5 | uVrms | schematic, noise (.noise) |
| Input noise density | 10 kHz | | 128 | | nV/rtHz | schematic, `signoff sim ... noise --corner typical` |
| VDDA current after calibration | typical, 0.8 V, 27 C | | 137.6 | | uA | schematic, `signoff sim signoff/giebra.toml calibration --corner typical` |
| Differential phase margin | | 64.9 | 65.3 | | deg | schematic, loop |
| Common-mode phase margin | | 56.2 | 56.2 | | deg | schematic, loop |
| PSRR, differential | 100 kHz, 10 mismatch samples | 64.6 | | | dB | schematic, psrr |
| Gain of a 10 kHz tone after power-up and own calibration | | 19.53 | 20.13 | 20.27 | dB | schematic, channel |
| Time from reset release to DONE | 1 MHz clock | | 35.5 | | us | schematic, calibration |
| Offset after calibration, VDDD 90 us before VDDA | typical | | 0.40 | | mV | schematic, supply_order |

Min and Max span the typical, slow_cold (ss, 0.75 V, 0 C) and fast_hot (ff, 0.9 V, 85 C)
corners, and Typ is the typical corner. The noise is a .noise figure, since ngspice's devices are
silent in a transient. The clocked comparator and logic are idle in that analysis.

## Calibration

At start-up `sar_cal` searches the 7-bit trim code from midscale, one bit per 4 us, and raises
DONE 35.5 us after the reset release. A step keeps its bit while OUTP is above OUTN, so the
search stops on the last code that leaves the output positive. During the search the DAC's
half-weight element sits on XN, and when DONE rises the logic moves it to XP. That lowers the
output by half a step, so the residual is centred on zero and lies within half a step either
way, plus the comparator's offset over 10. For example, typical sample 2 reads 0.345 mV at
midscale before the search, ends on code 64 and reads 0.027 mV after the element has moved.

| Corner | Offset after calibration, 10 mismatch samples | Final codes |
|---|---|---|
| typical | -0.40 to 0.33 mV | 60 to 66 |
| slow_cold | -0.20 to 0.19 mV | 59 to 66 |
| fast_hot | -0.17 to 0.20 mV | 60 to 65 |

The figures above are on the schematic, from `signoff sim signoff/giebra.toml calibration
--corner CORNER`.

DONE rises after the last step whether or not the offset was in range, so a final code of 0 or
127 may mean that the offset was out of range and is only partly trimmed. With 48 mV injected
at slow_cold the search ended at code 0 with -12.2 mV left (and at code 127 with 11.2 mV left
for +48 mV), and with 70 mV injected at typical it ended at code 127 with 30.5 mV left (code 0
and -31.6 mV for -70 mV). DONE rose in all four runs. These are schematic runs of
`signoff sim signoff/giebra.toml calibration --corner slow_cold --at vinject=-0.048,0.048
--samples 0` and `... --corner typical --at vinject=-0.07,0.07 --samples 0`. The typical pair
puts the DAC's range at -35.7 to +38.2 mV at the source.

## Blocks

| Figure | Typical | Source |
|---|---|---|
| Input pair eta, gm_b/ID at 30 uA | 0.21, 2.0 per volt | schematic, `signoff sim signoff/giebra.toml pair` |
| DAC unit current (w=1u, l=10.9u) | 16.7 nA | schematic, `signoff sim signoff/giebra.toml dac --corner typical` |
| DAC half element, two units in series | 8.37 nA, 0.502 of a unit | schematic, `signoff sim signoff/giebra.toml dac --corner typical` |
| DAC step at the source, code 63 to 64 | 0.631 mV | schematic, `signoff sim signoff/giebra.toml dac_step --corner typical` |
| Half element moved from XN to XP, at the source | 0.317 mV, OUTP - OUTN falls | schematic, `signoff sim signoff/giebra.toml dac_step --corner typical` |
| DAC smallest step over 128 codes, 30 mismatch samples | 0.716 LSB | schematic, `signoff sim signoff/giebra.toml dac --corner typical --samples 30` |
| Comparator decision delay | 4.7 ns (6.6 ns at slow_cold) | schematic, `signoff sim signoff/giebra.toml comparator` |
| Comparator offset sigma | 1.1 mV (0.11 mV at the channel input) | schematic, ten fixed-seed mismatch samples run by hand, `doc/notes/comparator-offset.md` |
| Bias block VDDA current | 3.0 uA | schematic, `signoff sim signoff/giebra.toml bias` |

## Plots

![Gain from the source at the three corners](plots/response.png)

![Power-up, calibration and the 10 kHz tone at typical](plots/channel.png)

Both plots are drawn by `scripts/plot_datasheet.py` from the data that the `ac` and `channel`
benches write (`make plots`).
