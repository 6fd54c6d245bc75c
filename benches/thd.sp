Giebra thd: 20 kHz at 400 mV peak-to-peak differential output, at OUTS with CSEN high

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 0.5 sin(0.4 10m 20k)
VIN sn 0 dc 0.4 ac 0.5 180 sin(0.4 -10m 20k)
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

* The input is set from this corner's own gain at 20 kHz, so that the output is 400 mVppd.
* Two periods settle, four are analysed in benches/thd.py, which prints the swing.
.control
op
if v(csen_level) gt 0.1
  set select = 1
else
  set select = 0
end
ac lin 1 20k 20k
if $select eq 1
  let gain_20k = mag(v(outsp) - v(outsn))
else
  let gain_20k = mag(v(outp) - v(outn))
end
let amplitude = 0.1/gain_20k
let amplitude_neg = -amplitude
print gain_20k amplitude
alter @vip[sin] = [ 0.4 $&amplitude 20k ]
alter @vin[sin] = [ 0.4 $&amplitude_neg 20k ]
tran 50n 300u 0 50n
if $select eq 1
  wrdata thd_wave.txt v(outsp) v(outsn)
else
  wrdata thd_wave.txt v(outp) v(outn)
end
.endc
.end
