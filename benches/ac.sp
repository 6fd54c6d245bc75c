Giebra ac: gain at 10 kHz and -3 dB corner from the source, midscale code

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 0.5
VIN sn 0 dc 0.4 ac 0.5 180
XDUT vdda vddd 0 inp inn outp outn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp csen giebra_analog

.control
op

* headroom of the first stage
let tail_vsd_v = v(vdda) - v(xdut.xcore.xota.tail)
let pair_vsd_v = v(xdut.xcore.xota.tail) - v(xdut.xcore.xp)
let load_vds_v = v(xdut.xcore.xp)
let bulk_forward_v = v(xdut.xcore.xota.tail) - v(xdut.xcore.sump)
let out_cm_v = (v(outp) + v(outn))/2
print tail_vsd_v pair_vsd_v load_vds_v bulk_forward_v out_cm_v

ac dec 40 100 100meg
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=10k
let droop = gain - gain_db
meas ac f3db_hz when droop=-3 fall=1
let f3db_khz = f3db_hz/1000
print f3db_khz

* response for the datasheet's plot
wrdata ac_response.txt gain
.endc
.end
