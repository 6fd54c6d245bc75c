Giebra psrr: differential gain over the differential output from VDDA, at 100 kHz

.include common/cells.inc
.param vdd=0.8 vddd=1.2

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 0
VIN sn 0 dc 0.4 ac 0
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

.control
op

* supply ripple alone
alter vdda acmag=1
ac dec 10 10k 1meg
let supply = mag(v(outp) - v(outn))
meas ac supply_gain find supply at=100k
set supply_at_100k = "$&supply_gain"

* signal alone
alter vdda acmag=0
alter vip acmag=0.5
alter vin acmag=0.5
alter vin acphase=180
ac dec 10 10k 1meg
let signal = mag(v(outp) - v(outn))
meas ac signal_gain find signal at=100k

let psrr_db = 20*log10(signal_gain/$supply_at_100k)
print psrr_db
.endc
.end
