# Offsets referred through the run's own gain

## Symptom

The calibration, channel and supply-order benches divided the output's differential offset by 10 to refer it to the source. The channel's gain from the source spans 19.7 to 20.4 dB over the corners, so an offset read that way was up to 4 % off. At typical, 30 mV injected in series with INP read as 31.3 mV before calibration.

## Cause

The factor of 10 is the nominal gain, typed into each deck. The gain row holds the real gain to ±0.6 dB, which is ±7 %, and the benches never measured it.

## Fix

The calibration and supply-order benches step the injected source by 4 mV after the settle window that gives the offset, read the output again 3 us later, and divide the offsets by the gain of that step. The run then ends 2 to 6 us later than before. The channel bench refers its offset through the gain of its own 10 kHz tone. The figures keep their names, and the calibration bench also prints `step_gain_db`.

With the change, `signoff sim signoff/giebra.toml calibration --corner typical --samples 2` read the ±30 mV injected offsets as -29.99 and +30.10 mV before calibration, with step gains of 20.37 and 20.29 dB, and 20.33 dB with nothing injected.
