# Giebra

Giebra is a 0.8 V fully differential analog baseband channel for the I or Q path of a low-power
receiver on IHP SG13G2. It gives 20 dB of gain with a first-order 250 kHz low-pass, built as an
active-RC stage around a bulk-driven two-stage Miller OTA. At start-up a successive-approximation
loop trims the OTA's offset with a 7-bit current DAC, reading the outputs with a StrongARM
comparator, so the signal path never switches.

```
           R1                     R2 || Cf
 INP ---/\/\/---+--------------/\/\/--------+
                |     +---------------+     |
                +-----| -           + |-----+------- OUTN --+----> cs_network --> ota_cs ---> OUTSP
                      |  ota + CMFB   |                     |      (Rauch, Q = 1)   ^         OUTSN
                +-----| +           - |-----+------- OUTP --+                       |
                |     +-------^-------+     |               |                    bias_cs
 INN ---/\/\/---+--------------/\/\/--------+               v                       ^
           R1                 |   R2 || Cf              comparator                  |
                              |                             | cmp                   | CSEN_ON
                          trim_dac <--- TRIM[6:0], HALF --- sar_cal ----------------+
                              ^                             |   ^
   IBIAS (2 uA) --> bias -----+--> tail, loads, CMFB        |   CLK, RST_N, CSEN -> DONE
                     ^                                      |
                     +-------------- BOOST -----------------+
```

## Results

`signoff run signoff/giebra.toml` ends in SIGNOFF OPEN: every row of the specification is met,
with the model, the logic's bench, its reset test, its stock flow and all four planted faults,
and the only rows open are five of our own that `signoff/pending` lists (below). The figures
below come from that run in `.ci/run` in a clean clone with nothing beside it and an empty HOME
(40 min 10 s for the whole of CI on 8 cores, over the 30 minutes that CI should stay within; see
below), which leaves them in `build/signoff/giebra/spec/table.md`. The first stage's rows are
**extracted**: every analog leaf of the first stage is drawn (`layout/`) and every row simulates
Magic's extraction of all five (the OTA's and the DAC's with their parallel fingers merged).
What stays estimated is the wiring between the leaves, the kit's standard cells that buffer the
logic, the diodes of the n-wells on signal nodes, which Magic's IHP extraction does not give
(note on the well diodes), and the channel-select stage, which is not drawn yet and runs on its
schematic. signoff's table still calls these rows "met on the schematic", because the decks hold
those parts. Offsets are at the source, referred through each run's own gain. Every row of the
specification is taken with CSEN low and the stage parked on OUTP and OUTN.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 10 kHz | 19.4 to 20.6 dB | 20.29 | 20.38 | 19.92 | ac |
| -3 dB corner | 180 to 340 kHz | 242.3 | 203.7 | 285.3 | ac |
| Offset after calibration, 10 mismatch samples | within ±2.0 mV | -0.27 to 0.32 | -0.27 to 0.36 | -0.33 to 0.27 | calibration |
| THD at 400 mVppd out, 20 kHz | at most -40 dB | -82.4 | -84.2 | -76.0 | thd |
| Input noise, 1 Hz to 250 kHz | at most 60 uVrms | 52.9 | 51.3 | 56.6 | noise |
| VDDA current after calibration | at most 150 uA | 141.3 | | | calibration |
| Differential phase margin | at least 55 deg | 67.5 | 66.0 | 73.3 | loop |
| Common-mode phase margin | at least 45 deg | 64.4 | 66.0 | 62.7 | loop |
| PSRR at 100 kHz, 10 mismatch samples (stretch) | at least 40 dB | 60.1 worst | | | psrr |
| Whole channel from power-up, 10 kHz tone gain | 19.4 to 20.6 dB | 20.29 | 20.38 | 19.92 | channel |
| Model's corner against the transistors' (model) | at most 5 % | 0.97 | 0.31 | 4.35 | model |
| Failed checks of the logic bench around the model | 0 | 0 of 368 | | | logic |
| Unknown outputs during and after reset (Icarus) | 0 | 0 | | | reset |
| Routing and antenna violations of the stock flow | 0 | 0 | | | flow |
| Worst slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.445 and 0.187 (hold) | | | flow |

The parked stage's input network loads the first stage: its corner at fast_hot is 285.3 kHz
against 304.1 kHz without the stage, and the model's OTA bench now carries the parked stage so
that the model follows (note on the model and the parked stage).

Rows of our own, in the same run:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Noise at tt, 0.8 V, 85 C | at most 60 uVrms | 57.3 | noise |
| Noise at ss, 0.75 V, 85 C, wcs passives | at most 60 uVrms | 58.3 | noise |
| Gain on 10 mismatch samples at slow_cold | 19.4 to 20.6 dB | 20.35 to 20.39 | ac |
| Offset after calibration, ±30 mV injected, every corner | within ±2.0 mV | -0.29 to 0.27 | calibration |
| DAC step, code 63 to 64, output offset over 10, typical | 0.57 to 0.69 mV | 0.627 | dac_step |
| DAC smallest step, 30 mismatch samples | above 0 | 0.51 LSB | dac |
| Comparator offset, sigma of 30 samples | at most 3 mV | 1.01 | comparator_offset |
| Comparator decisions at ±5 and ±1 mV, and the latch clear by RST_N | no error | 0 and 0 | comparator |
| THD bench output swing | 396 to 404 mVppd | 399.8 to 399.9 | thd |
| Offset, VDDD 90 us before VDDA | within ±2.0 mV | 0.15 | supply_order |
| Model's noise against the noise deck's (model) | at most 10 % | 0.99 to 1.46 | model |
| Model's gain at 10 kHz (model) | 19.4 to 20.6 dB | 19.92 to 20.38 | model |
| OTA dc gain, channel loads, CSEN high, fast_hot | at least 200 | 141.7, open | ota_open_loop |
| The same at ff, 0.75 V, 85 C | at least 194 | 132.5, open | ota_open_loop |
| Noise with CSEN high at tt, 0.8 V, 85 C | at most 52.8 uVrms | 52.1 | noise |
| Noise with CSEN high at ss, 0.75 V, 85 C, wcs passives | at most 49.1 uVrms | 53.2, open | noise |
| Offset at OUT 9 to 12 us after CSEN rises, 10 samples a corner | within ±2.0 mV | -0.52 to 0.48 | calibration |

The last five are the first stage's targets for the channel-select mode from the noise study
(note on the channel-select noise study): the three marked open are missed after three recorded
attempts each. The channel-select stage's own rows, on its schematic:

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Chain gain at 10 kHz, source to OUTS | 19.4 to 20.6 dB | 20.38 | 20.53 | 19.72 (19.61 at ff, 0.75 V, 85 C) | ac |
| Chain -3 dB corner | 180 to 340 kHz | 242.9 | 201.7 | 296.8 | ac |
| Rejection at 1 MHz against 10 kHz | at least 30 dB | 36.7 | 41.5 | 31.6 | ac |
| Chain noise, 1 Hz to 250 kHz, at the source | at most 60 uVrms | 52.5 (57.2 at 85 C) | 53.4 (61.1 at ss, 0.75 V, 85 C, wcs, open) | 54.7 | noise |
| VDDA current, CSEN high | at most 300 uA | 298.8 | | | calibration |
| OUTS common mode less VDDA/2, 10 samples | within ±50 mV | -22.7 to 5.5 | -19.8 to 7.8 | -22.3 to 6.1 | calibration |
| Stage's phase margins, differential and common mode | at least 55 and 45 deg | 66.0, 55.7 | 67.9, 58.4 | 66.3, 52.5 | loop_select |
| THD at OUTS, 400 mVppd, 20 kHz | at most -40 dB | -77.2 | -78.9 | -69.0 | thd |
| Offset at OUTS 9 to 12 us after CSEN rises, 10 samples | within ±2.0 mV | -0.47 to 1.03 | -0.42 to 0.41 | -0.56 to 0.92 | calibration |
| Offset at OUTS, ±30 mV injected, CSEN high from the reset | within ±2.0 mV | 0.27 to 0.31 | -0.08 to -0.06 | -0.27 to 0.22 | calibration |
| Code change from DONE to 12 us after CSEN rises, 10 samples | 0 | 0 | 0 | 0 | calibration |
| Offset at OUTS, ±30 mV injected, CSEN rising before the bit-0 strobe | within ±2.0 mV | -3.12 and 3.60, open | | | calibration |

The four planted faults are caught: Cf drawn at the Miller capacitor's size fails the corner
row, R1's segments drawn 10 um short fail `model_gain` (both redraw the layout from the patched
netlist), a strobe one cycle early fails the logic bench, and the stage's C1s typed at C2s's
size fails the chain's rejection.

Each leaf has a configuration of its own, which runs DRC, LVS and extraction of the drawn leaf and
one row on it alone, and each ends in SIGNOFF PASS in the same `.ci/run`:

| Configuration | Row | Limit | Figure | Area |
|---|---|---|---|---|
| `signoff/ota.toml` | open-loop gain-bandwidth, channel loads | at least 10 MHz | 11.69, 11.27, 11.05 | 70,646 um2 |
| `signoff/rc_network.toml` | R2/(R1 + 200 ohm) at dc | 10.565 to 10.661, 0.5 % of the schematic's | 10.608 to 10.618 | 24,638 um2 |
| `signoff/trim_dac.toml` | smallest step over 128 codes | above 0 | 0.9997 LSB | 34,326 um2 |
| `signoff/comparator.toml` | wrong decisions at ±5 and ±1 mV | 0 | 0 | 4,714 um2 |
| `signoff/bias.toml` | VOCM against VDDA/2 | within ±5 mV | -0.0003 mV | 12,766 um2 |

The OTA's and rc_network's configurations carry the layout faults: the input array wired to one
side (caught by LVS), and one R2 segment a side drawn 15.35 um long instead of 51.35 um (caught by
LVS and by the ratio row). `make kit-rules` measures two kit rules on all five GDS files (LU.b,
worst 13.6 um against 20 in the OTA, and the wide-metal spacing rules, no violation).

`signoff/pending`, which CI prints, keeps eight items, so `signoff run signoff/giebra.toml`
ends in SIGNOFF OPEN. Three are the first stage's targets for the channel-select mode from the
noise study, each missed after three recorded attempts: the OTA's dc gain with CSEN high (141.7
at fast_hot and 132.5 at ff, 0.75 V, 85 C, against 200 and 194) and the first stage's noise with
CSEN high at ss, 0.75 V, 85 C, wcs (53.2 uVrms against 49.1). Two are the stage's: the chain's
noise at that row (61.1 uVrms against 60, note on the chain's noise with CSEN high) and the
offset with ±30 mV injected and CSEN rising during the search (3.6 mV, note on CSEN rising
during the search). The stage's three leaves have no layout yet. The other two are the OTA's
gain-bandwidth at the hot crossings, 9.24 MHz at worst against the plan's 10 MHz though the
channel's corner holds there, and a gap in the kit's DRC deck that `make kit-rules` covers.

CI took 40 min 10 s against 30 minutes. The calibration bench runs 45 transients of 79 us (10
mismatch samples at each corner and 15 runs with injected offsets and CSEN timings), and with
the parked stage's 110 rppd segments in every run they took about 10,600 s of run time in all,
eight runs at a time; the three channel runs took about 710 s each. Shortening the calibration run from
87 to 79 us, its in-search row to one CSEN time and the channel run from 320 to 290 us did not
bring CI back under 30 minutes.
`doc/datasheet.md` gives every figure as min, typ and max with its source, and the model against the transistors; `doc/crossings.md` the benches
at the crossings of the specification's ranges; `doc/records/` the long records on the model.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | | 0.75 to 0.9 V, 1.08 to 1.32 V, ground and substrate |
| INP, INN | input | VDDA | signal, 0.4 V common mode from a 200 ohm source each |
| OUTP, OUTN | output | VDDA | 400 mVpp differential full scale, common mode VDDA/2, 2 pF each |
| OUTSP, OUTSN | output | VDDA | the channel-select stage's outputs, valid while CSEN and DONE are high, 2 pF each |
| IBIAS | input | VDDA | 2 uA into a diode-connected NMOS |
| CLK | input | VDDD | 1 MHz calibration clock, running during reset |
| RST_N | input | VDDD | asynchronous reset; calibration starts on its release |
| CSEN | input | VDDD | channel-select mode: raises the first stage's bias by half and powers the stage; read at the release, followed from DONE on |
| DONE | output | VDDD | high once the trim code is final |
| TRIM6 to TRIM0 | output | VDDD | final trim code, for test (the half element follows DONE and has no pin) |

RST_N must stay low until VDDA, VDDD, IBIAS and the input common mode are all valid, and for at
least 10 us after that. Released earlier, the search runs on outputs that are not yet alive,
ends at a wrong code and still raises DONE. Both supply orders are simulated with this timing
(`channel` and `supply_order` benches). The inputs must carry no differential signal from the
release until DONE, about 36 us later.

## Operation

R1 (39.8 kohm, three segments of one rppd unit) and R2 (424.4 kohm, 32 of the same segment, 6 %
above ten times R1 plus the source, for the OTA's finite loop gain) set the gain, and Cf
(1.35 pF, four cap_cmim units a side) the corner. After RST_N rises, `sar_cal` holds the
code at 1000000 for 8 clock cycles, then decides bits 6 to 0 in steps of four cycles. The
comparator is strobed in the second half of each step's last cycle and read on the rising edge
that ends the step, while its NOR latch holds the decision. A code above midscale steers net DAC
current so that OUTP - OUTN falls, and a step keeps its bit when OUTP is above OUTN. DONE rises
on the 36th rising edge after the release and the code is held.

The search therefore stops on the last code that leaves OUTP above OUTN, with a residual between
zero and one step. To centre it, the DAC has a half-weight element (two units in series, half a
unit's current) with its own switch pair. It draws its current all the time and sits on XN during
the search. `sar_cal`'s HALF output rises with DONE and moves it to XP, which lowers OUTP - OUTN by
half a step, so the final residual lies within half a step either way. One step moves the output by
6.3 mV at typical, 0.61 mV at the source through the channel's gain (`dac_step` bench and
`make model-trim`). DONE
rises even when the offset is out of range, so a final code of 0 or 127 may mean an offset only
partly trimmed (the datasheet, section Calibration, gives the range). In ngspice the logic's d_cosim
input vector is {csen, cmp, rst_n, clk} and its output vector twelve bits wide,
{boost, csen_on, done, strobe, half, trim[6:0]}.

The OTA's input pair is bulk-driven, with gates at VSS. Each side is two halves in n-wells of
their own, drawn as a common-centroid quad. Its first-stage loads are split between a line copied
from the tail's own bias line and the CMFB line, the diode output of a bulk-driven
five-transistor error amplifier. The vbl loads are wide enough to stay saturated at the 0.2 V of
drain that the second stage's gate leaves them when hot, and a small cross-coupled NMOS pair
cancels most of the first stage's output conductance, so the OTA's open-loop gain at dc is 176
at fast_hot and 822 at slow_cold, and the channel's loop gain 15 and 71. The NMOS common-source
second stage has PMOS loads on a bias line of their own.

The channel-select mode adds a second-order low-pass behind the first stage. CSEN switches a
third copy of VBN into the VBP diode of the bias block, so every vbp current of the first stage
(tail, load line, CMFB tail and DAC units) rises by half, which takes its noise at the hot rows
from 57 and 58 to 52 and 53 uVrms. `sar_cal` reads CSEN at the first clock edge after the
release and holds this boost at that level through the search, so the trim is found at the
current that the first stage will run on, and from DONE on the boost follows CSEN. The stage
is a Rauch (multiple-feedback) low-pass with Q = 1 and f0 near 244 kHz: R1s = R2s = 100 kohm
and R3s = 105.6 kohm of one rppd segment (18, 18 and 19 units, a gain of 1.056 that centres the
chain's gain over the corners), C1s of 9.54 pF across the two A nodes and C2s of 2.12 pF a side,
around `ota_cs`, a copy of the OTA with a quarter of its input area, a 1.5 pF Cc, a second stage
of 22 uA a side and a common-mode loop of its own. Its bias `bias_cs` copies VBN with 1 uA that is always on and
switches the rest on with CSEN_ON (CSEN once DONE is high), so the stage waits for DONE. Parked,
its input network stays on OUTP and OUTN, and every row of the specification is taken with it
there and CSEN low. `doc/notes/channel-select-noise-study.md` chose the stage.

`doc/design_review.rst` keeps the review findings and the runs that cover them, and `doc/notes/`
one note per design failure.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias`, `ota`, `trim_dac` (generated by `cells/gen_trim_dac.py`), `comparator`, `rc_network` (generated by `cells/gen_rc_network.py`), the channel-select stage's `ota_cs`, `cs_network` (generated by `cells/gen_cs_network.py`) and `bias_cs`; `giebra_analog` and the channel top `giebra` |
| `rtl/` | `sar_cal.sv` and its d_cosim wrapper |
| `model/` | `giebra_model.sv`, the real-number model of the channel and comparator, its response bench, and the record benches under `records/` (doc/model.md) |
| `layout/` | one script a leaf (`ota.py`, `rc_network.py`, `trim_dac.py`, `comparator.py`, `bias.py`), each drawing from the sizes in its netlist, and `draw.py`, the drawing helpers that they share |
| `benches/` | one plain ngspice deck per row, `thd.py`, the hand-run `pair` and `noise_breakdown` decks, and the logic's command benches `reset.py` and `logic.py` with their Icarus testbenches |
| `signoff/` | the sign-off configurations (`giebra.toml` for the channel, one for each drawn leaf), the locked limits and the pending list |
| `crossings/` | the crossings' corners, for `make crossings` only |
| `flow/` | the ORFS configuration and constraints of `sar_cal`, `run.sh`, its OpenSTA script and report reader |
| `scripts/` | the model bench, the model's records, the kit-rule check, the finger merge of the extraction, the crossing run and the plots |
| `tests/` | the logic's Icarus bench, the search test on a stand-in core, tests of the measurements, the comparator offset bench, the kit-rule check, the finger merge and the flow's report reader, planted faults |
| `doc/` | datasheet and its plots (drawn by `scripts/plot_datasheet.py` and `scripts/plot_layout.py`), the model, design review, crossings, the model's records, one note per design failure |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, KLayout with
its Python module (`$PYTHON_EXE`), Python 3, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`,
OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) with its Yosys and OpenROAD, and
`signoff`, the sign-off command that judges every row against the specification's limits. Only a
run whose last line is SIGNOFF PASS is signed off; while rows stand in `signoff/pending`,
`signoff run` ends in SIGNOFF OPEN at best.

The main job, the whole channel at typical from power-up through its own calibration to the
10 kHz tone, with its figures printed:

    make channel

The tests (the logic's Icarus bench, the known answers of the logic command benches' checks, the
search on a stand-in analog core in ngspice, the tests of the loop, THD, step-gain, rc ratio and
crossing-table measurements, the comparator offset bench against known offsets, the kit-rule check, finger
merge, the DAC's unit placement and the comparator's mirror plan on small drawn or typed cases, the flow's report reader on short reports, and the model's
response bench, command and record measures against known answers and bad inputs):

    make test

`make channel` first builds the Verilator library for d_cosim, draws every leaf (`make layout`,
`build/gds/`) and extracts the OTA and the DAC with their fingers merged (`make extracted`);
signoff extracts the other leaves itself. `make layout-plots` draws their pictures. `make signoff` runs the
channel's sign-off; `.ci/run` runs `make test`, `make kit-rules` and `signoff run` on every
configuration. `make flow` takes about a minute on two cores and leaves
its reports in `build/flow`. The long records on the model run outside CI and write
`doc/records/`, failures too: `make model-calibration` (the calibration bench's transistor
samples at each corner for the spread before trim, then 30,000 calibrations, 61 minutes with
`RECORD_JOBS=5` and the noise record beside it for its first 18 minutes), `make model-trim` (the
128-code transfer on 33 DAC transfers, 3 minutes) and `make model-noise` (three noise records of
0.1 s, 18 minutes on three cores).
`make crossings` (outside CI, about 20 minutes on 8 cores alone) rewrites
`doc/crossings.md`. The channel-select noise study's decks were removed once `ota_cs` and
`cs_network` existed, so that the stage has one netlist. Its note keeps its figures and names
the commit whose `study/run.sh` made them.
