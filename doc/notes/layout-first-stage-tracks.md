# OTA layout: the first-stage outputs carried 300 fF of coupling to each other

The first extraction of the drawn core (`signoff extract signoff/ota.toml ota`) put 301 fF between
XP and XN, and 395 fF from XN to VSS against 150 fF from XP. A capacitance between the two sides
counts twice for a differential signal, so the first-stage outputs saw about 0.75 pF more than in
the schematic. The open-loop 0 dB crossing (`ota_open_loop` bench) fell from 10.5 MHz on the
schematic to 7.7 MHz at typical.

Cause: the tracks in each channel were ordered by name, which put XN and XP side by side in every
channel of the load arrays, about 1.6 mm of parallel run at 0.3 um. The drain bars also spanned
whole slots, so each one crossed its device's gate.

Fix, in `layout/ota.py`:
- the nets of the two sides take the two ends of each channel and of the spine area in mirror
  order (XP, ZP, OUTP, SENP, INP at one end, their partners at the other), with the supplies and
  bias lines between them;
- sources leave at the left of a device, gates in the middle and drains at the right, and each
  bar reaches only from its fingers to its own drop;
- the track pitch went from 0.6 um to 0.8 um.

| Figure, extracted | before | after |
|---|---|---|
| XP to XN | 301 fF | 6 fF |
| XP in total | 554 fF | 302 fF |
| XN in total | 767 fF | 316 fF |
| wu at typical, slow_cold, fast_hot | 12.0, 11.5, 11.1 MHz | 12.0, 11.5, 11.1 MHz |
| 0 dB crossing, same corners | 7.7, 7.8, 6.8 MHz | 9.2, 9.3, 8.0 MHz |

The wu row was met before and after. The crossing is not a row (see the note "OTA layout",
section Results).
