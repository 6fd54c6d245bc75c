Giebra pair sweep: one half of an OTA input device at its own 15 uA, bulk swept around 0.4 V

.param vdd=0.8 vddd=1.2

* XM1A of the OTA, drain at the second stage's gate level
XM1A drain gate source bulk sg13_lv_pmos w=140u l=8u ng=14
VGATE gate 0 0
VDRAIN drain 0 0.28
VBULK bulk 0 0.4
* the tail's share, hung from VDDA so that its room (VDDA - VSG) is printed
VDDA vdda 0 {vdd}
ISOURCE vdda source 15u

* At constant current the source moves by gm_b/(gm + gm_b + gds) for a bulk step and by
* gm/(gm + gm_b + gds) for a gate step, so their ratio is eta.
.control
dc vbulk 0.3 0.5 0.01
let vsg = v(source)
let bulk_forward = v(source) - v(bulk)
meas dc vsg_v find vsg at=0.4
meas dc bulk_forward_v find bulk_forward at=0.4
let tail_room = v(vdda) - v(source)
meas dc tail_room_v find tail_room at=0.4
let dvs_dvb = deriv(v(source))
meas dc source_per_bulk find dvs_dvb at=0.4
set per_bulk = "$&source_per_bulk"

dc vgate -0.01 0.01 0.01
let dvs_dvg = deriv(v(source))
meas dc source_per_gate find dvs_dvg at=0
set per_gate = "$&source_per_gate"

dc isource 14.5u 15.5u 0.5u
let dvs_di = deriv(v(source))
meas dc source_per_amp find dvs_di at=15u

let eta = $per_bulk/$per_gate
let gm_total = 1/source_per_amp
let gmb_us = gm_total*eta/(1 + eta)*1e6
let gm_us = gm_total/(1 + eta)*1e6
let gmb_per_id = gmb_us/15
print eta gmb_us gm_us gmb_per_id
.endc
.end
