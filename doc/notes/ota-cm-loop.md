# OTA: common-mode phase margin lost through the vbp line

Cause: the second stage's PMOS loads (240 um each) hung on vbp together with the tail. The
output common mode coupled through their gate-drain capacitance into vbp, a high-impedance line
with about 15 pF of gates on it, and moved the 60 uA tail. That local loop gave the common-mode
return ratio a lead of more than 180 degrees around 300 kHz and left 41 degrees of margin at
typical (`loop` bench). A 20 pF decoupling capacitor on vbp, tried in a copy only, gave 64 degrees
and showed the cause.

Fix: the second-stage loads got a line of their own (`vbo`, two NMOS units from vbn into two PMOS
units), so the tail never sees the output swing. The margin went to 77 degrees. Later changes for
noise (longer CMFB mirrors, 600 kohm sense resistors with 0.6 pF bypass) leave 56 to 58 degrees
at the three corners.

The loop bench's margin takes the phase into (-180, 180] before it subtracts, since a loop with a
right-half-plane pole in its open form can lead, and it prints a negative margin for a loop that is
positive feedback at dc (`tests/measure/test_tian.py`).
