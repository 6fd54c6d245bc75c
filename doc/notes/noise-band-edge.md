# Noise band stopped at 224 kHz

## Symptom

The model's noise record could not be set against the transistors' .noise up to 250 kHz, because the `noise` deck's density ended at 223.9 kHz.

## Cause

The deck swept `dec 20 1 250k`. ngspice puts the points of a decade sweep at 10^(k/20) Hz from the start and drops any that would pass the stop frequency, so the last point was 223.9 kHz and `inoise_total` integrated 1 Hz to 223.9 kHz. The missing 26 kHz sit near the corner, where the input-referred density is close to 100 nV/rtHz, so every noise row read about 5 % low.

## Fix

The sweep now starts at 0.9952679 Hz (250 kHz over 10^5.4), so that its 109th point is 250 kHz and the integral covers the specification's band. The extra half percent of a hertz at the low end adds no visible noise. The density's reading near 10 kHz is now at 9.95 kHz. `noise_breakdown`, the hand-run deck, got the same sweep.

At typical the run of one deck by hand read 51.5 uVrms where the old sweep read 49.0.
