Giebra model RC: R1, R2 and Cf of the rc_network cell alone, at the channel's operating point

.include ../cells/rc_network.spice

* Each side's summing node is held at 0.4 V by a source that reads its current.
* R1 sees 10 mV from INP, and R2 and Cf see 10 mV and the ac drive from the opposite output.
VINP inp 0 0.41
VINN inn 0 0.41
VSUMP sump 0 0.4
VSUMN sumn 0 0.4
VOUTN outn 0 dc 0.39 ac 1
VOUTP outp 0 dc 0.39 ac 1
XRC inp inn sump sumn outp outn 0 rc_network

.control
op
let r1p_ohm = -0.01/i(vinp)
let r1n_ohm = -0.01/i(vinn)
let r1_ohm = (r1p_ohm + r1n_ohm)/2
let r2_ohm = -0.02/(i(vsump) + i(vsumn) + i(vinp) + i(vinn))
print r1_ohm r2_ohm r1p_ohm r1n_ohm

* Cf from the transadmittance between the output and the summing node at 100 kHz
ac lin 1 100k 100k
let transadmittance = (i(vsump) + i(vsumn))/2
let cf_f = imag(transadmittance)/(2*pi*real(frequency))
let r2_ac_ohm = 1/real(transadmittance)
print cf_f r2_ac_ohm
.endc
.end
