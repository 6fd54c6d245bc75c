* Channel-select stage OTA: the ota cell with a quarter of its input area, its own Cc and common-mode loop
.subckt ota_cs VDDA VSS INP INN OUTP OUTN SENP SENN SENC VBN VBP VOCM XP XN

* input pair, tail 60 units of the vbp line
* Every bulk-driven device sits in its own n-well. The wells' ddnwpsub diodes hang on
* INP, INN, SENC and VOCM in giebra_core, because signoff rejects ddnwpsub inside a cell.
XMT TAIL VBP VDDA VDDA sg13_lv_pmos w=480u l=1u ng=120      $ 60 uA, wide so that 0.2 V VSD is enough
* Each side is two halves in wells of their own, for a common-centroid quad once it is drawn.
XM1A XP VSS TAIL INP sg13_lv_pmos w=70u l=4u ng=14          $ a quarter of the ota cell's area at its W/L, so gm_b stays and the input capacitance falls
XM1B XP VSS TAIL INP sg13_lv_pmos w=70u l=4u ng=14          $ as XM1A, own n-well
XM2A XN VSS TAIL INN sg13_lv_pmos w=70u l=4u ng=14          $ as XM1A, own n-well
XM2B XN VSS TAIL INN sg13_lv_pmos w=70u l=4u ng=14          $ as XM1A, own n-well

* load line copied from vbp, so that the loads follow the tail's own line
XML1 VBL VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ two PMOS units, 2 uA
XML2 VBL VBP VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ as XML1
XML3 VBL VBL VSS VSS sg13_lv_nmos w=12u l=16u ng=1           $ two NMOS units, diode of the vbl line
XML4 VBL VBL VSS VSS sg13_lv_nmos w=12u l=16u ng=1           $ as XML3

* first-stage loads, half on vbl and half on the CMFB line, long against gds and noise
* The vbl line's two PMOS units are the largest source of OUTS common-mode spread, so only
* half of the load hangs on them and the CMFB share takes the rest.
XM3 XP VBL VSS VSS sg13_lv_nmos w=180u l=16u ng=15           $ 15 units of the vbl line, about 16 uA
XM4 XN VBL VSS VSS sg13_lv_nmos w=180u l=16u ng=15           $ as XM3
XM3C XP CMFB VSS VSS sg13_lv_nmos w=66u l=5u ng=33          $ 3.67 times the diode, which centres OUTS; l=5u trades its flicker against the CMFB pole
XM4C XN CMFB VSS VSS sg13_lv_nmos w=66u l=5u ng=33           $ as XM3C

* cross-coupled pair, cancels most of the first stage's output conductance
XM9 XP XN VSS VSS sg13_lv_nmos w=2.4u l=3u ng=1              $ takes back the CMFB share's gds, 5.4 uS left at XP at slow_cold so no nearer latching
XM10 XN XP VSS VSS sg13_lv_nmos w=2.4u l=3u ng=1             $ as XM9

* second stage, its loads on a line of their own so that the outputs' swing, coupled
* through their gate-drain capacitance, never moves the tail
XMB1 VBO VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1            $ two NMOS units, 2 uA
XMB2 VBO VBN VSS VSS sg13_lv_nmos w=4u l=16u ng=1            $ as XMB1
XMB3 VBO VBO VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ two PMOS units, diode of the vbo line
XMB4 VBO VBO VDDA VDDA sg13_lv_pmos w=8u l=1u ng=2           $ as XMB3
XM5 OUTP XP VSS VSS sg13_lv_nmos w=84u l=6u ng=14           $ 22 uA, l=6u for the gain that the network's load takes at 85 C
XM6 OUTN XN VSS VSS sg13_lv_nmos w=84u l=6u ng=14            $ as XM5
XM7 OUTP VBO VDDA VDDA sg13_lv_pmos w=168u l=1u ng=42       $ 21 units of the vbo line, sets the stage's current budget
XM8 OUTN VBO VDDA VDDA sg13_lv_pmos w=168u l=1u ng=42        $ as XM7

* Miller compensation, Rz puts the zero in the left half-plane
XCC1 XP ZP cap_cmim w=31.6u l=31.6u                         $ 1.5 pF, the stage feeds most of its output back above f0 and XM5 is slower
XCC2 XN ZN cap_cmim w=31.6u l=31.6u                          $ as XCC1
XRZ1 ZP OUTP VSS rppd w=1u l=38u b=0                        $ 10 kohm, zero below XM5's pole at 22 uA
XRZ2 ZN OUTN VSS rppd w=1u l=38u b=0                         $ as XRZ1

* output common-mode sense, bypassed against the wells' capacitance
XRS1A SENP SENPM VSS rppd w=0.5u l=116u b=9                  $ 600 kohm, half of the 1.2 Mohm that lightly loads OUTP
XRS1B SENPM SENC VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XRS2A SENN SENNM VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XRS2B SENNM SENC VSS rppd w=0.5u l=116u b=9                  $ as XRS1A
XCS1 SENP SENC cap_cmim w=20u l=20u                          $ 0.6 pF, large against the sense node's well
XCS2 SENN SENC cap_cmim w=20u l=20u                          $ as XCS1

* bulk-driven error amplifier, output at its diode
XME ETAIL VBP VDDA VDDA sg13_lv_pmos w=64u l=1u ng=16       $ 8 units of the vbp line
XME1 CMFB VSS ETAIL SENC sg13_lv_pmos w=32u l=2u ng=8        $ 4 uA, wide for gm_b, which sets how far a load error moves OUTS
XME2 EDUMP VSS ETAIL VOCM sg13_lv_pmos w=32u l=2u ng=8       $ as XME1, reference side
XMD1 CMFB CMFB VSS VSS sg13_lv_nmos w=18u l=5u ng=9          $ low-impedance output, so no second integrator
XMD2 EDUMP EDUMP VSS VSS sg13_lv_nmos w=18u l=5u ng=9        $ as XMD1, takes the reference side current

.ends ota_cs
