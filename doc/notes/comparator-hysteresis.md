# Comparator hysteresis from the SR latch

## Symptom

With no mismatch in the models, the first comparator had a threshold of -0.26 mV when its NOR latch held Q low and +0.26 mV when it held Q high. We found it by bisecting the differential input at the typical corner, with the latch started in each state by `.ic`. The threshold therefore followed the previous decision by 0.5 mV, which the calibration would see as hysteresis of 0.05 mV at the channel input.

## Cause

The NOR gates of the SR latch were driven straight from the StrongARM outputs (`decide_p`, `decide_n`). The input capacitance of a NOR gate depends on its other input, because that input decides whether the series PMOS node and the output follow the gate. In the held state one NOR has its other input high and the other has it low, so the two regenerative nodes carried different loads at the start of every evaluation.

## Fix

Each StrongARM output now drives two small inverters in series, and only the second one drives the NOR latch. At the start of an evaluation both inverter chains are in the same state whatever the latch holds, so the regenerative nodes see equal loads. The same bisection then gave a threshold of 0.001 mV from either starting state, which is the resolution of the search.
