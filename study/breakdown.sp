Giebra channel-select study: each noise source's share of the chain's output noise, 1 Hz to 250 kHz

.include ../benches/common/cells.inc
.include rauch_network.spice
.include ota_quarter.spice
.include stage.spice
.param vdd=0.8 vddd=1.2
.param rs=200k ks=1 kg=1 q=1 f0=250k quarter=0
.options sparse

* first stage as in the noise bench, its outputs into the stage
.include ../benches/common/supplies.inc
.include ../benches/common/midscale.inc
VIP sp 0 dc 0.4 ac 1
VIN sn 0 dc 0.4
XDUT vdda vddd 0 inp inn outp outn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp csen giebra_analog

* stage on supplies of its own, so that its current is read alone
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
IBIASS 0 ibiass 2u
XSTAGE vdds vddb vddd 0 ibiass outp outn outsp outsn outsp outsn sump sumn sump sumn stage
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
CLSP outsp 0 2p
CLSN outsn 0 2p



.control
op
noise v(outsp, outsn) vip dec 20 0.9952679264 250.01k 1
let chain_uvrms = inoise_total*1e6
print chain_uvrms
print all
.endc
.end
