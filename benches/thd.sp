Giebra thd: 20 kHz at 400 mV peak-to-peak differential output

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 0.5 sin(0.4 10m 20k)
VIN sn 0 dc 0.4 ac 0.5 180 sin(0.4 -10m 20k)
XDUT vdda vddd 0 inp inn outp outn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp csen giebra_analog

* The input is set from this corner's own gain at 20 kHz, so that the output is 400 mVppd.
* Two periods settle, four are analysed in benches/thd.py, which prints the swing.
.control
ac lin 1 20k 20k
let gain_20k = mag(v(outp) - v(outn))
let amplitude = 0.1/gain_20k
let amplitude_neg = -amplitude
print gain_20k amplitude
alter @vip[sin] = [ 0.4 $&amplitude 20k ]
alter @vin[sin] = [ 0.4 $&amplitude_neg 20k ]
tran 50n 300u 0 50n
wrdata thd_wave.txt v(outp) v(outn)
.endc
.end
