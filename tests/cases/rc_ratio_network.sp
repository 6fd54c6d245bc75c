* Stand-in rc_network for the rc_ratio bench: typed-in resistors, filled in by the test
.subckt rc_network INP INN SUMP SUMN OUTP OUTN VSS
R1P INP SUMP {r1p}
R2P SUMP {r2p_end} {r2p}
R1N INN SUMN {r1n}
R2N SUMN OUTP {r2n}
CFP SUMP OUTN 1.35p
CFN SUMN OUTP 1.35p
.ends rc_network
