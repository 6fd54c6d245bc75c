# Channel-select stage: noise study

The channel-select stage is a second-order low-pass of unity gain that follows today's first stage
(gain 10, 250 kHz) on a second OTA, so that the chain from the source to OUTS is a third-order
low-pass. This note chooses its structure from ngspice runs and sets two targets for the first
stage before the stage is built. Every figure below comes from `study/run.sh` at commit 4e629b4,
which ran the decks in `study/` through `signoff sim study/study.toml` (the decks are no longer in
the tree, see Runs), and each table names the run (the folder under
`build/study/` and the command in `study/run.sh`) that made it. The runs were made on revision 2's
first stage, before its OTA was changed for the dc gain when hot, and "today's" below means that
stage. The note on the first stage's noise in the channel-select mode gives the chosen chain on
the changed first stage.

## What was simulated

The first stage is today's channel, `giebra_analog` at the midscale code with a 200 ohm source on
each input and 2 pF on each output, as in the noise bench. The stage's input resistors hang on
OUTP and OUTN. The stage itself (`study/stage.spice`) contains:

- a Rauch network of rppd and cap_cmim (`study/rauch_network.spice`), R1s from the first stage's
  output to node A, R2s from A to the summing node, R3s and C2s from the opposite output, and C1s/2
  across the two A nodes;
- a second OTA, either the `ota` cell or the quarter-area copy described below, with the n-well
  diodes of its bulk-driven devices as in `giebra_core`;
- a second `trim_dac` held at 1000000 with the half element on XN, which gives the second OTA's XP
  and XN the DAC's standing current of about 1.25 uA a side (design review, DR25);
- 2 pF on each stage output.

The stage's OTA and DAC are biased from a second instance of the `bias` cell, fed by its own
2 uA, in place of the planned always-on copy of VBN. We did this because `giebra_analog` keeps
its bias lines inside, and a copy of it with the lines brought out would have been a second
netlist of the channel to keep in step. The second bias cell draws 3.0 uA at typical, which the
tables give apart from the stage's OTA and DAC, and the plan's copy is about 1 uA.

Each resistor is four rppd segments, so that its substrate capacitance is spread along it, and its
length comes from the typical 260 ohm/sq. Each capacitor is one square cap_cmim sized from
1.5 fF/um2 and 40 aF/um of edge. For a network with R1s = R2s = R3s = R, C1s/C2s = 9 gives Q = 1,
and C2s = 1/(2 pi f0 3 R) with f0 = 250 kHz. At 100 kohm that is C2s = 2.12 pF and C1s = 19.1 pF
(9.55 pF across the A nodes). The earlier plan's network (design review, DR23) is R = 430 kohm,
R2s = R/3, C1s 7.6 pF and C2s 0.9 pF.

Every drawn leaf is simulated from its extraction, as in every `signoff sim` run of the channel:
the first stage's five leaves and the stage's `ota`, `trim_dac` and `bias` instances. The Rauch
network is a schematic of kit devices. The quarter-area OTA has no layout, so it is simulated on
its schematic, and its n-wells are estimated (below). To see how much that matters we ran the
`ota` stage at 100 kohm once with every leaf on its schematic (run `rauch_schematic`). Its
stage share reads 2 to 3 % below the extracted run's (22.5 against 23.0 uVrms at typical, 34.8
against 35.7 at ss, 0.75 V, 85 C, wcs), so we add 3 % to the quarter-area stage's share where a
target is set from it.

## Candidates

| Candidate | OTA | Network | Runs |
|---|---|---|---|
| Rauch, Q = 1 | `ota` (extracted) | R = 100, 200, 300 and 430 kohm | `rauch` |
| Earlier plan | `ota` (extracted) | R = 430 kohm, R2s = R/3, C1s 7.6 pF, C2s 0.9 pF | `baseline` |
| Rauch, Q = 1, smaller input pair | `ota_quarter` (schematic) | R = 100, 150 and 200 kohm | `quarter` |
| The same, its CMFB at 14 times the area | `ota_quarter_cm` (schematic) | R = 100 kohm | `quarter_cm`, `loop_cm` |
| The same, f0 raised | `ota_quarter` (schematic) | R = 100 kohm, f0 = 265 and 280 kHz | `quarter_f0` |
| A stage with a gain of 2 | `ota` (extracted) | R3s = R2s = 100 kohm, R1s = 50 kohm, C1s/C2s = 16 | `gain2` |

`ota_quarter` (`study/ota_quarter.spice`) is the `ota` cell with each input half at W = 70 um and
L = 4 um (a quarter of the area at the same W/L and current) and Cc of 1.2 pF in place of 0.7 pF
(design review, DR30). Everything else is the `ota` cell's. Its input wells are estimated at
27.9 by 23.8 um, the drawn wells' margin round a quarter-size device. `ota_quarter_cm` also has
the common-mode sizing of DR31, the error amplifier's pair, its diodes and the CMFB shares at the
same W/L and 14 times the area (XME1 30/7.5 um, XMD1 60/22.4 um, XM3C 150/22.4 um).

A Tow-Thomas stage was not run. It needs two OTAs, so the channel-select mode would draw about
140 + 2 x 137 = 414 uA against its 300 uA.

## Results

The tables are printed by `python3 study/tables.py build/study` from the runs of `study/run.sh`.
Every row names its run. The drawn leaves are extracted in every run except `rauch_schematic`,
and `ota_quarter` and `ota_quarter_cm` are always schematics. Corner
names are those of the lock and of `crossings/corners.toml`: tt_85c is tt, 0.8 V, 85 C,
ss_85c_075_wcs and ff_85c_075_wcs are ss and ff at 0.75 V and 85 C with wcs passives, and
ff_85c_075 is ff at 0.75 V and 85 C with typical passives.

### The stage's noise gain (series source at the OTA's inputs / drain-driven)

| Candidate (run) | typical, 200 kHz | typical, 250 kHz | ss_85c_075_wcs, 200 kHz | ss_85c_075_wcs, 250 kHz | typical, 1 MHz |
|---|---|---|---|---|---|
| Rauch Q 1, R 100 k, ota (ng) | 4.16 / 6.30 | 4.27 / 7.01 | 4.21 / 6.64 | 3.67 / 6.27 | 1.33 / 3.87 |
| Rauch Q 1, R 100 k, quarter-area OTA (ng) | 4.01 / 4.43 | 4.04 / 4.58 | 4.03 / 4.51 | 3.49 / 4.02 | 1.25 / 1.82 |
| Rauch Q 1, R 200 k, ota (ng) | 4.44 / 9.61 | 4.57 / 11.06 | 4.46 / 10.15 | 3.81 / 9.69 | 1.30 / 6.25 |
| Rauch Q 1, R 200 k, quarter-area OTA (ng) | 4.16 / 5.12 | 4.19 / 5.41 | 4.16 / 5.25 | 3.58 / 4.74 | 1.26 / 2.42 |
| Rauch Q 1, R 300 k, ota (ng) | 4.82 / 13.63 | 4.94 / 15.80 | 4.77 / 14.18 | 3.94 / 13.27 | 1.23 / 8.07 |
| Rauch Q 1, R 300 k, quarter-area OTA (ng) | 4.37 / 5.99 | 4.40 / 6.43 | 4.35 / 6.16 | 3.69 / 5.58 | 1.27 / 3.00 |
| Rauch Q 1, R 430 k, ota (ng) | 5.53 / 20.14 | 5.51 / 22.85 | 5.24 / 20.01 | 4.08 / 17.75 | 1.13 / 9.54 |
| Rauch Q 1, R 430 k, quarter-area OTA (ng) | 4.78 / 7.46 | 4.76 / 8.04 | 4.67 / 7.58 | 3.86 / 6.80 | 1.29 / 3.71 |
| earlier plan, R 430 k, R3s = R/3, ota (ng_baseline) | 6.87 / 13.50 | 6.93 / 14.66 | 6.73 / 13.46 | 5.53 / 12.01 | 1.58 / 6.84 |

### Chain noise at the source, uVrms, with the stage's share sqrt(chain^2 - first^2) in brackets

| Candidate (run) | typical | slow_cold | fast_hot | tt_85c | ss_85c_075_wcs | ff_85c_075_wcs |
|---|---|---|---|---|---|---|
| Rauch Q 1, R 100 k, ota (rauch) | 56.4 (23.0) | 57.7 (28.8) | 59.5 (21.9) | 62.1 (27.0) | 67.1 (35.7) | 68.8 (38.0) |
| Rauch Q 1, R 100 k, ota (rauch_schematic) | 56.1 (22.5) | not run | not run | not run | 66.5 (34.8) | not run |
| Rauch Q 1, R 100 k, ota, gain 2 (gain2) | not run | not run | 57.2 (14.8) | 59.0 (18.7) | 62.2 (25.3) | not run |
| Rauch Q 1, R 100 k, quarter-area OTA (quarter) | 55.3 (20.0) | 55.7 (24.5) | 58.6 (19.3) | 60.5 (23.2) | 64.2 (29.9) | 65.4 (31.5) |
| Rauch Q 1, R 100 k, quarter-area OTA, CMFB x14 (quarter_cm) | 55.2 (19.9) | not run | not run | not run | 64.2 (29.8) | not run |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 265 kHz (quarter_f0) | 54.9 (19.0) | not run | 58.4 (18.7) | 60.1 (22.0) | 63.5 (28.3) | 64.6 (29.8) |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 280 kHz (quarter_f0) | 54.6 (18.1) | not run | 58.2 (18.1) | 59.7 (20.9) | 62.8 (26.8) | 63.9 (28.3) |
| Rauch Q 1, R 150 k, quarter-area OTA (quarter) | 55.9 (21.8) | 56.7 (26.7) | 59.1 (20.8) | 61.3 (25.1) | 65.5 (32.5) | 66.7 (34.2) |
| Rauch Q 1, R 200 k, ota (rauch) | 60.6 (31.9) | 64.0 (39.9) | 62.9 (29.9) | 67.3 (37.4) | 75.6 (49.8) | 78.1 (53.0) |
| Rauch Q 1, R 200 k, quarter-area OTA (quarter) | 56.7 (23.5) | 57.8 (28.9) | 59.7 (22.4) | 62.2 (27.2) | 66.9 (35.2) | 68.2 (36.9) |
| Rauch Q 1, R 300 k, ota (rauch) | 66.1 (41.3) | 72.2 (52.1) | 67.4 (38.5) | 74.1 (48.7) | 86.6 (65.3) | 90.0 (69.4) |
| Rauch Q 1, R 430 k, ota (rauch) | 75.1 (54.6) | 85.4 (69.2) | 74.8 (50.3) | 85.5 (64.6) | 104.2 (87.4) | 109.1 (92.8) |
| earlier plan, R 430 k, R3s = R/3, ota (baseline) | 66.7 (42.3) | 73.1 (53.2) | 67.6 (38.8) | 74.7 (49.5) | 87.3 (66.2) | 90.5 (70.0) |

| First stage alone, uVrms | typical | slow_cold | fast_hot | tt_85c | ss_85c_075_wcs | ff_85c_075_wcs |
|---|---|---|---|---|---|---|
| today's channel (quarter) | 51.5 | 50.1 | 55.4 | 56.0 | 56.9 | 57.3 |
| with Rauch Q 1, R 100 k, quarter-area OTA on it | 51.5 | 50.1 | 55.3 | 55.9 | 56.9 | 57.3 |

### Gain at 10 kHz from the source to OUTS, dB, and the first stage's loss under the stage's load

| Candidate (run) | typical | slow_cold | fast_hot | ff_85c_075 | chain corner, kHz, typical / slow_cold / fast_hot | rejection at 1 MHz, dB, worst corner run |
|---|---|---|---|---|---|---|
| Rauch Q 1, R 100 k, ota (rauch) | 20.17 (-0.10) | 20.34 (-0.05) | 18.98 (-0.49) | 18.97 (-0.44) | 255 / 211 / 313 | 30.6 |
| Rauch Q 1, R 100 k, ota (rauch_schematic) | 20.18 (-0.10) | not run | not run | not run | 256 / - / - | 35.7 |
| Rauch Q 1, R 100 k, ota, gain 2 (gain2) | not run | not run | 24.43 (-0.95) | not run | - / - / 315 | 31.0 |
| Rauch Q 1, R 100 k, quarter-area OTA (quarter) | 20.16 (-0.10) | 20.32 (-0.05) | 18.96 (-0.49) | 18.95 (-0.44) | 247 / 205 / 302 | 31.3 |
| Rauch Q 1, R 100 k, quarter-area OTA, CMFB x14 (quarter_cm) | 20.17 (-0.10) | not run | not run | not run | 247 / - / - | 36.5 |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 265 kHz (quarter_f0) | 20.16 (-0.10) | not run | 18.96 (-0.49) | not run | 257 / - / 315 | 30.4 |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 280 kHz (quarter_f0) | 20.15 (-0.10) | not run | 18.96 (-0.49) | not run | 267 / - / 327 | 29.4 |
| Rauch Q 1, R 150 k, quarter-area OTA (quarter) | 20.20 (-0.07) | 20.34 (-0.03) | 19.15 (-0.33) | 19.13 (-0.30) | 249 / 206 / 304 | 31.5 |
| Rauch Q 1, R 200 k, ota (rauch) | 20.23 (-0.05) | 20.37 (-0.03) | 19.27 (-0.25) | 19.23 (-0.23) | 263 / 216 / 319 | 31.4 |
| Rauch Q 1, R 200 k, quarter-area OTA (quarter) | 20.22 (-0.05) | 20.35 (-0.03) | 19.25 (-0.25) | 19.22 (-0.23) | 251 / 208 / 306 | 31.6 |
| Rauch Q 1, R 300 k, ota (rauch) | 20.26 (-0.04) | 20.38 (-0.02) | 19.36 (-0.17) | 19.32 (-0.15) | 269 / 221 / 323 | 32.6 |
| Rauch Q 1, R 430 k, ota (rauch) | 20.27 (-0.02) | 20.39 (-0.01) | 19.42 (-0.12) | 19.38 (-0.11) | 273 / 226 / 322 | 34.5 |
| earlier plan, R 430 k, R3s = R/3, ota (baseline) | 20.27 (-0.02) | 20.39 (-0.01) | 19.42 (-0.12) | 19.38 (-0.11) | 260 / 215 / 312 | 32.8 |

### The stage's loops and output common mode

| Candidate (run) | differential PM, deg, typical / slow_cold / fast_hot | common-mode PM, deg | OUTS common mode, V |
|---|---|---|---|
| Rauch Q 1, R 100 k, ota (loop) | 48.1 / 47.5 / 55.5 | 55.8 / 58.4 / 61.1 | 0.438 / 0.429 / 0.459 |
| Rauch Q 1, R 100 k, quarter-area OTA (loop) | 64.6 / 66.5 / 65.4 | 65.9 / 68.1 / 69.2 | 0.438 / 0.428 / 0.458 |
| Rauch Q 1, R 100 k, quarter-area OTA, CMFB x14 (loop_cm) | 63.8 / 65.8 /  | 9.2 / 10.2 /  | 0.446 / 0.438 /  |
| Rauch Q 1, R 200 k, ota (loop) | 65.5 / 65.0 / 72.1 | 55.8 / 58.4 / 59.8 | 0.438 / 0.429 / 0.459 |
| Rauch Q 1, R 200 k, quarter-area OTA (loop) | 72.1 / 73.5 / 72.9 | 66.5 / 68.9 / 68.9 | 0.438 / 0.428 / 0.458 |

### The stage's own offset at the source, its current and its capacitors

| Candidate (run) | stage offset, mV, 5 samples, typical / slow_cold | OUTS common mode over the samples, V | stage current, uA, typical (OTA and DAC copy + bias cell) | cap_cmim, um2 (network + Cc) |
|---|---|---|---|---|
| Rauch Q 1, R 100 k, ota (offset) | -0.309 to 0.447 / -0.299 to 0.445 | 0.378 to 0.446 / 0.367 to 0.438 | 137.0 + 3.0 | 9179 + 933 |
| Rauch Q 1, R 100 k, quarter-area OTA (offset) | -0.246 to 0.235 / -0.245 to 0.236 | 0.421 to 0.453 / 0.412 to 0.445 | 137.0 + 3.0 | 9179 + 1590 |
| Rauch Q 1, R 100 k, quarter-area OTA, CMFB x14 (offset) | -0.023 to 0.113 / -0.022 to 0.105 | 0.394 to 0.454 / 0.385 to 0.447 | 137.0 + 3.0 | 9179 + 1590 |

### First-stage targets that each candidate sets

Today's first OTA, A0 from the open-loop bench: fast_hot 114, ff_85c_075 110, slow_cold 888,
typical 497

| Candidate (run) | first-stage noise allowed for a 58 uVrms chain, tt_85c / ss_85c_075_wcs | A0 for 19.6 dB at fast_hot / ff_85c_075, both OTAs raised | the same, first OTA alone raised | chain gain at slow_cold, dB | A0, both raised, with the stage's gain set to put slow_cold at 20.4 dB |
|---|---|---|---|---|---|
| Rauch Q 1, R 100 k, ota (rauch) | 51.4 / 45.7 | 198 / 191 | 221 / 219 | 20.34 | 184 / 178 |
| Rauch Q 1, R 100 k, ota (rauch_schematic) | not run / 46.4 | not run / not run | not run / not run |  | not run / not run |
| Rauch Q 1, R 100 k, ota, gain 2 (gain2) | 54.9 / 52.2 | chain above 21.6 dB / not run | chain above 21.6 dB / not run |  |  / not run |
| Rauch Q 1, R 100 k, quarter-area OTA (quarter) | 53.2 / 49.7 | 200 / 194 | 227 / 225 | 20.32 | 183 / 177 |
| Rauch Q 1, R 100 k, quarter-area OTA, CMFB x14 (quarter_cm) | not run / 49.8 | not run / not run | not run / not run |  | not run / not run |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 265 kHz (quarter_f0) | 53.7 / 50.7 | 200 / not run | 227 / not run |  | not run / not run |
| Rauch Q 1, R 100 k, quarter-area OTA, f0 280 kHz (quarter_f0) | 54.1 / 51.4 | 200 / not run | 227 / not run |  | not run / not run |
| Rauch Q 1, R 150 k, quarter-area OTA (quarter) | 52.3 / 48.0 | 174 / 170 | 189 / 189 | 20.34 | 163 / 159 |
| Rauch Q 1, R 200 k, ota (rauch) | 44.4 / 29.7 | 159 / 157 | 168 / 168 | 20.37 | 153 / 151 |
| Rauch Q 1, R 200 k, quarter-area OTA (quarter) | 51.2 / 46.1 | 161 / 159 | 171 / 172 | 20.35 | 152 / 150 |
| Rauch Q 1, R 300 k, ota (rauch) | 31.6 / none | 145 / 145 | 151 / 153 | 20.38 | 142 / 141 |
| Rauch Q 1, R 430 k, ota (rauch) | none / none | 137 / 138 | 141 / 143 | 20.39 | 135 / 136 |
| earlier plan, R 430 k, R3s = R/3, ota (baseline) | 30.3 / none | 138 / 138 | 141 / 144 | 20.39 | 135 / 136 |

## Reading the results

The stage's noise at the channel input is set by its OTA's noise gain near f0 and by its
resistors, and both fall with the impedance. The noise-gain table shows why the smaller pair
helps. Driven at the OTA's drains, which keeps the OTA's input capacitance on the network's side
as the devices' own noise sees it, the `ota` cell's stage reaches 6.3 to 7.0 at 200 to 250 kHz at
100 kohm and 20 to 23 at 430 kohm, while the quarter-area OTA's stages stay at 4.4 to 8.1. The
series source that the review asked for (a differential source between the summing nodes and the
OTA's inputs) reads much lower for the `ota` cell, 4.2 to 5.5. With that source the OTA holds its
own input pins still, so its input capacitance carries almost no current and drops out of the
figure. For the earlier plan it gives 6.9, the review's figure with no input capacitance at all
(DR29, 5.8 to 6.1), while the drain-driven figure gives 13.5 to 14.7, close to the review's 11.9
to 13.6 with the full 5.69 pF. We therefore read the drain-driven figure as the stage's noise
gain, and the chain's .noise, which uses the devices' own noise sources, as the figure that counts.

The chain's noise confirms the order. With today's first stage the `ota` cell's stage adds 22 to
38 uVrms at 100 kohm and 50 to 93 at 430 kohm, and the earlier plan adds 39 to 70, so the chain
reads 75 and 87 uVrms at the two hot rows with it. Our figures for the earlier plan are above DR23's
(32.3, 37.6 and 31.6 uVrms at the three corners, 43.8 at ss, 0.75 V, 85 C, wcs). That deck is
not in the project, so we could not find where the two setups differ. The quarter-area OTA at
100 kohm adds 20.0 uVrms at typical, 23.2 at tt, 0.8 V, 85 C and 29.9 at ss, 0.75 V, 85 C, wcs.
Its common-mode sizing barely changes that (29.8 with the CMFB at 14 times the area). At the hot
wcs row about two thirds of the stage's output noise comes from its OTA and a third from its
resistors (run `breakdown`).

Referred to the source, the stage's noise near 250 kHz is divided by both stages' response,
which is already falling there at the wcs corners (the chain's corner is 205 kHz at slow_cold).
That is why the hot wcs rows cost the most. Raising the stage's f0 lowers the share by 1.6 uVrms
at 265 kHz and 3.1 uVrms at 280 kHz at ss, 0.75 V, 85 C, wcs, but the chain's rejection at 1 MHz
then falls to 30.4 and 29.4 dB against the 30 dB that the mode's budget asks for, and the corner
at fast_hot rises to 315 and 327 kHz.

The load on the first stage works the other way. Each 100 kohm input resistor takes 0.49 dB off
the first stage's gain at fast_hot (0.44 dB at ff, 0.75 V, 85 C), and the second OTA, whose dc
noise gain is 2, takes another 0.2 dB. The chain's gain then reads 18.96 dB at fast_hot and 18.95
dB at ff, 0.75 V, 85 C against 19.4 dB, while slow_cold stays at 20.32 dB. Only a raised dc gain
of the OTA closes that (target (b) below), and the higher the impedance, the smaller the raise.

The `ota` cell cannot carry a 100 kohm stage. Its differential phase margin there is 48.1, 47.5
and 55.5 degrees at typical, slow_cold and fast_hot, because C2s is 2.1 pF against the OTA's input
capacitance and the feedback factor is high (DR30). At 200 kohm it has 65 to 72 degrees, but its
noise is then 37.4 and 49.8 uVrms at the hot rows. The quarter-area OTA with its 1.2 pF Cc has
64.6, 66.5 and 65.4 degrees at 100 kohm and a common-mode margin of 65.9 to 69.2 degrees.

The common-mode sizing of DR31 does not work as it stands. With the error amplifier and the CMFB
shares at 14 times the area, the CMFB line's gate capacitance grows 14 times against the same
diode, and the stage's common-mode phase margin falls to 9.2 and 10.2 degrees at typical and
slow_cold (run `loop_cm`). Without it the OUTS common mode sits 38, 53 and 8 mV above VDDA/2 at
typical, slow_cold and fast_hot, as DR31 found, so the stage's common-mode loop still needs its own
design (a smaller area factor with compensation of the CMFB line, and the standing current set to
centre it). Neither changes the differential noise.

A stage that carries gain is quiet, but it breaks the chain's gain. With a gain of 2 and the first
stage kept at 20 dB, the stage adds 14.8, 18.7 and 25.3 uVrms at fast_hot and the two hot rows,
but the chain sits near 26 dB against 20.0 ± 0.6 dB. With the first stage's gain fixed, the
stage's gain can only move the chain inside the window. The chain spans 20.32 dB at slow_cold to
18.96 dB at fast_hot, so the most the stage may add is the 0.08 dB that takes slow_cold to 20.4 dB,
which helps target (b) a little and the noise not at all.

## Chosen stage and the first stage's targets

We choose the Rauch stage with Q = 1 at 100 kohm on the quarter-area OTA: R1s = R2s = R3s =
100 kohm, C1s 19.1 pF (9.55 pF across the A nodes), C2s 2.12 pF and f0 = 250 kHz, on `ota_quarter`
with its 1.2 pF Cc. It is the quietest stage that keeps unity gain, it is the only one at 100 kohm
with the phase margin, and its network's capacitors take 9,180 um2 of cap_cmim (the OTA's Cc
another 1,590 um2). Its common-mode loop keeps the `ota` cell's sizing until the stage's own
common-mode design is done (above).

Its predicted figures with today's first stage, from runs `quarter`, `ng`, `loop` and `offset`,
with the quarter-area OTA on its schematic and everything else extracted:

| Figure | typical | slow_cold | fast_hot | tt, 0.8 V, 85 C | ss, 0.75 V, 85 C, wcs | ff, 0.75 V, 85 C, wcs | ff, 0.75 V, 85 C |
|---|---|---|---|---|---|---|---|
| stage's share at the source, uVrms | 20.0 | 24.5 | 19.3 | 23.2 | 29.9 | 31.5 | |
| the same plus 3 % for the extraction | 20.6 | 25.2 | 19.9 | 23.9 | 30.8 | 32.4 | |
| chain noise with today's first stage, uVrms | 55.3 | 55.7 | 58.6 | 60.5 | 64.2 | 65.4 | |
| chain gain at 10 kHz with today's OTA, dB | 20.16 | 20.32 | 18.96 | | | | 18.95 |
| first stage's gain loss under the stage, dB | 0.10 | 0.05 | 0.49 | | | | 0.44 |
| chain -3 dB corner, kHz | 247 | 205 | 302 | | 202 | | |
| noise gain at 200 / 250 kHz (drain-driven) | 4.43 / 4.58 | | | | 4.51 / 4.02 | | |
| differential / common-mode phase margin, deg | 64.6 / 65.9 | 66.5 / 68.1 | 65.4 / 69.2 | | | | |
| OUTS common mode, V | 0.438 | 0.428 | 0.458 | | | | |

The stage draws 137.0 uA at typical (its OTA and its DAC copy) and the stand-in bias cell 3.0 uA,
so the channel-select mode draws about 140 + 137 + 1 = 278 uA with the planned 1 uA bias copy,
before any rise of the first stage's current. On 5 mismatch samples (seed 17) the stage's own
offset at the source, what it adds at OUTS beyond its dc gain times the first stage's output
offset, over the chain's gain, stays within -0.25 to +0.24 mV at typical and slow_cold, against the
2 mV of row 3. The OUTS common mode spreads over 0.421 to 0.453 V at typical and 0.412 to 0.445 V
at slow_cold on the same samples.

### Target (a): the first stage's own noise in the channel-select mode

The chain is held to 58 uVrms, 2 uVrms (about 7 % of the noise power) under the 60 uVrms of
row 5, because the stage's figures come from a schematic OTA and a stand-in bias. With the stage's
share plus 3 %, the first stage's own noise in the channel-select mode must be at most:

| Row | stage's share, uVrms | first stage, at most, uVrms | today's first stage, uVrms |
|---|---|---|---|
| tt, 0.8 V, 85 C | 23.9 | 52.8 | 56.0 |
| ss, 0.75 V, 85 C, wcs | 30.8 | 49.1 | 56.9 |
| ff, 0.75 V, 85 C, wcs (crossing) | 32.4 | 48.1 | 57.3 |

So the target is 52.8 uVrms at tt, 0.8 V, 85 C and 49.1 uVrms at ss, 0.75 V, 85 C, wcs, below the
review's estimate of about 53. With the review's estimate that about 82 % of the first stage's hot
noise power scales as one over its tail current (DR33), 49.1 uVrms at ss, 0.75 V, 85 C, wcs needs
the VBP line about 45 % higher with CSEN high. That line carries about 73 uA (tail 60, CMFB tail 8,
load line 2, DAC 3), so the first stage would draw about 33 uA more and the mode about 311 uA,
above its 300 uA. At exactly 60 uVrms, with no margin, the first stage may keep 51.5 uVrms, which
needs the line about 28 % higher and puts the mode at about 299 uA. So no candidate holds the
chain at 58 uVrms within 300 uA on this estimate, and the best one (this stage) reaches 60 uVrms
at the hot wcs row only with no margin. The current rise itself was not simulated here.

Two levers remain within the study's reach. Raising the stage's f0 to 265 kHz takes 1.6 uVrms off
its share at ss, 0.75 V, 85 C, wcs (the first stage may then keep about 50.1 uVrms for a 58 uVrms
chain) but leaves only 0.4 dB of margin on the rejection at 1 MHz. A stage OTA with less current in
its second stage would free current for the first stage's tail, and was not studied.

### Target (b): the first OTA's dc gain

The first stage's gain follows K/(1 + N/A) with N = 1 + R2/(R1 + 200 ohm) = 11.6, and the stage's
own dc gain 1/(1 + 2/A). Each OTA's A is today's open-loop A0 (run `a0`: 114 at fast_hot, 110 at
ff, 0.75 V, 85 C, as `benches/ota_open_loop.sp` prints dc_gain_db at 10 Hz) scaled by the load that
each run shows (the first stage's gain loss and the stage's own loss at 10 kHz). `study/tables.py`
solves for the A0 that takes the chain to 19.6 dB, 0.2 dB above the limit:

| A0, linear | fast_hot | ff, 0.75 V, 85 C |
|---|---|---|
| today | 114 | 110 |
| both OTAs raised by the same factor (the stage's OTA is a copy of the same design) | 200 | 194 |
| only the first OTA raised | 227 | 225 |
| both raised, the stage's gain 0.08 dB above one so that slow_cold sits at 20.4 dB | 183 | 177 |

The target is therefore A0 of at least 200 at fast_hot and 194 at ff, 0.75 V, 85 C (46.0 and
45.8 dB), about 75 % above today's rather than the 25 % that DR32 estimated for a 430 kohm stage.
At the other end the chain reads 20.32 dB at slow_cold with today's OTA, and the first stage's
finite-gain loss there is only about 0.11 dB, so a raise of the same factor at slow_cold keeps it
near 20.4 dB, 0.2 dB from the limit, provided the first stage does not latch. A 150 kohm stage asks
for 174 and 170 but lowers target (a) to 48.0 uVrms at ss, 0.75 V, 85 C, wcs, and a 200 kohm stage
161 and 159 against 46.1 uVrms. The formula is fitted to the runs, and no run with a raised A0 was
made.

## Runs

Every figure above was made at commit 4e629b4 by `make study` (`study/run.sh`), three ngspice
runs at a time, into `build/study/NAME` with its log in `build/study/NAME.log`, in about an hour,
and `python3 study/tables.py build/study` printed the tables from those logs. The study's decks,
its configuration and its table script were removed once the stage was built as `ota_cs`,
`cs_network` and `bias_cs`, so that no netlist of the stage lives twice; `git show
4e629b4:study/run.sh` gives them back. Each line of `study/run.sh` was one `signoff sim
study/study.toml` command, for example the chosen stage's chain at every corner:

    signoff sim study/study.toml chain --corner typical,slow_cold,fast_hot,tt_85c,ss_85c_075_wcs,ff_85c_075_wcs,ff_85c_075 --at quarter=1 --at rs=100e3,150e3,200e3 --out build/study/quarter -j 3

What was not run:

- a Tow-Thomas stage, which needs two OTAs (about 414 uA in the mode against 300 uA);
- the first stage with more tail current with CSEN high, which was built after this study. Target
  (a) gives the noise that it must reach, and its current above is estimated from DR33. The
  built mode's figures are in the note on the first stage's noise in the channel-select mode;
- any run with a raised A0. Target (b) comes from the formula above, fitted to the runs;
- the quarter-area OTA's layout and extraction. Its wells are estimated, and its figures carry
  the 3 % that the `ota` cell's schematic run read low;
- the planned bias copy and CSEN switches. A second `bias` cell stands in, and its noise and its
  3.0 uA are those of the whole cell;
- the noise of the f0 and CMFB variants and of the gain-2 stage at slow_cold, and the gain-2
  stage's gain at typical, slow_cold and ff, 0.75 V, 85 C;
- phase margins other than at 100 and 200 kohm, and any at the hot rows; the CMFB variant's
  margin at fast_hot;
- offsets at fast_hot and on more than 5 samples;
- the stage's THD, its settling after CSEN, its parked current and the calibration with the stage
  present, which belong to the stage's own build step;
- an eighth-area input pair, which DR29 puts only 0.3 uVrms below a quarter.

On the samples the CMFB at 14 times the area did not narrow the OUTS common mode (0.394 to
0.454 V at typical against 0.421 to 0.453 V without it), so the cause of DR31's spread is not yet
clear from 5 samples.

## The stage as built

The stage was built as chosen, on 100 kohm, in `cells/cs_network.spice` (written by
`cells/gen_cs_network.py`), `cells/ota_cs.spice` and `cells/bias_cs.spice`. R1s = R2s = 100 kohm
and R3s = 105.6 kohm are 18, 18 and 19 units of one 5.556 kohm rppd segment, so the stage gains
1.056 and centres the chain's gain. C1s is 9 cap_cmim units of 1.06 pF across the A nodes and C2s
2 units a side. `ota_cs` has the quarter-area pair, 1.5 pF of Cc, a second stage of 22 uA a side
and a common-mode loop of its own (note on `ota_cs`). The bias copy is 1 uA that is always on,
in place of the study's second `bias` cell. In the clean-clone CI run at commit d3ac090, with the
first stage extracted and the stage on its schematic, the chain reads 52.5, 53.4 and 54.7 uVrms
at the three corners, 57.2 at tt, 0.8 V, 85 C and 61.1 at ss, 0.75 V, 85 C, wcs (open), its gain
19.72 to 20.53 dB (19.61 at ff, 0.75 V, 85 C), its corner 201.7 to 296.8 kHz and its rejection
at 1 MHz 31.6 dB at worst, and the mode draws 298.8 uA at typical.
