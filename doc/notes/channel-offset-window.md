# Channel bench: offset read while the tone was already on

Cause: the first channel bench switched the tone on at DONE's rise and averaged the output over
the 20 us after it, so part of a 10 kHz period went into the average and the bench printed
-6.8 mV of offset after calibration, where the calibration bench read 0.4 mV.

Fix: the tone is switched on 10 us after DONE rises, the offset is averaged from 3 to 10 us after
DONE, and the tone is measured from 30 to 230 us after DONE.
