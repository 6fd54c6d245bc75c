Giebra supply order: VDDD first, VDDA 90 us later, reset held until 10 us after all is valid

.include common/cells.inc
.param vdd=0.8 vddd=1.2

VDDD vddd 0 pwl(0 0 10u {vddd})
VDDA vdda 0 pwl(0 0 90u 0 100u {vdd})
IBIAS 0 ibias pwl(0 0 90u 0 100u 2u)
VCM cm 0 pwl(0 0 90u 0 100u 0.4)
VRST rst_src 0 pwl(0 0 110u 0 110.005u {vddd})
.include common/logic_drive.inc
* a 4 mV step once the offset is read gives the run's own gain
VSTEP injp cm pwl(0 0 158u 0 158.1u 4m)
RSP injp inp 200
RSN cm inn 200
CLP outp 0 2p
CLN outn 0 2p
CLSP outsp 0 2p
CLSN outsn 0 2p

* channel-select mode off
RCSEN 0 csen 1k
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias clk rst_n csen done trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ giebra

.control
tran 20n 166u 0 50n
let out_diff = v(outp) - v(outn)
let in_diff = v(injp) - v(cm)
meas tran done_s when v(done)=0.6 rise=1
let settle_start = done_s + 3u
let settle_stop = done_s + 10u
if settle_stop gt 158u
  echo "Error: DONE at $&done_s s leaves no settle window before the gain step"
else
  let stepped_from = 161u
  let stepped_to = 166u
  .include measure/step_gain.inc
  let offset_mv = after/gain*1000
  let done_us = done_s*1e6
  print offset_mv done_us
end
.endc
.end
