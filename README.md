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
                +-----| -           + |-----+--------------- OUTN ---+
                      |  ota + CMFB   |                              |
                +-----| +           - |-----+--------------- OUTP ---+--> comparator
                |     +-------^-------+     |                                 |
 INN ---/\/\/---+--------------/\/\/--------+                                 | cmp
           R1                 |   R2 || Cf                                    v
                          trim_dac <--------- TRIM[6:0], HALF ---------- sar_cal
                              ^                                       CLK, RST_N, DONE
   IBIAS (2 uA) --> bias -----+----> tail, loads, second stage, CMFB
```

## Results

The figures are from `signoff run signoff/giebra.toml`, which leaves them in
`build/signoff/giebra/spec/table.md`. They are **extracted**: the OTA core is drawn
(`layout/ota.py`) and every row simulates Magic's extraction of it, while the other blocks are on
their schematics (the kit's junction areas, estimated wire loads and n-well diodes sized from the
drawn wells). signoff's table calls them "met on the schematic" because those other blocks are
not drawn. There is no model yet. Offsets are input-referred to the source, the output's
differential offset divided by 10.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 10 kHz | 19.4 to 20.6 dB | 20.34 | 20.43 | 19.70 | ac |
| -3 dB corner | 180 to 340 kHz | 244.4 | 203.5 | 301.9 | ac |
| Offset after calibration, 10 mismatch samples | within ±2.0 mV | -0.27 to 0.19 | -0.25 to 0.32 | -0.24 to 0.25 | calibration |
| THD at 400 mVppd out, 20 kHz | at most -40 dB | -82.8 | -84.9 | -73.6 | thd |
| Input noise, 1 Hz to 250 kHz | at most 60 uVrms | 49.0 | 47.5 | 52.6 | noise |
| VDDA current after calibration | at most 150 uA | 140.1 | | | calibration |
| Differential phase margin | at least 55 deg | 63.3 | 62.8 | 70.5 | loop |
| Common-mode phase margin | at least 45 deg | 54.7 | 57.4 | 58.7 | loop |
| PSRR at 100 kHz, 10 mismatch samples (stretch) | at least 40 dB | 69.7 worst | | | psrr |
| Whole channel from power-up, 10 kHz tone gain | 19.4 to 20.6 dB | 20.34 | 20.43 | 19.69 | channel |

Rows of our own, in the same run:

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Noise at tt, 0.8 V, 85 C | at most 60 uVrms | 53.1 | noise |
| Noise at ss, 0.75 V, 85 C, wcs passives | at most 60 uVrms | 53.9 | noise |
| Gain on 10 mismatch samples at slow_cold | 19.4 to 20.6 dB | 20.42 to 20.45 | ac |
| Offset after calibration, ±30 mV injected, every corner | within ±2.0 mV | -0.31 to 0.27 | calibration |
| DAC step at the source, code 63 to 64, typical | 0.57 to 0.69 mV | 0.631 | dac_step |
| DAC smallest step, 30 mismatch samples | above 0 | 0.68 LSB | dac |
| Comparator offset, sigma of 30 samples | at most 3 mV | 1.30 | comparator_offset |
| THD bench output swing | 396 to 404 mVppd | 399.7 to 399.9 | thd |
| Offset, VDDD 90 us before VDDA | within ±2.0 mV | 0.16 | supply_order |

`signoff run signoff/ota.toml` passes DRC, LVS and extraction of the drawn core, and its own row:
the open-loop gain-bandwidth with the channel's loads, 11.8, 11.3 and 10.3 MHz at the three
corners (at least 10). `make kit-rules` measures two kit rules on the same GDS (LU.b, worst 13 um
against 20, and the wide-metal spacing rules, no violation). `doc/crossings.md` holds the same
benches at the crossings of the specification's ranges (`make crossings`), and
`doc/datasheet.md` the block figures and the plots. Rows not met or not built yet are listed in
`signoff/pending`, which CI prints: the real-number model, the logic's bench around it and its
reset test are among them.

The stock OpenROAD flow places and routes `sar_cal` at 1 MHz (`make flow`, or the `flow` bench of
`signoff sim signoff/giebra.toml flow --corner typical`). OpenSTA then reads the routed result
once with each corner's Liberty, with the 5 % derate of `flow/constraint.sdc`.

| Figure | Limit | Result |
|---|---|---|
| Routing and antenna violations | 0 | 0 |
| Worst slack, slow Liberty (1.08 V, 125 C) | at least 0 ns | 0.465 ns (hold; setup 99.19) |
| Worst slack, fast Liberty (1.32 V, -40 C) | at least 0 ns | 0.195 ns (hold; setup 99.66) |
| Cells, flip-flops | | 98, 16 |
| Cell area, core, die | | 1589 um2, 100.8 x 102.06 um, 145 x 145 um |

The setup figures are set by the 100 ns bound on the asynchronous reset's release; every
clocked path has about 450 ns or more.

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| VDDA, VDDD, VSS | supply | | 0.75 to 0.9 V, 1.08 to 1.32 V, ground and substrate |
| INP, INN | input | VDDA | signal, 0.4 V common mode from a 200 ohm source each |
| OUTP, OUTN | output | VDDA | 400 mVpp differential full scale, common mode VDDA/2, 2 pF each |
| IBIAS | input | VDDA | 2 uA into a diode-connected NMOS |
| CLK | input | VDDD | 1 MHz calibration clock, running during reset |
| RST_N | input | VDDD | asynchronous reset; calibration starts on its release |
| DONE | output | VDDD | high once the trim code is final |
| TRIM6 to TRIM0 | output | VDDD | final trim code, for test (the half element follows DONE and has no pin) |

RST_N must stay low until VDDA, VDDD, IBIAS and the input common mode are all valid, and for at
least 10 us after that. Released earlier, the search runs on outputs that are not yet alive,
ends at a wrong code and still raises DONE. Both supply orders are simulated with this timing
(`channel` and `supply_order` benches). The inputs must carry no differential signal from the
release until DONE, about 36 us later.

## Operation

R1 (39.8 kohm) and R2 (427 kohm, 7 % above ten times R1 plus the source, for the OTA's finite
loop gain) set the gain, and Cf (1.35 pF) the corner. After RST_N rises, `sar_cal` holds the
code at 1000000 for 8 clock cycles, then decides bits 6 to 0 in steps of four cycles. The
comparator is strobed in the second half of each step's last cycle and read on the rising edge
that ends the step, while its NOR latch holds the decision. A code above midscale steers net DAC
current so that OUTP - OUTN falls, and a step keeps its bit when OUTP is above OUTN. DONE rises
on the 36th rising edge after the release and the code is held.

The search therefore stops on the last code that leaves OUTP above OUTN, with a residual between
zero and one step. To centre it, the DAC has a half-weight element (two units in series, half a
unit's current) with its own switch pair. It draws its current all the time and sits on XN during
the search. `sar_cal`'s HALF output rises with DONE and moves it to XP, which lowers OUTP - OUTN by
half a step, so the final residual lies within half a step either way. One step is 0.63 mV at the
source at typical (schematic, `signoff sim signoff/giebra.toml dac_step --corner typical`). DONE
rises even when the offset is out of range, so a final code of 0 or 127 may mean an offset only
partly trimmed (the datasheet, section Calibration, gives the range). In ngspice the logic's d_cosim
output vector is ten bits wide, {done, strobe, half, trim[6:0]}.

The OTA's input pair is bulk-driven, with gates at VSS. Each side is two halves in n-wells of
their own, drawn as a common-centroid quad. Its first-stage loads are split between a line copied
from the tail's own bias line and the CMFB line, the diode output of a bulk-driven
five-transistor error amplifier. A small cross-coupled NMOS pair cancels most of the first
stage's output conductance, so the OTA's loop gain at dc is about 10 at fast_hot and 76 at
slow_cold. The NMOS common-source second stage has PMOS loads on a bias line of their own. `doc/design_review.rst` keeps the
review findings and the runs that cover them, and `doc/notes/` one note per design failure.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias`, `ota`, `trim_dac` (generated by `cells/gen_trim_dac.py`), `comparator`, `rc_network`; `giebra_analog` and the channel top `giebra` |
| `rtl/` | `sar_cal.sv` and its d_cosim wrapper |
| `layout/` | `ota.py`, which draws the OTA core from the sizes in `cells/ota.spice` |
| `benches/` | one plain ngspice deck per row, `thd.py`, the hand-run `pair` and `noise_breakdown` decks, and the logic's command benches `reset.py` and `logic.py` with their Icarus testbenches |
| `signoff/` | the sign-off configurations (`giebra.toml` for the channel, `ota.toml` for the drawn core), the locked limits and the pending list |
| `crossings/` | the crossings' corners, for `make crossings` only |
| `flow/` | the ORFS configuration and constraints of `sar_cal`, `run.sh`, its OpenSTA script and report reader |
| `scripts/` | the DAC generator, the kit-rule check, the finger merge of the extraction, the crossing run and the plots |
| `tests/` | the logic's Icarus bench, the search test on a stand-in core, tests of the measurements, the comparator offset bench, the kit-rule check, the finger merge and the flow's report reader, planted faults |
| `doc/` | datasheet and its plots (drawn by `scripts/plot_datasheet.py` and `scripts/plot_layout.py`), design review, crossings, one note per design failure |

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
search on a stand-in analog core in ngspice, the tests of the loop, THD and crossing-table
measurements, the comparator offset bench against known offsets, the kit-rule check and finger
merge on small drawn or typed cases, the flow's report reader on short reports, and the model's
response bench, command and record measures against known answers and bad inputs):

    make test

`make channel` first builds the Verilator library for d_cosim, draws the OTA core
(`make layout`, `build/gds/ota.gds`) and extracts it (`make extracted`). `make signoff` runs the
channel's sign-off; `.ci/run` runs `make test`, `make kit-rules` and `signoff run` on every
configuration. `make flow` takes about a minute on two cores and leaves
its reports in `build/flow`. `make crossings` (outside CI, about 20 minutes on 8 cores) rewrites
`doc/crossings.md`.
