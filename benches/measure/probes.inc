* Four loop copies: 1 and 2 differential, 3 and 4 common mode; odd ones by voltage, even ones by current
VTP1 outp1 oap1 dc 0 ac 1
VTN1 outn1 oan1 dc 0 ac 1 180
VTP2 outp2 oap2 0
VTN2 outn2 oan2 0
ITP2 0 outp2 dc 0 ac 1
ITN2 0 outn2 dc 0 ac 1 180
VTP3 outp3 oap3 dc 0 ac 1
VTN3 outn3 oan3 dc 0 ac 1
VTP4 outp4 oap4 0
VTN4 outn4 oan4 0
ITP4 0 outp4 dc 0 ac 1
ITN4 0 outn4 dc 0 ac 1
