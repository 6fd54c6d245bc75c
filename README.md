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

All figures are on the schematic (transistors with the kit's junction areas, estimated wire
loads and the n-well diodes), from `signoff run signoff/giebra.toml`, which leaves them in
`build/signoff/giebra/spec/table.md`. Nothing is drawn or extracted yet, and there is no model
yet. Offsets are input-referred to the source, the output's differential offset divided by 10.
The two calibration rows were taken again on the DAC with its half element, with
`signoff sim signoff/giebra.toml calibration --corner CORNER`, and the others are from the last
full run.

| Row | Limit | typical | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Gain at 10 kHz | 19.4 to 20.6 dB | 20.13 | 20.27 | 19.53 | ac |
| -3 dB corner | 180 to 340 kHz | 243.9 | 203.2 | 301.3 | ac |
| Offset after calibration, 10 mismatch samples | within ±2.0 mV | -0.40 to 0.33 | -0.20 to 0.19 | -0.17 to 0.20 | calibration |
| THD at 400 mVppd out, 20 kHz | at most -40 dB | -80.4 | -82.9 | -73.6 | thd |
| Input noise, 1 Hz to 250 kHz | at most 60 uVrms | 55.9 | 54.5 | 59.5 | noise |
| VDDA current after calibration | at most 150 uA | 137.6 | | | calibration |
| Differential phase margin | at least 55 deg | 65.3 | 64.9 | 70.2 | loop |
| Common-mode phase margin | at least 45 deg | 56.2 | 58.2 | 58.5 | loop |
| PSRR at 100 kHz, 10 mismatch samples (stretch) | at least 40 dB | 64.6 worst | | | psrr |
| Whole channel from power-up, 10 kHz tone gain | 19.4 to 20.6 dB | 20.13 | 20.27 | 19.53 | channel |

`doc/datasheet.md` has the block figures and the plots. The margins of the gain and the noise
at fast_hot are small, because the OTA's loop gain falls to about 10 when hot (see
`doc/notes/ota-loop-gain.md`). Rows not met or not built yet are listed in `signoff/pending`,
which CI prints. The real-number model, the logic's bench around it, its reset test and flow,
and the drawn core are among them.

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

R1 (39.8 kohm) and R2 (420 kohm, 5 % above ten times R1 plus the source, for the OTA's finite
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

The OTA's input pair is bulk-driven, with gates at VSS and each device in its own n-well. Its
first-stage loads are split between a line copied from the tail's own bias line and the CMFB
line, the diode output of a bulk-driven five-transistor error amplifier. A small cross-coupled
NMOS pair cancels about half of the first stage's output conductance. The NMOS common-source
second stage has PMOS loads on a bias line of their own. `doc/design_review.rst` keeps the
review findings and the runs that cover them, and `doc/notes/` one note per design failure.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: `bias`, `ota`, `trim_dac` (generated by `scripts/gen_trim_dac.py`), `comparator`, `rc_network`; `giebra_analog` and the channel top `giebra` |
| `rtl/` | `sar_cal.sv` and its d_cosim wrapper |
| `benches/` | one plain ngspice deck per row, and `thd.py` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the logic's Icarus bench, the search test on a stand-in core, tests of the measurements, planted faults |
| `doc/` | datasheet and its plots (drawn by `scripts/plot_datasheet.py`), design review, one note per design failure |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3,
GNU make, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every row against the specification's limits. Only a run whose last line is SIGNOFF PASS is
signed off; while rows stand in `signoff/pending`, `signoff run` ends in SIGNOFF OPEN at best.

The main job, the whole channel at typical from power-up through its own calibration to the
10 kHz tone, with its figures printed:

    make channel

The tests (the logic's Icarus bench, the search on a stand-in analog core in ngspice, and the
tests of the loop and THD measurements):

    make test

Both build the Verilator library for d_cosim from source first. `make signoff` runs the whole
sign-off, which `.ci/run` does on every configuration after `make test`.
