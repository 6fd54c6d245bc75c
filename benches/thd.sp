Giebra thd: 20 kHz at 400 mV peak-to-peak differential output

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 sin(0.4 10.2m 20k)
VIN sn 0 dc 0.4 sin(0.4 -10.2m 20k)
XDUT vdda vddd 0 inp inn outp outn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half cmp giebra_analog

* two periods to settle, four to analyse in benches/thd.py
.control
tran 50n 300u 0 50n
wrdata thd_wave.txt v(outp) v(outn)
.endc
.end
