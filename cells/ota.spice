* Bulk-driven two-stage Miller OTA with its common-mode feedback
.subckt ota VDDA VSS INP INN OUTP OUTN SENP SENN SENC VBN VBP VOCM XP XN

* input pair, tail 50 units of the vbp line
* Every bulk-driven device sits in its own n-well. The wells' ddnwpsub diodes hang on
* INP, INN, SENC and VOCM in giebra_analog, because signoff rejects ddnwpsub inside a cell.
XMT TAIL VBP VDDA VDDA sg13_lv_pmos w=400u l=1u ng=100      $ 50 uA, wide so that 0.2 V VSD is enough
XM1 XP VSS TAIL INP sg13_lv_pmos w=112u l=5.6u ng=16        $ 25 uA, 630 um2 against flicker, which the bulk drive multiplies by 1/eta^2
XM2 XN VSS TAIL INN sg13_lv_pmos w=112u l=5.6u ng=16

* first-stage loads, two thirds on vbn, a third on the CMFB line, long against gds and noise
XM3 XP VBN VSS VSS sg13_lv_nmos w=36u l=8u ng=18            $ 18 units of the vbn line, the pair's current less the CMFB share
XM4 XN VBN VSS VSS sg13_lv_nmos w=36u l=8u ng=18
XM3C XP CMFB VSS VSS sg13_lv_nmos w=12u l=2u ng=6           $ three times the error amplifier's diode, short so the CMFB line stays fast
XM4C XN CMFB VSS VSS sg13_lv_nmos w=12u l=2u ng=6

* cross-coupled share, cancels two thirds of the first stage's output conductance
XM9 XP XN VSS VSS sg13_lv_nmos w=1.7u l=3u ng=1              $ cancels about 12 uS, 70 % of the node conductance at typical
XM10 XN XP VSS VSS sg13_lv_nmos w=1.7u l=3u ng=1

* second stage
XM5 OUTP XP VSS VSS sg13_lv_nmos w=40u l=2u ng=8           $ 30 uA, L=2u for gain, VGS near 0.3 V gives the loads their drain room
XM6 OUTN XN VSS VSS sg13_lv_nmos w=40u l=2u ng=8
XM7 OUTP VBP VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60       $ 30 units of the vbp line
XM8 OUTN VBP VDDA VDDA sg13_lv_pmos w=240u l=1u ng=60

* Miller compensation, Rz puts the zero in the left half-plane
XCC1 XP ZP cap_cmim w=20u l=20u                             $ 0.6 pF, wu near 15 MHz
XCC2 XN ZN cap_cmim w=20u l=20u
XRZ1 ZP OUTP VSS rppd w=1u l=19u b=0                        $ 5 kohm
XRZ2 ZN OUTN VSS rppd w=1u l=19u b=0

* output common-mode sense, bypassed against the wells' capacitance
XRS1 SENP SENC VSS rppd w=0.5u l=38.5u b=9                   $ 200 kohm, light load on the outputs
XRS2 SENN SENC VSS rppd w=0.5u l=38.5u b=9
XCS1 SENP SENC cap_cmim w=7u l=7u
XCS2 SENN SENC cap_cmim w=7u l=7u

* bulk-driven error amplifier, output at its diode
XME ETAIL VBP VDDA VDDA sg13_lv_pmos w=48u l=1u ng=12       $ 6 units of the vbp line
XME1 CMFB VSS ETAIL SENC sg13_lv_pmos w=8u l=2u ng=2         $ 3 uA, same current density as the main pair
XME2 EDUMP VSS ETAIL VOCM sg13_lv_pmos w=8u l=2u ng=2
XMD1 CMFB CMFB VSS VSS sg13_lv_nmos w=4u l=2u ng=2          $ low-impedance output, so no second integrator
XMD2 EDUMP EDUMP VSS VSS sg13_lv_nmos w=4u l=2u ng=2

* wire loads
CW1 XP VSS 5f
CW2 XN VSS 5f
CW3 OUTP VSS 10f
CW4 OUTN VSS 10f
CW5 TAIL VSS 10f
.ends ota
