Giebra channel-select study: the stage's differential and common-mode phase margins, its loops broken at OUTS

.include ../benches/common/cells.inc
.include rauch_network.spice
.include ota_quarter.spice
.include stage.spice
.param vdd=0.8 vddd=1.2
.param rs=200k ks=1 kg=1 q=1 f0=250k quarter=0

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
VCM cm 0 0.4
.include ../benches/common/midscale.inc
.include ../benches/measure/probes.inc

* one copy of the chain for each injection, the first stage closed and loaded by the stage
.subckt chain_copy vdda vdds vddb vddd cm oap oan outp outn trim6 trim5 trim4 trim3 trim2 trim1 trim0 half
+ strobe rst_n rs=200k ks=1 kg=1 q=1 f0=250k quarter=0
IBIAS 0 ibias 2u
RSP cm inp 200
RSN cm inn 200
CLP firstp 0 2p
CLN firstn 0 2p
XDUT vdda vddd 0 inp inn firstp firstn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp csen giebra_analog
IBIASS 0 ibiass 2u
XSTAGE vdds vddb vddd 0 ibiass firstp firstn oap oan outp outn sump sumn sump sumn stage
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
CLSP outp 0 2p
CLSN outn 0 2p
.ends chain_copy
X1 vdda vdds vddb vddd cm oap1 oan1 outp1 outn1 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n chain_copy
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
X2 vdda vdds vddb vddd cm oap2 oan2 outp2 outn2 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n chain_copy
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
X3 vdda vdds vddb vddd cm oap3 oan3 outp3 outn3 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n chain_copy
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
X4 vdda vdds vddb vddd cm oap4 oan4 outp4 outn4 trim6 trim5 trim4 trim3 trim2 trim1 trim0 half strobe rst_n chain_copy
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}

.control
op
let outs_cm_v = (v(outp1) + v(outn1))/2
print outs_cm_v
ac dec 40 1k 1g
.include ../benches/measure/tian.inc
.endc
.end
