Giebra channel-select study: the chain with a candidate stage, noise, gain and operating point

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

* the same first stage without the stage, for its gain loss
IBIASR 0 ibiasr 2u
RSPR sp inpr 200
RSNR sn innr 200
CLPR outpr 0 2p
CLNR outnr 0 2p
XREF vdda vddd 0 inpr innr outpr outnr ibiasr strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmpr csen giebra_analog

* stage capacitor area, top plates of C1 and both C2, and both Cc for the OTA's own
.param cq = q*q*(ks + 1 + ks*kg)*(ks + 1 + ks*kg)/ks
.param cgeo = 1/(6.283185307*f0*rs*sqrt(ks))
.param side1 = (-160e-18 + sqrt(2.56e-34 + 6e-15*cgeo*sqrt(cq)/2))/3e-15
.param side2 = (-160e-18 + sqrt(2.56e-34 + 6e-15*cgeo/sqrt(cq)))/3e-15
.param sidecc = 21.6 + 6.6*min(quarter, 1)
BAREA area 0 v={side1*side1 + 2*side2*side2}
BAREACC areacc 0 v={2*sidecc*sidecc}
RAREA area 0 1meg
RAREACC areacc 0 1meg

.control
op
let stage_ota_ua = -i(vdds)*1e6
let stage_bias_ua = -i(vddb)*1e6
let outs_cm_v = (v(outsp) + v(outsn))/2
let sum_cm_v = (v(sump) + v(sumn))/2
let outs_mv = (v(outsp) - v(outsn))*1e3
let out_mv = (v(outp) - v(outn))*1e3
let cap_network_um2 = v(area)
let cap_cc_um2 = v(areacc)
print stage_ota_ua stage_bias_ua outs_cm_v sum_cm_v outs_mv out_mv cap_network_um2 cap_cc_um2

* gains from the source at 10 kHz, the chain's corner and the stage's own response
ac dec 40 10 10meg
let chain = db(v(outsp) - v(outsn))
let first = db(v(outp) - v(outn))
let alone = db(v(outpr) - v(outnr))
let stage_db = chain - first
meas ac chain_gain_db find chain at=10k
meas ac first_gain_db find first at=10k
meas ac alone_gain_db find alone at=10k
meas ac stage_dc_db find stage_db at=10
meas ac stage_200k_db find stage_db at=200k
meas ac stage_250k_db find stage_db at=250k
meas ac stage_peak_db max stage_db
meas ac chain_1meg_db find chain at=1meg
let first_loss_db = alone_gain_db - first_gain_db
let rejection_1meg_db = chain_gain_db - chain_1meg_db
let droop = chain - chain_gain_db
meas ac chain_f3db_hz when droop=-3 fall=1
let chain_f3db_khz = chain_f3db_hz/1000
print first_loss_db rejection_1meg_db chain_f3db_khz

* stage's own offset at the source: what it adds at OUTS beyond its dc gain times the first's
let stage_offset_mv = (op1.outs_mv - 10^(stage_dc_db/20)*op1.out_mv)/10^(chain_gain_db/20)
print stage_offset_mv

* noise from 1 Hz to 250 kHz at the source, first stage alone and with the stage on it, then the chain
noise v(outpr, outnr) vip dec 20 0.9952679264 250.01k
let alone_uvrms = inoise_total*1e6
print alone_uvrms
noise v(outp, outn) vip dec 20 0.9952679264 250.01k
let first_uvrms = inoise_total*1e6
print first_uvrms
set first_value = "$&first_uvrms"
noise v(outsp, outsn) vip dec 20 0.9952679264 250.01k
let chain_uvrms = inoise_total*1e6
let stage_share_uvrms = sqrt(chain_uvrms^2 - $first_value^2)
print chain_uvrms stage_share_uvrms
setplot previous
wrdata chain_noise_density.txt inoise_spectrum
.endc
.end
