* Bulk-driven two-stage Miller OTA with its common-mode feedback
.subckt ota VDDA VSS INP INN OUTP OUTN SENP SENN SENC VBN VBP VOCM XP XN

* input pair, tail 60 units of the vbp line
* Every bulk-driven device sits in its own n-well. The wells' ddnwpsub diodes hang on
* INP, INN, SENC and VOCM in giebra_core, because signoff rejects ddnwpsub inside a cell.
XMT TAIL VBP VDDA VDDA sg13_lv_pmos w=480u l=1u ng=120      $ 60 uA, wide so that 0.2 V VSD is enough
* Each side is two halves in wells of their own, drawn as a common-centroid quad.
XM1A XP VSS TAIL INP sg13_lv_pmos w=140u l=8u ng=14          $ 15 uA, W/L 17.5 for gm_b/ID, wider would starve the pair's VSD when hot
XM1B XP VSS TAIL INP sg13_lv_pmos w=140u l=8u ng=14          $ as XM1A, own n-well
XM2A XN VSS TAIL INN sg13_lv_pmos w=140u l=8u ng=14          $ as XM1A, own n-well
XM2B XN VSS TAIL INN sg13_lv_pmos w=140u l=8u ng=14          $ as XM1A, own n-well

* load line copied from vbp, so that the loads follow the tail's own line
XML1 VBL VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ two PMOS units, 2 uA
XML2 VBL VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ as XML1
XML3 VBL VBL VSS VSS sg13_lv_nmos w=12u l=16u ng=1           $ two NMOS units, diode of the vbl line
XML4 VBL VBL VSS VSS sg13_lv_nmos w=12u l=16u ng=1           $ as XML3

* first-stage loads, 70 % on vbl, the rest on the CMFB line, long against gds and noise
XM3 XP VBL VSS VSS sg13_lv_nmos w=240u l=16u ng=20           $ 20 units of the vbl line, wide so that 0.2 V of drain keeps it saturated when hot
XM4 XN VBL VSS VSS sg13_lv_nmos w=240u l=16u ng=20           $ as XM3
XM3C XP CMFB VSS VSS sg13_lv_nmos w=40u l=6u ng=20          $ 2.5 times the diode, balances XM3 plus XM9's current at VOCM
XM4C XN CMFB VSS VSS sg13_lv_nmos w=40u l=6u ng=20           $ as XM3C

* cross-coupled pair, cancels most of the first stage's output conductance
XM9 XP XN VSS VSS sg13_lv_nmos w=2.2u l=3u ng=1              $ first stage 30 at slow_cold, below revision 2's 34, so no nearer latching
XM10 XN XP VSS VSS sg13_lv_nmos w=2.2u l=3u ng=1             $ as XM9

* second stage, its loads on a line of their own so that the outputs' swing, coupled
* through their gate-drain capacitance, never moves the tail
XMB1 VBO VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1            $ two NMOS units, 2 uA
XMB2 VBO VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1            $ as XMB1
XMB3 VBO VBO VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ two PMOS units, diode of the vbo line
XMB4 VBO VBO VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ as XMB3
XM5 OUTP XP VSS VSS sg13_lv_nmos w=80u l=4u ng=16           $ 30 uA, L=4u for gain, VGS near 0.3 V gives the loads their drain room
XM6 OUTN XN VSS VSS sg13_lv_nmos w=80u l=4u ng=16            $ as XM5
XM7 OUTP VBO VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60       $ 30 units of the vbo line
XM8 OUTN VBO VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60        $ as XM7

* Miller compensation, Rz puts the zero in the left half-plane
XCC1 XP ZP cap_cmim w=21.6u l=21.6u                         $ 0.7 pF against XM5's gate, 62 degrees at slow_cold
XCC2 XN ZN cap_cmim w=21.6u l=21.6u                          $ as XCC1
XRZ1 ZP OUTP VSS rppd w=1u l=19u b=0                        $ 5 kohm
XRZ2 ZN OUTN VSS rppd w=1u l=19u b=0                         $ as XRZ1

* output common-mode sense, bypassed against the wells' capacitance
XRS1A SENP SENPM VSS rppd w=0.5u l=116u b=9                  $ 600 kohm, half of the 1.2 Mohm that lightly loads OUTP
XRS1B SENPM SENC VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XRS2A SENN SENNM VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XRS2B SENNM SENC VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XCS1 SENP SENC cap_cmim w=20u l=20u                          $ 0.6 pF, large against the sense node's well
XCS2 SENN SENC cap_cmim w=20u l=20u                          $ as XCS1

* bulk-driven error amplifier, output at its diode
XME ETAIL VBP VDDA VDDA sg13_lv_pmos w=64u l=1u ng=16       $ 8 units of the vbp line
XME1 CMFB VSS ETAIL SENC sg13_lv_pmos w=8u l=2u ng=2         $ 4 uA, low gm_b keeps the CM loop's crossover below its diode pole
XME2 EDUMP VSS ETAIL VOCM sg13_lv_pmos w=8u l=2u ng=2        $ as XME1, reference side
XMD1 CMFB CMFB VSS VSS sg13_lv_nmos w=16u l=6u ng=8          $ low-impedance output, so no second integrator
XMD2 EDUMP EDUMP VSS VSS sg13_lv_nmos w=16u l=6u ng=8        $ as XMD1, takes the reference side current

.ends ota
