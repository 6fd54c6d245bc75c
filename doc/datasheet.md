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
| Offset after calibration | 10 mismatch samples a corner | 0.04 | | 0.96 | mV | schematic, calibration |
| THD | 20 kHz, 386 to 419 mVppd out | | -80.4 | -73.6 | dB | schematic, thd |
| Input noise | 1 Hz to 250 kHz | | 55.9 | 59.5 | uVrms | schematic, noise (.noise) |
| Input noise density | 10 kHz | | 128 | | nV/rtHz | schematic, `signoff sim ... noise --corner typical` |
| VDDA current after calibration | typical, 0.8 V, 27 C | | 138.3 | | uA | schematic, calibration |
| Differential phase margin | | 64.9 | 65.3 | | deg | schematic, loop |
| Common-mode phase margin | | 56.2 | 56.2 | | deg | schematic, loop |
| PSRR, differential | 100 kHz, 10 mismatch samples | 64.6 | | | dB | schematic, psrr |
| Gain of a 10 kHz tone after power-up and own calibration | | 19.53 | 20.13 | 20.27 | dB | schematic, channel |
| Time from reset release to DONE | 1 MHz clock | | 35.5 | | us | schematic, calibration |
| Offset after calibration, VDDD 90 us before VDDA | typical | | 0.40 | | mV | schematic, supply_order |

Min and Max span the typical, slow_cold (ss, 0.75 V, 0 C) and fast_hot (ff, 0.9 V, 85 C)
corners, and Typ is the typical corner. The noise is a .noise figure, since ngspice's devices are
silent in a transient. The clocked comparator and logic are idle in that analysis.

## Blocks

| Figure | Typical | Source |
|---|---|---|
| Input pair eta, gm_b/ID at 30 uA | 0.21, 2.0 per volt | schematic, `signoff sim signoff/giebra.toml pair` |
| DAC step (unit current) | 21.1 nA, so 2 I_u / gm_b times 1.1 is about 0.77 mV at the source | schematic, `signoff sim signoff/giebra.toml dac --corner typical` |
| Comparator decision delay | 4.7 ns (6.6 ns at slow_cold) | schematic, `signoff sim signoff/giebra.toml comparator` |
| Comparator offset sigma | 1.1 mV (0.11 mV at the channel input) | schematic, ten fixed-seed mismatch samples run by hand, `doc/notes/comparator-offset.md` |
| Bias block VDDA current | 3.0 uA | schematic, `signoff sim signoff/giebra.toml bias` |

## Plots

![Gain from the source at the three corners](plots/response.png)

![Power-up, calibration and the 10 kHz tone at typical](plots/channel.png)

Both plots are drawn by `scripts/plot_datasheet.py` from the data that the `ac` and `channel`
benches write (`make plots`).
