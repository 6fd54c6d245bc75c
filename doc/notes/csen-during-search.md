# CSEN rising during the search

`sar_cal` reads CSEN at the first clock edge after the release and holds the first stage's boost
at that level until DONE. A CSEN edge in mid-search therefore no longer changes the DAC's step
under bits already decided, and the search finds the same code whether CSEN rises before the
bit-6 strobe or before the bit-0 strobe. It does not make the code right for the mode that
follows. The search ran with the boost off, and from DONE on the boost follows CSEN, so the trim
is served at the boosted current, where the DAC's correction referred to the source is 9 to 13 %
larger than at the current it was found for (gm_b grows less than the DAC's unit once the pair
leaves weak inversion).

Failure: row `offset_csen_in_search` (±30 mV injected at INP, CSEN rising 0.2 us before the
bit-0 strobe, typical) reads -3.01 and +3.46 mV at OUTS against ±2 mV, the same as CSEN rising
after DONE. Run: `signoff sim signoff/giebra.toml calibration --corner typical --samples 0 --out
build/me/cal1 -j 5`, on the first cut of `ota_cs`, while the row also held a case with CSEN
rising 0.2 us before the bit-6 strobe, which gave the same codes and offsets. That case was
dropped from the row to keep CI short. The codes are 112 and 13
for +30 and -30 mV at both CSEN times, against 107 and 18 when CSEN is high from the reset,
which leaves +0.29 and +0.26 mV (row `offset_outs_injected`, same run).

## Attempts

1. The boost held at the level read at the release, as built: -3.01 and +3.46 mV, above.
2. A search that restarts from the settle window when CSEN differs from the held level before
   DONE, so that the boost takes the new level and the whole search runs at it. One extra branch
   in the sequencer (count and code back to their reset values), tried in a copy of the project
   with the calibration deck's injection held constant and the run taken to 125 us: DONE rises
   at 57.5 and 81.5 us instead of 45.5 us, and the offset at OUTS reads +0.31 mV (+30 mV, CSEN
   before the bit-6 and the bit-0 strobe) and +0.28 mV (-30 mV, bit-0), as when CSEN is high
   from the reset. It meets the row, but it changes the sequence that the plan gives `sar_cal`
   (DONE up to 36 us later, and a CSEN that keeps toggling holds off DONE), and the calibration
   bench's windows are fixed in time, so it was not adopted.

A third attempt was not run. The row stays in `signoff/pending`. On the final `ota_cs` and
network the clean-clone CI run on commit d3ac090 reads -3.12 and +3.60 mV.
The datasheet says that a large offset wants a new reset after a change of CSEN, which covers a
change during the search as well as one after DONE.
