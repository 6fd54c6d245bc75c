# Giebra datasheet

Giebra is a fully differential baseband channel on IHP SG13G2 with 20 dB of gain, a first-order
low-pass near 250 kHz and an input offset trimmed at start-up. It runs its analog part from
0.75 to 0.9 V and its comparator and logic from 1.08 to 1.32 V.

Every figure is marked with where it comes from:

- **Extracted**: the channel with all five analog leaves drawn by the scripts under `layout/` and
  extracted by Magic (the OTA's and the DAC's parallel fingers merged, see `make extracted`). The
  wiring between the leaves, the kit's standard cells that buffer the logic and the diodes of the
  n-wells on signal nodes (sized from the drawn wells) are still estimated.
- **Schematic**: a block bench on schematics alone.
- **Model**: `giebra_model`, the real-number model in Icarus, with its parameters taken from the
  block runs at the same corner (doc/model.md).

Unless a row names another run, the figures are from `signoff run signoff/giebra.toml`
(SIGNOFF OPEN, with only the rows of `signoff/pending` open) in `.ci/run` in a clean clone, which leaves them in `build/signoff/giebra/spec/table.md` and each run's log
under `build/signoff/giebra/spec/`. Min and Max span the typical (tt, 0.8 V, 27 C), slow_cold
(ss, 0.75 V, 0 C, wcs passives) and fast_hot (ff, 0.9 V, 85 C, bcs passives) corners and, where a
row has them, the mismatch samples. Typ is the typical corner. Offsets are at the source,
referred through each run's own gain.

## Main figures

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Gain from the source | 10 kHz | 19.92 | 20.29 | 20.38 | dB | extracted, ac |
| -3 dB corner | | 203.7 | 242.3 | 285.3 | kHz | extracted, ac |
| Offset before calibration | 10 mismatch samples a corner, reported only | -1.97 | | 2.01 | mV | extracted, calibration (`offset_before_mv`) |
| Offset after calibration | 10 mismatch samples a corner | -0.33 | | 0.36 | mV | extracted, calibration |
| Offset after calibration, ±30 mV injected at INP | no mismatch | -0.29 | | 0.27 | mV | extracted, calibration (row `offset_injected`) |
| THD | 20 kHz, 400 mVppd out within 1 % | | -82.4 | -76.0 | dB | extracted, thd |
| Input noise | 1 Hz to 250 kHz | 51.3 | 52.9 | 56.6 | uVrms | extracted, noise (.noise) |
| Input noise, hot | 1 Hz to 250 kHz, 85 C, tt 0.8 V and ss 0.75 V wcs | | 57.3 | 58.3 | uVrms | extracted, noise (rows `noise_hot_typical`, `noise_hot_slow`) |
| Input noise density | 9.95 kHz | 107.8 | 111.4 | 119.0 | nV/rtHz | extracted, noise |
| VDDA current after calibration | typical, 0.8 V, 27 C | | 141.3 | | uA | extracted, calibration |
| VDDA current after calibration | slow_cold, fast_hot | 134.6 | | 150.0 | uA | extracted, calibration (injected runs) |
| Differential phase margin | | 66.0 | 67.5 | 73.3 | deg | extracted, loop |
| Common-mode phase margin | | 62.7 | 64.4 | 66.0 | deg | extracted, loop |
| PSRR, differential | 100 kHz, 10 mismatch samples | 60.1 | | 69.9 | dB | extracted, psrr |
| Gain of a 10 kHz tone after power-up and own calibration | | 19.92 | 20.29 | 20.38 | dB | extracted, channel |
| Time from reset release to DONE | 1 MHz clock | | 35.5 | | us | extracted, calibration |
| Offset after calibration, VDDD 90 us before VDDA | typical | | 0.15 | | mV | extracted, supply_order |

The noise is a .noise figure, since ngspice's devices are silent in a transient. The clocked
comparator and logic are idle in that analysis. The noise deck's sweep ends at 250 kHz itself
(note on the noise band edge). `doc/crossings.md` has the same benches at the crossings of the
specification's ranges.

## Channel-select mode

With CSEN high the channel drives a second-order low-pass behind the first stage, and OUTSP and
OUTSN carry the third-order chain. CSEN switches a third copy of VBN into the VBP diode of the
bias block, so every vbp current of the first stage (tail, load line, CMFB tail and DAC units)
rises by half, and it powers the stage once DONE is high (CSEN_ON). The stage is a Rauch
low-pass with Q = 1: R1s = R2s = 100 kohm and R3s = 105.6 kohm (18, 18 and 19 units of one rppd
segment, a gain of 1.056), C1s of 9.54 pF across the two A nodes and C2s of 2.12 pF a side, f0
near 244 kHz, around `ota_cs`, the OTA with a quarter of its input area, 1.5 pF of Cc, a second
stage of 22 uA a side and a common-mode loop of its own. Its bias `bias_cs` copies VBN with 1 uA
that is always on. Parked, the stage's input network stays on OUTP and OUTN, and every row of
the specification is taken that way, with CSEN low.

`sar_cal` reads CSEN at the first clock edge after the release of RST_N and holds the first
stage's boost at that level until DONE, so a reset with CSEN high trims at the current that the
mode runs on. From DONE on the boost follows CSEN. A code found at one level is served at the
other with 9 to 13 % more or less correction, so a large offset wants a new reset after a change
of CSEN, whether the change comes during the search or after DONE.

The stage's leaves are not drawn yet, so the stage's figures below are **schematic**: `ota_cs`,
`cs_network` and `bias_cs` on their schematics with their input wells estimated, the first
stage's leaves extracted as everywhere else.

| Parameter | Condition | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Chain gain, source to OUTS | 10 kHz | 19.72 | 20.38 | 20.53 | dB | schematic, ac (row `chain_gain`) |
| Chain gain, source to OUTS | ff, 0.75 V, 85 C | | 19.62 | | dB | schematic, ac (row `chain_gain_low_supply`) |
| Chain -3 dB corner | | 201.7 | 242.9 | 296.8 | kHz | schematic, ac (row `chain_corner`) |
| Rejection, 1 MHz against 10 kHz | | 31.6 | 36.7 | 41.5 | dB | schematic, ac (row `chain_rejection`) |
| Chain noise at the source | 1 Hz to 250 kHz | 52.5 | 52.5 | 54.7 | uVrms | schematic, noise (row `chain_noise`) |
| Chain noise at the source, hot | tt 0.8 V and ss 0.75 V wcs, 85 C | | 57.2 | 61.1 | uVrms | schematic, noise (rows `chain_noise_hot_typical`, `chain_noise_hot_slow`, the second open) |
| VDDA current, CSEN high | typical | | 298.8 | | uA | schematic, calibration (row `idd_select`) |
| OUTS common mode less VDDA/2 | 10 mismatch samples a corner | -22.7 | | 7.8 | mV | schematic, calibration (row `outs_common_mode`) |
| Stage's differential phase margin | | 66.0 | 66.0 | 67.9 | deg | schematic, loop_select |
| Stage's common-mode phase margin | | 52.5 | 55.7 | 58.4 | deg | schematic, loop_select |
| THD at OUTS | 20 kHz, 400 mVppd at OUTS | | -77.2 | -69.0 | dB | schematic, thd (row `thd_select`) |
| Offset at OUTS, CSEN raised after DONE | 10 mismatch samples a corner, read 9 to 12 us after CSEN | -0.56 | | 1.03 | mV | schematic, calibration (row `offset_outs`) |
| Offset at OUTS, CSEN high from the reset | ±30 mV injected at INP | -0.27 | | 0.31 | mV | schematic, calibration (row `offset_outs_injected`) |
| Offset at OUTS, CSEN rising before the bit-0 strobe | ±30 mV injected at INP, typical | -3.12 | | 3.60 | mV | schematic, calibration (row `offset_csen_in_search`, open) |
| Code change, DONE to 12 us after CSEN | 10 mismatch samples a corner | 0 | | 0 | | schematic, calibration (row `select_code_held`) |
| Offset at OUT, CSEN raised after DONE | 10 mismatch samples a corner, code found with CSEN low | -0.52 | | 0.48 | mV | extracted, calibration (row `offset_select`) |

The chain's gain spreads by 0.8 dB over the corners because the first stage loses up to 0.6 dB
under the stage's input resistors when hot, where its dc gain with CSEN high is lowest. With
CSEN low the parked network still loads the first stage: the channel's corner at fast_hot is
285.3 kHz against 304.1 kHz without the stage.

The mode holds the trim because the DAC's unit rises with the tail, but not exactly. In the
injected runs, a 30 mV offset trimmed with CSEN low reads 2.6 to 3.8 mV of the other sign once
CSEN rises, so with CSEN high the code's correction, referred to the source, is 9 to 13 % larger
than the offset it was found for. Over the mismatch samples, whose offset before trim lies within
±2.0 mV (sigma 1.17 mV), this leaves at most 0.55 mV. The limit is not a row: an offset of more
than about 16 mV before trim, some 14 sigma, would leave more than 2 mV in the mode.

The noise study (doc/notes/channel-select-noise-study.md) chose a Rauch stage at 100 kohm with
Q = 1 on a quarter-area copy of the OTA, and for a 58 uVrms chain it leaves the first stage 52.8
uVrms at tt, 0.8 V, 85 C and 49.1 uVrms at ss, 0.75 V, 85 C, wcs. The second is missed, and so is
the study's target for the OTA's dc gain with CSEN high (both in `signoff/pending`). With the stage built as
chosen, the chain reads 61.1 uVrms at that row against 60, also open (note on the chain's noise
with CSEN high).

| OTA open-loop dc gain, channel loads | typical | slow_cold | fast_hot | ff, 0.75 V, 85 C | Target | Source |
|---|---|---|---|---|---|---|
| CSEN low | 473 | 822 | 175.8 | 160.0 | | extracted, `signoff sim signoff/giebra.toml ota_open_loop --at csen=0,1` |
| CSEN high | 285 | 374 | 141.7 | 132.5 | 200 and 194 | extracted, the same run, and rows `ota_dc_gain_select`, `ota_dc_gain_select_low_supply` |
| before the loads were widened | 497 | 888 | 114 | 107 | | extracted, `ota_open_loop` on the OTA before this change |

With CSEN high the loads carry half as much current again against the same cross-coupled
cancellation, so the gain falls. The first stage's output common mode falls with CSEN high, to
0.331 V at ff, 0.75 V, 85 C in the same `ota_open_loop` run (0.386 V with CSEN low), and the
stage's network takes it to the stage OTA's inputs.

## Model against transistors

The `model` bench runs the block decks at each corner, writes the model's parameters and runs
the model in Icarus (figures of the same `signoff run`). The transistor
figures in this table come from the ac and noise decks in the same command and serve only the
comparison.

| Figure | typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| -3 dB corner, model | 244.7 | 204.3 | 297.8 | model |
| -3 dB corner, transistors | 242.3 | 203.7 | 285.3 | extracted |
| Difference (row `model_corner`, at most 5 %) | 0.97 % | 0.31 % | 4.35 % | model |
| Gain at 10 kHz, model | 20.291 | 20.384 | 19.922 | model |
| Input noise, 1 Hz to 250 kHz, model | 52.2 | 50.6 | 56.0 | model |
| Difference from the noise deck (row `model_noise`, at most 10 %) | 1.18 % | 1.46 % | 0.99 % | model |
| R1, R2 (kohm) | 39.8, 424.4 | 43.6, 464.7 | 36.2, 386.3 | extracted, rc_network |
| Cf, Cin (pF) | 1.35, 5.72 | 1.49, 5.63 | 1.22, 5.92 | extracted rc_network and OTA |
| OTA A0, wu, second pole, loaded by the parked stage | 455, 11.6 MHz, 3.01 MHz | 794, 11.3 MHz, 3.17 MHz | 166, 10.8 MHz, 2.77 MHz | extracted, OTA open loop |
| OTA input noise, white and at 1 Hz (nV/rtHz) | 77.6, 5561 | 74.0, 5477 | 84.9, 5703 | extracted, OTA .noise |

![Gain from the source at the three corners, transistors and model](plots/response.png)

## Calibration

At start-up `sar_cal` searches the 7-bit trim code from midscale, one bit per 4 us, and raises
DONE 35.5 us after the reset release. A step keeps its bit while OUTP is above OUTN, so the
search stops on the last code that leaves the output positive. During the search the DAC's
half-weight element sits on XN, and when DONE rises the logic moves it to XP. That lowers the
output by half a step, so the residual is centred on zero and lies within half a step either
way, plus the comparator's offset over 10.

| Corner | Offset after calibration, 10 mismatch samples | Trim range at the source | Step, code 63 to 64 | Source |
|---|---|---|---|---|
| typical | -0.36 to 0.32 mV | -38.3 to +38.6 mV | 0.606 mV | extracted, calibration; model, `make model-trim` |
| slow_cold | -0.28 to 0.15 mV | -35.3 to +35.6 mV | 0.558 mV | extracted, calibration; model, `make model-trim` |
| fast_hot | -0.32 to 0.26 mV | -42.7 to +43.1 mV | 0.676 mV | extracted, calibration; model, `make model-trim` |

The range and the step are the model's transfer over all 128 codes with the `dac` run's
currents at each corner (doc/records/model-trim.md). The step follows the pair's gm_b, which
falls with temperature, so the range is narrowest at slow_cold. An offset beyond the range ends
at code 0 or 127 with the rest left, and DONE still rises. On ten mismatch samples of the drawn
DAC a corner the smallest step is 0.70 of the mean, the worst DNL 0.30 step and the worst INL 0.23
step (`make model-trim` with every leaf extracted). The DAC did not change since the record
before, which read 0.63, 0.37 and 0.21 on the bias block without its channel-select copy, so the
difference lies in the draws of the mismatch samples.

The calibration and noise records below were run again on today's OTA and bias block, with every
leaf drawn and extracted, as was the `make model-trim` record that gives the trim range and step
in the table above. On the model, `make model-calibration` (doc/records/model-calibration.md)
ran 10,000 calibrations a corner on ten mismatch samples of the DAC, with the model's noise on and
a comparator offset drawn with the 1.01 mV sigma of row `comparator_sigma` on the drawn
comparator. Of the 8,000 offsets a corner drawn from the transistors' spread before trim (1.18 to
1.27 mV sigma, over the calibration bench's ten mismatch samples at the corner, which the record
runs first), every one ended within ±1 mV. The residual's sigma was 0.21 to 0.25 mV, the worst
case +0.77 mV at fast_hot. The other 2,000 offsets a corner, spread evenly over ±50 mV, ended
within ±2 mV wherever they lay inside the trim range, and beyond it at code 0 or 127, except six
cases at the range's end (two at typical, three at slow_cold, one at fast_hot) that ended at code
126 with 0.29 to 0.51 mV left.

| Corner | Within ±1 mV (spread before trim) | Residual sigma | Worst residual | Source |
|---|---|---|---|---|
| typical | 8000 of 8000 | 0.223 mV | -0.75 mV | model, `make model-calibration` |
| slow_cold | 8000 of 8000 | 0.207 mV | -0.67 mV | model, `make model-calibration` |
| fast_hot | 8000 of 8000 | 0.245 mV | +0.77 mV | model, `make model-calibration` |

![Offset before and after calibration, transistors and model](plots/offset.png)

![Power-up, calibration and the 10 kHz tone at typical](plots/channel.png)

## Noise

![Input noise density at typical, transistors and model](plots/noise.png)

The model's noise record (`make model-noise`, doc/records/model-noise.md, with every leaf
extracted) is three records of 0.1 s at typical, each sample the mean over 250 ns, referred to
the source through the model's gain at each frequency. From 31 Hz to 250 kHz it integrates to
51.1 uVrms against 51.1 uVrms from the transistors' .noise over the same band, and its density
lies within 2 % of the transistors' from 3 to 200 kHz. Below 1 kHz the record's few long segments
leave up to 11 % of scatter. The record does not reach 1 Hz. The model's own figure from 1 Hz to
250 kHz, computed from the same densities through its network, is 52.2 uVrms against the noise
deck's 52.9 (the `model` bench of the main figures' run).

## Logic

`sar_cal` runs from the 1 MHz clock and resets asynchronously on RST_N. Counting rising clock
edges from the release:

| Rising edge n after release | Action |
|---|---|
| 1 | CSEN's level is taken for BOOST until DONE |
| 1 to 8 | settle at 1000000 |
| 8 + 4k (k = 0 to 6) | step k starts, trial bit 6 - k is 1 |
| 11.5 + 4k to 12 + 4k | strobe high (falling edge to the next rising edge) |
| 12 + 4k | bit 6 - k := cmp, trial bit 5 - k set |
| 36 | bit 0 := cmp, DONE and HALF rise (35 to 36 us after release) |

| Figure | Result | Source |
|---|---|---|
| Logic bench around the model, typical parameters | 368 checks, 0 failures | model, `logic` bench |
| Outputs unknown during or after reset, every input unknown at start | 0 of 887 samples | `reset` bench, Icarus |
| Routing and antenna violations | 0 | stock ORFS flow, `flow` bench |
| Worst slack, slow Liberty (1.08 V, 125 C), 5 % derate | 0.445 ns (hold; setup 49.51 ns) | OpenSTA on the routed result |
| Worst slack, fast Liberty (1.32 V, -40 C), 5 % derate | 0.187 ns (hold; setup 49.80 ns) | OpenSTA on the routed result |
| Cells after synthesis, flip-flops | 89, 18 | stock ORFS flow |
| Cell area, core, die | 1620 um2, 100.8 x 102.06 um, 145 x 145 um | stock ORFS flow |

The setup figures are set by the path from CSEN to BOOST, which has a 100 ns bound like the
asynchronous reset's release and meets the 50 ns output delay. Every clocked path has about 450 ns
or more. CSEN_ON is the AND of CSEN and DONE, so it rises with DONE when CSEN is already high and
follows CSEN in both directions after it, with or without the clock. BOOST holds the level that
CSEN had at the first edge and from DONE on follows CSEN through gates. A second flop repeats
the held level one edge later and gives the gates a consensus term, so BOOST cannot dip when
DONE rises with both levels high (read off the routed netlist, where BOOST is two o21ai gates).

## Output common mode

The common-mode loop holds the outputs near VOCM = VDDA/2 on nominal devices, from 2 mV below it
to 38 mV above it (the table). The channel-select stage that follows takes this level as its input
common mode.

| Corner | VDDA/2 | Output common mode | Source |
|---|---|---|---|
| typical | 0.400 V | 0.418 V | extracted, ac (`out_cm_v`) |
| slow_cold | 0.375 V | 0.413 V | extracted, ac (`out_cm_v`) |
| fast_hot | 0.450 V | 0.448 V | extracted, ac (`out_cm_v`) |

The level is not trimmed, and mismatch moves it, because the error amplifier's small gm_b refers
its own offset and the loads' current mismatch to the output. Ten mismatch samples at slow_cold,
before calibration, read 0.37 to 0.42 V (the `ac` runs of row `gain_slow_samples`, every leaf
extracted). That range is one small draw and does not bound the level, which other draws of the
kit's mismatch spread further. No row of the specification binds the level, so a stage that
follows must not take this range as its input common-mode range.

## Blocks

| Figure | Typical | Source |
|---|---|---|
| Input pair eta, gm_b/ID of one half device at 15 uA | 0.20, 2.38 per volt | schematic, `signoff sim signoff/giebra.toml pair` |
| OTA open-loop wu, gain-bandwidth at 1 MHz, channel loads | 11.69 MHz (11.05 at fast_hot) | extracted, `signoff run signoff/ota.toml` |
| DAC unit current (w=1u, l=9.2u) | 19.7 nA (18.4 slow_cold, 21.1 fast_hot) | extracted, dac (`i_unit_na`) |
| DAC half element, two units in series | 9.9 nA, 0.50 of a unit | extracted, dac (`i_half_na`) |
| DAC step, code 63 to 64, output offset over 10 | 0.628 mV (0.584 slow_cold, 0.672 fast_hot) | extracted, dac_step (row `dac_step`, and the `model` bench at the other corners) |
| DAC smallest step over 128 codes, 30 mismatch samples | 0.51 LSB | extracted, dac (row `dac_monotonic_samples`) |
| Comparator decision delay | 11.0 ns (16.6 ns at slow_cold) | extracted, comparator |
| Comparator offset sigma, 30 mismatch samples | 1.01 mV (0.10 mV at the channel input) | extracted, comparator_offset (row `comparator_sigma`) |
| Comparator latch clear by RST_N | Q low 1 us after RST_N falls | extracted, comparator (row `comparator_clear`) |
| Bias block VDDA current | 3.0 uA (4.0 uA with CSEN high, the vbp unit 1.00 to 1.50 uA) | extracted, `signoff sim signoff/giebra.toml bias --corner typical --at csen=0,1` |
| VOCM against VDDA/2 | -0.0003 mV | extracted, `signoff run signoff/bias.toml` (row `bias_vocm`) |
| R2/(R1 + 200 ohm) | 10.613 (10.618 slow_cold, 10.608 fast_hot) | extracted, `signoff run signoff/rc_network.toml` (row `ratio`) |

The comparator's decision noise has no transistor figure, since ngspice's devices are silent in a
transient and a .noise run of a regenerating latch means nothing. The model takes an assumed
0.3 mV at the output, which no run gives (doc/model.md). In the logic bench the channel's own
output noise, 0.88 mV over the model's band, outweighs it.

## Layout

Every analog leaf is drawn by a short klayout.db script of its own under `layout/` (`make layout`),
which reads each device's size from the leaf's netlist and places the kit's PCells one at a time,
with the wiring on fixed tracks and one spine a net. Each leaf's configuration runs DRC, LVS and
extraction with one row on the leaf alone, and every row of the channel simulates the five
extractions. `make kit-rules` measures LU.b and the wide-metal spacing rules on all five.

| Leaf | Matching | Size | Area | Wiring capacitance |
|---|---|---|---|---|
| `ota` | input wells as a common-centroid quad, loads interdigitated, dummies at the ends of every load, mirror and tail row | 178.4 x 396.0 um | 70,646 um2 | 3,876 fF |
| `rc_network` | R1 and R2 from one 51.35 um rppd segment, R1's three among R2's 32 about a shared centroid, dummy segments at the ends; Cf as four units a side, A B B A over B A A B, in a ring of 16 dummies | 161.9 x 152.2 um | 24,638 um2 | 951 fF |
| `trim_dac` | each bit's units point-symmetric about the array's centre, bit 0 and the half element at the centre, a ring of dummy units | 251.4 x 136.6 um | 34,326 um2 | 2,088 fF |
| `comparator` | mirror-symmetric halves, input pair A B B A / B A A B with dummies | 77.3 x 61.0 um | 4,714 um2 | 333 fF |
| `bias` | mirror units A B B A with dummies and the channel-select copy at the row's end, the VOCM strings as halves A B B A between dummy strings | 132.2 x 96.5 um | 12,766 um2 | 466 fF |

The five leaves take 147,090 um2, and the logic's core (100.8 x 102.06 um) another 10,288 um2, so
the channel comes to about 0.157 mm2 before its top-level wiring, which is not drawn. The OTA grew
from 57,488 um2 when its vbl loads were widened three times and its sense resistors doubled, each
drawn as two 600 kohm halves, for the dc gain when hot (note on the OTA's dc gain when hot). The sizes are printed by `make layout`, the areas and wiring capacitances are the
`area_um2` and `wiring_fF` figures of each leaf's configuration in the same `.ci/run`. Every N+ area lies within 13.6 um of a substrate tie.

Mismatch survives the extraction. Magic extracts each finger as a device of its own, and the
merge of the OTA's and the DAC's fingers keeps the whole area of the merged fingers in w and ng,
never in m, so the kit's Pelgrom terms still see each device's own area. The samples cannot be
matched one by one, because the extracted netlists draw their mismatch in another device order.

| Figure, 30 mismatch samples at typical | Leaves on schematic | Every leaf extracted |
|---|---|---|
| Comparator offset sigma (row `comparator_sigma`) | 1.30 mV | 1.01 mV |
| DAC smallest step, worst sample (row `dac_monotonic_samples`) | 0.56 LSB | 0.59 LSB |
| Offset after calibration, 10 samples at each of three corners (row `offset`) | -0.31 to 0.40 mV, sigma 0.20 | -0.37 to 0.39 mV, sigma 0.18 |
| Offset before calibration, the same samples | sigma 1.41 mV | sigma 1.18 mV |

The left column is a `signoff run signoff/giebra.toml` with only the OTA and the bias block drawn
and the other three leaves on their schematics, the right one the same command with every leaf
drawn. Both ran on the OTA and bias block before the wider loads and the channel-select copy. On
today's leaves, the run of the main figures reads 1.01 mV, 0.51 LSB, -0.36 to 0.32 mV with a
sigma of 0.19 mV, and 1.17 mV before calibration; its samples draw other values, since the bias
block has two more devices. The
drawn comparator's lower sigma is not explained by a run. Its decision nodes carry 32 to 38 fF of
wiring each, so it decides more slowly (11.0 ns at typical, against 4.6 ns for its schematic without wire
loads in `signoff sim signoff/giebra.toml comparator --schematic`) with more gain ahead of the
latch, which may be the cause.

![Drawn OTA core](plots/ota_layout.png)

![Drawn rc_network](plots/rc_network_layout.png)

![Drawn trim DAC](plots/trim_dac_layout.png)

![Drawn comparator](plots/comparator_layout.png)

![Drawn bias block](plots/bias_layout.png)

The layout pictures are drawn by `scripts/plot_layout.py` (`make layout-plots`).

The plots are drawn by `scripts/plot_datasheet.py` (`make plots`) from the data that the `ac`,
`channel`, `model` and `noise` benches and the model records write.
