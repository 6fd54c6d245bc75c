Giebra channel: power-up from zero, own calibration, then a 10 kHz tone from DONE's rise

.include common/cells.inc
.param vdd=0.8 vddd=1.2

* everything ramps from zero over 10 us; reset is released 10 us after all is valid
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vddd})
IBIAS 0 ibias pwl(0 0 10u 2u)
VCM cm 0 pwl(0 0 10u 0.4)
VRST rst_src 0 pwl(0 0 20u 0 20.005u {vddd})
.include common/logic_drive.inc

* 10 mV peak differential tone, switched on 10 us after DONE rises, so that the offset
* after calibration is read first; since counts microseconds from DONE's rise
BSINCE 0 since i=(v(done) > {vddd/2}) ? 1u : 0
CSINCE since 0 1p
RSINCE since 0 1e12
BTONE tone 0 v=(v(since) > 10) ? 5m*sin(2*pi*10k*time) : 0
ESP sp cm tone 0 1
ESN sn cm tone 0 -1
RSP sp inp 200
RSN sn inn 200
CLP outp 0 2p
CLN outn 0 2p
CLSP outsp 0 2p
CLSN outsn 0 2p

* channel-select mode off
RCSEN 0 csen 1k
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias clk rst_n csen done trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ giebra

.control
tran 20n 290u 0 50n
let out_diff = v(outp) - v(outn)
let in_diff = v(sp) - v(sn)
meas tran done_s when v(done)=0.6 rise=1
let offset_start = done_s + 3u
let offset_stop = done_s + 10u
let window_start = done_s + 30u
let window_stop = done_s + 230u
meas tran out_pp pp out_diff from=$&window_start to=$&window_stop
meas tran in_pp pp in_diff from=$&window_start to=$&window_stop
let tone_gain_db = 20*log10(out_pp/in_pp)
meas tran out_offset avg out_diff from=$&offset_start to=$&offset_stop
let offset_mv = out_offset/(out_pp/in_pp)*1000
let done_us = done_s*1e6
print tone_gain_db offset_mv done_us

* waveforms for the datasheet's plot
wrdata channel_wave.txt out_diff v(done) v(trim6) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc
.end
