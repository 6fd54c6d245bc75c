# Comparator layout: wiring asymmetry gave an offset of several millivolts

## Symptom

The first drawing placed the devices in rows, the INP side on the left and the INN side on the
right, wired to one column of spines at the right edge as the OTA is. LVS matched, but the
decision bench read Q high at every input, -5 mV included, at all three corners.

## Cause

The extraction put 30.8 fF on `decide_p` and 36.9 fF on `decide_n`, and 30.8 and 33.0 fF on
`mid_p` and `mid_n`. The StrongARM integrates the pair's current on these nodes, so a
difference of 1 % between partners moves its threshold by about 1 mV. The nets of the left
side ran longer tracks to the spines, and STROBE and `strobe_n` lay beside one side's tracks only.

A layout of two mirror images fixed most of it, but the straps that join the two halves were
not mirrored in three ways, and each cost between 0.3 and 1 mV:

- STROBE and the tail beside one net of a pair kick that net as the strobe rises.
- Q beside `decide_n` feeds the NOR latch's edge back into the decision while it is still
  resolving.
- The lower strap of a pair left its two spines 0.8 um longer. That gave `mid_p` and `decide_p`
  0.25 fF more than their partners and -0.34 mV of offset.

We found the second by averaging the extracted capacitors of each pair of nets with their mirror
images, one group at a time, in a copy of the extracted netlist, and running the offset search
on it. The third showed in each node's summed capacitance.

## Fix

The cell is drawn as a half and its mirror image. The pairs' straps lie side by side between
nets that hold still while the latch decides, each strap reaches as far as its partner's mirror
image, and both spines of a pair run down to the lower strap. The four integrating nodes now
match within 0.01 fF, and the offset search reads -0.05, 0.00 and -0.03 mV at the three corners.
