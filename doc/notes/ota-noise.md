# OTA: input noise above 60 uVrms

Cause: the first complete channel read 81 uVrms from 1 Hz to 250 kHz at typical (`noise` bench).
Per-device contributions from the same run showed flicker noise from the CMFB share of the loads
(L = 2 um, 24 um2 each) and from the pair as the largest parts. Bulk drive multiplies the pair's
gate-referred flicker by 1/eta^2, about 25.

Fix: CMFB share and its diode at L = 6 um (216 um2 each), loads at L = 16 um, pair at 1280 um2,
tail from 50 to 60 uA. The noise is now 55.9 uVrms typical, 54.5 slow_cold and 59.5 fast_hot.
Longer CMFB mirrors (L = 8 um) gave less noise but cut the common-mode margin to 39 degrees, so
L = 6 um is the compromise. The rppd resistor check in the same bench reads 1.000 of its 4kTR.

The noise when hot still exceeded 60 uVrms at the crossings; revision 2 is in the note on noise
when hot.
