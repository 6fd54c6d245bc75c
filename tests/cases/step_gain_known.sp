Known channel for the step-gain measure: a gain and an offset typed in, with a step of the source

.param gain=10.5 offset=1m step=4m

* The source steps at 20 us. The output is the gain times the source and the offset, through
* a 0.1 us lag, so the windows read settled values.
VIN injp cm pwl(0 0 20u 0 20.1u {step})
VCM cm 0 0.4
BOUT out 0 v={gain}*(v(injp) - v(cm) + {offset})
ROUT out outd 1k
COUT outd 0 100p

.control
tran 10n 30u
let out_diff = v(outd)
let in_diff = v(injp) - v(cm)
let settle_start = 10u
let settle_stop = 19u
let stepped_from = 25u
let stepped_to = 30u
.include ../../benches/measure/step_gain.inc
let offset_mv = after/gain*1000
print step_gain_db offset_mv gain
.endc
.end
