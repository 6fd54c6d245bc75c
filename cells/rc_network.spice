* Input resistors and feedback R2 || Cf of both sides
.subckt rc_network INP INN SUMP SUMN OUTP OUTN VSS

* R1, 39.8 kohm, 1 um wide like R2 so that the ratio tracks
XR1P INP SUMP VSS rppd w=1u l=37.7u b=3                  $ 39.8 kohm in four legs
XR1N INN SUMN VSS rppd w=1u l=37.7u b=3                  $ as XR1P

* R2, 427 kohm, 7 % above 10 (R1 + 200 ohm), which centres the gain between a loop gain of 10 when hot and 76 when cold
XR2P SUMP OUTN VSS rppd w=1u l=81.7u b=19                $ 427 kohm in twenty legs
XR2N SUMN OUTP VSS rppd w=1u l=81.7u b=19                $ as XR2P

* Cf, 1.35 pF, RC corner 295 kHz
XCFP SUMP OUTN cap_cmim w=30u l=30u                      $ 1.35 pF
XCFN SUMN OUTP cap_cmim w=30u l=30u                      $ as XCFP
.ends rc_network
