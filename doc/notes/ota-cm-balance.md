# OTA: output common mode off by up to 0.18 V at the corners

Cause: the first-stage loads were copies of vbn while the tail is a copy of vbp. The two lines
drift apart over the corners (the vbp line is fed by an NMOS mirror whose drain sits at VBP), so
the CMFB share had to absorb several microamperes, and the bulk-driven error amplifier, with about
2 per volt of gm_b/ID, needs 0.1 to 0.2 V of error to do that.

Fix: the loads' line (`vbl`) is copied from vbp inside the OTA, so the tail and the loads follow
the same line. The output common mode is now within 0.08 V of VOCM at the three corners (`ac`
bench, `out_cm_v`).
