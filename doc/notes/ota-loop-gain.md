# OTA: low open-loop gain from the NMOS output conductance

Cause: the kit's NMOS has a poor output resistance in weak and moderate inversion at the 0.2 to
0.3 V of drain voltage that this supply allows (gm/gds of about 30 at L = 2 um, and gds/ID near
0.3 per volt even at L = 8 um). The first stage's gain is gm_b over the node's conductance, and
gm_b is only 2.1 per volt of ID, so the first cut had an open-loop gain near 100 and a closed-loop
gain of 19.2 dB at typical and 18.2 dB at fast_hot (`ac` bench).

Fix, in steps, each checked with the `ac` and `loop` benches at the three corners:
- first-stage loads at L = 16 um on a line copied from vbp (`vbl`), and the pair at L = 8 um;
- a small cross-coupled NMOS pair on the first-stage outputs that cancels about half of their
  conductance (sized against the second stage, so its current follows VGS2);
- CMFB sense resistors raised from 200 kohm to 600 kohm, since they load each output to the
  sense node, which is a virtual ground for the differential signal;
- R2 drawn 5 % above 10 (R1 + 200 ohm), because the loop gain still falls to about 10 when hot.

Gain is now 20.13 dB typical, 20.27 dB slow_cold and 19.53 dB fast_hot (limit 19.4 to 20.6).
The fast_hot margin is small, and the loop gain there (about 10) is what limits it.

Revision 2 moved these figures; the note on noise when hot records how the loop gain was kept at
9.2 or more at fast_hot while the pair grew.
