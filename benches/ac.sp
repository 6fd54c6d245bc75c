Giebra ac: gain at 10 kHz and -3 dB corner from the source, midscale code, and with CSEN high the chain to OUTS

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 0.5
VIN sn 0 dc 0.4 ac 0.5 180
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

.control
op

* headroom of the first stage
let tail_vsd_v = v(vdda) - v(xdut.xcore.xota.tail)
let pair_vsd_v = v(xdut.xcore.xota.tail) - v(xdut.xcore.xp)
let load_vds_v = v(xdut.xcore.xp)
let bulk_forward_v = v(xdut.xcore.xota.tail) - v(xdut.xcore.sump)
let out_cm_v = (v(outp) + v(outn))/2
print tail_vsd_v pair_vsd_v load_vds_v bulk_forward_v out_cm_v
if v(csen_level) gt 0.1
  set select = 1
  let outs_cm_v = (v(outsp) + v(outsn))/2
  let outs_cm_error_mv = (outs_cm_v - v(vdda)/2)*1000
  print outs_cm_v outs_cm_error_mv
else
  set select = 0
end

ac dec 40 100 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10k
let droop = gain - gain_db
meas ac f3db_hz when droop=-3 fall=1
let f3db_khz = f3db_hz/1000
print f3db_khz

* channel-select mode: the chain from the source to OUTS, and its rejection at 1 MHz
if $select eq 1
  let chain = db(v(outsp) - v(outsn))
  meas ac chain_gain_db find chain at=10k
  meas ac chain_1meg_db find chain at=1meg
  let chain_droop = chain - chain_gain_db
  meas ac chain_f3db_hz when chain_droop=-3 fall=1
  let chain_f3db_khz = chain_f3db_hz/1000
  let rejection_db = chain_gain_db - chain_1meg_db
  print chain_f3db_khz rejection_db
end

* response for the datasheet's plot
wrdata ac_response.txt gain
.endc
.end
