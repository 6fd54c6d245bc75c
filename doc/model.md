# Real-number model

`giebra_model` (model/giebra_model.sv) is the analog channel and its comparator in the differential mode, for Icarus (`iverilog -g2012`). It integrates the channel's own network with RK4 at a fixed step: the 200 ohm source and R1 into the summing node, R2 in parallel with Cf from the output back to it, Cin on the node, and an OTA of dc gain A0, gain-bandwidth wu and a second pole. The corner follows from that network; no corner formula is typed in. The input common mode is not modelled.

| Port | Type | Description |
|---|---|---|
| vinp, vinn | input real, V | source voltages, before the 200 ohm of each side |
| voutp, voutn | output real, V | outputs around vocm_v |
| trim[6:0], half, strobe | input logic | from `sar_cal` |
| cmp | output logic | latched decision, 1 when OUTP is above OUTN |

The trim code and the half element enter at the OTA's input, scaled by the network's own dc gain from there, so that the output's differential offset moves by exactly ten times `trim_mv_NNN`, as the transistor benches define a step. The half element on XP moves it by `half_share` times `dac_step_mv` towards a lower output. While trim or half is unknown the offset holds its last value (the code 1000000 before the first known one). The comparator decides on the strobe's rising edge and holds its decision through the fall, like the StrongARM and its NOR latch.

With `noise_on 1` the model adds seeded noise every step: 4kT(200 ohm + R1) in series with each input, 4kT/R2 into each summing node, and the OTA's white and flicker density at its input. Flicker is a sum of 28 first-order sources, three a decade from 10 mHz to 10 MHz. At start-up the model prints its own input-referred noise from 1 Hz to 250 kHz as `giebra_model: vn_in_uvrms N`, computed in the frequency domain from the same densities and network, whether or not the time-domain noise is on.

## Parameter file

The model reads every parameter from the file given by `+model_params=FILE`, one `name value` a line, `#` starting a comment. A missing, repeated, unknown or non-numeric name, or a value that is not finite, stops the run with `$fatal` (vvp exits 1). Nothing has a default.

| Name | Unit | Meaning | Source at each corner |
|---|---|---|---|
| rs_ohm | ohm | source resistance, each side | the port table, 200 |
| r1_ohm, r2_ohm | ohm | R1 and R2, each side | `rc_network` alone, dc (benches/model_rc.sp) |
| cf_f | F | Cf, each side | `rc_network` alone, transadmittance at 100 kHz |
| cin_f | F | summing-node capacitance, each side | OTA open loop with the input wells, current into INP at 250 kHz (benches/model_ota.sp) |
| a0 | V/V | OTA dc gain, differential | OTA open loop at 10 Hz |
| wu_hz | Hz | gain-bandwidth, a0 times the first pole | OTA open loop, gain and phase at 1 MHz solved for two poles |
| p2_hz | Hz | second pole | as wu_hz |
| temp_c | C | temperature of the resistor noise | the corner |
| vocm_v | V | output common mode | OTA open loop, operating point |
| ota_white_nv | nV/rtHz | OTA white density at its input, differential | OTA .noise at 1 Hz to 100 kHz, least squares on white plus 1/f |
| ota_flicker_nv_1hz | nV/rtHz | OTA flicker density at 1 Hz, falling as 1/sqrt(f) | as ota_white_nv |
| cmp_offset_mv | mV | output difference at which the decision flips | comparator_offset deck at the corner, no mismatch |
| cmp_noise_mv | mV | sigma of the decision noise | command argument, see below |
| noise_on | 0 or 1 | time-domain noise on | 0 in the model bench |
| noise_seed | integer | seed of the noise | SIGNOFF_SEED, or 1 |
| dac_step_mv | mV | output offset over 10, code 63 to 64 | dac_step deck |
| half_share | | half element's share of a step | dac_step deck |
| step_ns | ns | integration step | 10 |
| trim_mv_000 ... trim_mv_127 | mV | output offset over 10 that each code adds, half element on XN | dac deck's current at each code over its 63 to 64 step, times dac_step_mv |

The trim table is referred to zero DAC current, so its zero lies between codes 63 and 64, and its ends carry the transistor DAC's own compression. tests/cases/model_params_typical.txt is a typical file written by the model bench.

## Model bench

`scripts/model_bench.py` is the command bench `model` in signoff/giebra.toml. At each corner it runs the block decks above on `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so every leaf is its extraction, writes the parameter file, and runs the model in model/model_response_tb.sv. That bench drives sines whose periods are whole numbers of 10 ns steps, reads the amplitude by correlation over whole cycles, and takes the corner 3 dB below the 10 kHz gain, as the ac deck does, by bisection on the period with interpolation in log frequency. Its known answer is an RC alone (tests/model), within 0.5 % of 1/(2 pi R C). The command then runs the transistor channel's ac and noise decks for the comparison figures only. A failed or stopped simulation, an error line in a log, or a missing or non-finite figure makes it exit 1.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| model f3db_khz | 247.50 | 205.96 | 306.74 |
| channel f3db_khz (ac deck) | 247.70 | 206.19 | 306.01 |
| f3db_error_pct | 0.08 | 0.11 | 0.24 |
| model gain_db | 20.309 | 20.398 | 19.666 |
| channel gain_db | 20.309 | 20.398 | 19.665 |
| model vn_in_uvrms | 50.94 | 49.34 | 54.81 |
| channel vn_in_uvrms (noise deck) | 51.54 | 50.06 | 55.36 |
| noise_error_pct | 1.2 | 1.4 | 1.0 |

These come from `signoff run signoff/giebra.toml` in `.ci/run`, with every leaf drawn and extracted. With only the OTA drawn the corner error was 0.59, 0.48 and 1.03 %. The noise deck's sweep ends at 250 kHz itself since that run; before it, the deck stopped at 224 kHz and read 48.96, 47.53 and 52.60 uVrms, 4 % below the model.

The comparator's decision noise has no transistor bench, because ngspice has no transient device noise, so `cmp_noise_mv` is the command's `--comparator-noise-mv` argument (0.3 mV). The model bench runs with noise off, so none of its figures depend on it.
