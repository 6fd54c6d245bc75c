* supplies, bias current and a 200 ohm source on each input
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 2u
RSP sp inp 200
RSN sn inn 200
CLP outp 0 2p
CLN outn 0 2p
CLSP outsp 0 2p
CLSN outsn 0 2p
