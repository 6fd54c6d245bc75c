* Unity-gain Rauch low-pass network of both sides, rppd and cap_cmim, sized from rs, ks, kg, q and f0
.subckt rauch_network INP INN SUMP SUMN OUTP OUTN VSS rs=200k ks=1 kg=1 q=1 f0=250k

* values
* R3 (output to node A) is rs, R2 (node A to the summing node) ks*rs, R1 (input) rs/kg.
.param cq = q*q*(ks + 1 + ks*kg)*(ks + 1 + ks*kg)/ks
.param cgeo = 1/(6.283185307*f0*rs*sqrt(ks))
.param c1 = cgeo*sqrt(cq)
.param c2 = cgeo/sqrt(cq)

* rppd lengths at the typical 260 ohm/sq, four segments a resistor so that its substrate
* capacitance is spread along it
.param len1 = rs/kg/260*1.006u/4
.param len2 = ks*rs/260*1.006u/4
.param len3 = rs/260*1.006u/4

* square cap_cmim sides from 1.5 fF/um2 and 40 aF/um of edge
.param side1 = (-160e-18 + sqrt(2.56e-34 + 6e-15*c1/2))/3e-15*1u
.param side2 = (-160e-18 + sqrt(2.56e-34 + 6e-15*c2))/3e-15*1u

* P side
XR1P_0 INP R1P_1 VSS rppd w=1u l={len1} b=0
XR1P_1 R1P_1 R1P_2 VSS rppd w=1u l={len1} b=0
XR1P_2 R1P_2 R1P_3 VSS rppd w=1u l={len1} b=0
XR1P_3 R1P_3 AP VSS rppd w=1u l={len1} b=0
XR2P_0 AP R2P_1 VSS rppd w=1u l={len2} b=0
XR2P_1 R2P_1 R2P_2 VSS rppd w=1u l={len2} b=0
XR2P_2 R2P_2 R2P_3 VSS rppd w=1u l={len2} b=0
XR2P_3 R2P_3 SUMP VSS rppd w=1u l={len2} b=0
XR3P_0 AP R3P_1 VSS rppd w=1u l={len3} b=0
XR3P_1 R3P_1 R3P_2 VSS rppd w=1u l={len3} b=0
XR3P_2 R3P_2 R3P_3 VSS rppd w=1u l={len3} b=0
XR3P_3 R3P_3 OUTN VSS rppd w=1u l={len3} b=0
XC2P SUMP OUTN cap_cmim w={side2} l={side2}

* N side
XR1N_0 INN R1N_1 VSS rppd w=1u l={len1} b=0
XR1N_1 R1N_1 R1N_2 VSS rppd w=1u l={len1} b=0
XR1N_2 R1N_2 R1N_3 VSS rppd w=1u l={len1} b=0
XR1N_3 R1N_3 AN VSS rppd w=1u l={len1} b=0
XR2N_0 AN R2N_1 VSS rppd w=1u l={len2} b=0
XR2N_1 R2N_1 R2N_2 VSS rppd w=1u l={len2} b=0
XR2N_2 R2N_2 R2N_3 VSS rppd w=1u l={len2} b=0
XR2N_3 R2N_3 SUMN VSS rppd w=1u l={len2} b=0
XR3N_0 AN R3N_1 VSS rppd w=1u l={len3} b=0
XR3N_1 R3N_1 R3N_2 VSS rppd w=1u l={len3} b=0
XR3N_2 R3N_2 R3N_3 VSS rppd w=1u l={len3} b=0
XR3N_3 R3N_3 OUTP VSS rppd w=1u l={len3} b=0
XC2N SUMN OUTP cap_cmim w={side2} l={side2}

* C1 across the two A nodes, half the single-ended value
XC1 AP AN cap_cmim w={side1} l={side1}
.ends rauch_network
