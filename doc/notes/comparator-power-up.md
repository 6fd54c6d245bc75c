# Comparator latch at power-up

## Symptom

`signoff sim signoff/giebra.toml calibration --corner slow_cold --samples 50 --seed 13` stopped in sample 130036 with "timestep too small" at 1.18 us. The supplies were still rising (VDDA 0.44 V, VDDD 0.64 V) and nothing had been decided yet. A stopped run prints no offset, so the sample fails the offset row. The same deck with the seed set by hand stopped at the same time in 6 s.

## Cause

While RST_N is low the strobe is low, so the StrongARM holds both of its outputs at VSS and the NOR latch behind it gets neither set nor reset. The latch therefore powers up from a symmetric state. Q and QB rose together with VDDD to about 0.3 V and then split on mismatch near 1 us, when VDDD passed about 0.6 V and the latch's loop gain rose above one. With the bench's 50 ns step limit the integrator could not follow that regeneration in this sample. A run of the same deck with a 1 ns step limit went through and showed the latch settling with Q low by 1.1 us. The analog nodes are smooth at that time.

The circuit itself was at fault as well as the step control. A latch that resolves on mismatch while its supply ramps gives no defined decision until the first strobe, and the simulator's trouble only showed where that happened.

## Fix

The comparator gets an RST_N input. A PMOS from VDDD to QB (XMclr, 2/0.13 um) holds QB high, and so Q low, while RST_N is low. It is wide enough to overcome QB's pull-down if RST_N falls with Q high during a search. RST_N comes from the channel's own reset buffer, so the logic and the latch are cleared by the same pin, and the analog top gains the port RST_N. Benches that run the analog top without the logic tie it high through 1 kohm.

The comparator bench now asserts RST_N after a +5 mV decision and reads Q low 1 us later (row `comparator_clear`, figure `clear_errors`). With XMclr removed from a copy of that run's netlist the bench reads one error.

## Result

`signoff sim signoff/giebra.toml calibration --corner slow_cold --samples 50 --seed 13`, run again with the fix, finished all 50 samples: -0.41 to +0.45 mV after calibration (sigma 0.20 mV) from 1.00 mV sigma before, codes 60 to 67, DONE at 45.5 us in each. Sample 130036 ended at code 60 with 0.16 mV. The same run's ±30 mV injected cases ended at 0.08 and -0.21 mV, and the VDDA current at slow_cold was 133.5 uA. The bench's step control was left as it was.
