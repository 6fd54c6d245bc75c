Giebra supply order: VDDD first, VDDA 90 us later, reset held until 10 us after all is valid

.include common/cells.inc
.param vdd=0.8 vddd=1.2

VDDD vddd 0 pwl(0 0 10u {vddd})
VDDA vdda 0 pwl(0 0 90u 0 100u {vdd})
IBIAS 0 ibias pwl(0 0 90u 0 100u 2u)
VCM cm 0 pwl(0 0 90u 0 100u 0.4)
VRST rst_src 0 pwl(0 0 110u 0 110.005u {vddd})
.include common/logic_drive.inc
RSP cm inp 200
RSN cm inn 200
CLP outp 0 2p
CLN outn 0 2p

XDUT vdda vddd 0 inp inn outp outn ibias clk rst_n done trim6 trim5 trim4 trim3 trim2 trim1 trim0 giebra

.control
tran 20n 160u 0 50n
let out_diff = v(outp) - v(outn)
meas tran done_us when v(done)=0.6 rise=1
let settle_start = done_us + 3u
let settle_stop = done_us + 10u
meas tran after avg out_diff from=$&settle_start to=$&settle_stop
let offset_mv = after/10*1000
let done_us = done_us*1e6
print offset_mv done_us
.endc
.end
