# Comparator offset with a strong tail switch

## Symptom

The first comparator had a wide, short tail switch (8 um / 0.13 um). Ten fixed-seed mismatch samples at the typical corner (the kit's `mos_tt_mismatch` section, offset found by bisection on `decide_p` against `decide_n`) gave an input offset sigma of 1.8 mV. That is within the 3 mV limit but well above the 1 mV that the 16 um2 input pair was sized for.

## Cause

With a strong tail the pair's sources sit almost at VDDD, so the pair runs at a large overdrive (VDDD - 0.4 V - |Vt|) and a low gm/I. The offsets of the regenerative devices are then divided by a small gain before the latch fires, and the pair's current-factor mismatch (the kit draws length and mobility per device) is referred to the input in proportion to the overdrive. We did not split the 1.8 mV between these. With the weak tail below, leaving mismatch on one pair of devices at a time (`mm_ok=0` on the rest) gave about 0.9 mV from the input pair alone, 0.5 mV from the PMOS cross-coupled pair and 0.8 mV from the NMOS one (ten samples each, so each figure is good to about 25 %).

## Fix

The tail is now deliberately weak (1 um / 1 um). Its drop lowers the pair's overdrive, and the decision still takes under 7 ns at the slow corner. With the same ten seeds the offset sigma fell to 1.1 mV at typical. A weaker tail (0.5 um / 2 um) gave 1.1 mV as well, within the spread of ten samples, but more than doubled the decision delay (10.8 ns at typical), so we kept 1 um / 1 um.

| Tail switch | Offset sigma, 10 samples, typical | Decision delay, typical |
|---|---|---|
| 8 um / 0.13 um | 1.8 mV | 1.7 ns |
| 2 um / 0.5 um | 1.4 mV | not run |
| 1 um / 1 um | 1.1 mV | 4.7 ns |
| 0.5 um / 2 um | 1.1 mV | 10.8 ns |
