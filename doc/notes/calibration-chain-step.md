# The chain's gain step in the calibration bench

Failure: the calibration bench's first reading of the chain's own gain, from a 4 mV step of the
source at 78.1 us averaged from 81 to 84 us, gave 20.62 dB at typical against 20.31 dB from the
ac bench on the same stage, so every offset at OUTS referred through it came out 3.6 % low (`signoff sim signoff/giebra.toml calibration --corner typical
--samples 0 --out build/me/cal1`, with OUTS written out by hand from that run's deck).

Cause: the stage is a Rauch low-pass with Q = 1, so its step overshoots by about 11 % near 3 us
after the step and rings for about 5 us. The window 3 to 6 us after the step averaged the
overshoot.

Fix: the window moved to 6 to 9 us after the step, where OUTS is within 0.1 % of its final
value. With the stage's offset read 9 to 12 us after CSEN rises, the step now comes at 70.1 us
and is read from 76 to 79 us, and the chain's step gain agrees with the ac bench's to 0.06 dB
at typical (20.32 against 20.38 dB in the clean-clone CI run on d3ac090).
