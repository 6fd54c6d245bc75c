Giebra loop_select: the channel-select stage's differential and common-mode phase margins, its loops broken at OUTS

.include common/cells.inc
.param vdd=0.8 vddd=1.2

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VCM cm 0 0.4
.include common/midscale.inc
.include measure/probes.inc

* the channel-select mode, boost and stage on, through 1 kohm
RSELECT vddd select 1k

* one copy of the channel for each injection, the first stage closed; the probes name the stage's
* nodes as the loop bench names the first stage's
.subckt loop_copy vdda vddd cm oap oan outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n select
IBIAS 0 ibias 2u
RSP cm inp 200
RSN cm inn 200
CLP firstp 0 2p
CLN firstn 0 2p
CLSP outp 0 2p
CLSN outn 0 2p
XCORE vdda vddd 0 inp inn firstp firstn firstp firstn oap oan outp outn ibias strobe trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 half rst_n cmp select select giebra_core
.ends loop_copy
X1 vdda vddd cm oap1 oan1 outp1 outn1 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n select loop_copy
X2 vdda vddd cm oap2 oan2 outp2 outn2 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n select loop_copy
X3 vdda vddd cm oap3 oan3 outp3 outn3 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n select loop_copy
X4 vdda vddd cm oap4 oan4 outp4 outn4 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n select loop_copy

.control
op
let outs_cm_v = (v(outp1) + v(outn1))/2
print outs_cm_v
ac dec 40 1k 1g
.include measure/tian.inc
.endc
.end
