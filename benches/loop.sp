Giebra loop: differential and common-mode phase margin, both loops broken at the outputs

.include common/cells.inc
.param vdd=0.8 vddd=1.2

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCM cm 0 0.4
.include common/midscale.inc
.include measure/probes.inc

* one copy of the channel for each injection
.subckt loop_copy vdda vddd cm oap oan outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n csen
IBIAS 0 ibias 2u
RSP cm inp 200
RSN cm inn 200
CLP outp 0 2p
CLN outn 0 2p
CLSP outsp 0 2p
CLSN outsn 0 2p
XCORE vdda vddd 0 inp inn oap oan outp outn outsp outsn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2
+ trim1 trim0 half rst_n cmp csen csen giebra_core
.ends loop_copy
X1 vdda vddd cm oap1 oan1 outp1 outn1 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n csen loop_copy
X2 vdda vddd cm oap2 oan2 outp2 outn2 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n csen loop_copy
X3 vdda vddd cm oap3 oan3 outp3 outn3 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n csen loop_copy
X4 vdda vddd cm oap4 oan4 outp4 outn4 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n csen loop_copy

.control
op
ac dec 40 1k 1g
.include measure/tian.inc
.endc
.end
