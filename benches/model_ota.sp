Giebra model OTA: open-loop gain, input capacitance and input noise, loaded as in the channel

.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/ota.spice
.include ../cells/rc_network.spice
.include ../cells/comparator.spice
.include ../cells/cs_network.spice
.include ../cells/ota_cs.spice
.include ../cells/bias_cs.spice
.param vdd=0.8 vddd=1.2
* A 1 Tohm shunt at every node lets the operating point converge at slow_cold with the parked
* stage's floating nodes, where gmin stepping failed, as in the noise deck.
.options sparse rshunt=1e12

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
IBIAS 0 ibias 2u
XBIAS vdda 0 ibias vbn vbp vocm csen bias
.include common/select.inc
XDUT vdda 0 inp inn outp outn outp outn senc vbn vbp vocm xp xn ota

* trim DAC at 1000000 with the half element on XN, as during the search
XDAC vdda 0 vbp xp xn vddd 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd 0 vddd trim_dac

* input wells, the ddnwpsub lines of giebra_core (written by scripts/model_bench.py)
.include wells.inc

* Each input's dc level is the channel's divider between the 0.4 V source, through 200 ohm
* and R1, and the opposite output, through R2 (values from the rc_network run, written by
* scripts/model_bench.py). It is fed through 1 GH, so the loop is open at every frequency
* swept. We do not bias through scaled-up resistors, because the wells' leakage then pulls
* the inputs 50 mV low at fast_hot and the dc gain comes out 15 % low.
.include network.inc
BSP dcp 0 v=(0.4*r2_ohm + v(outn)*(r1_ohm + 200))/(r1_ohm + 200 + r2_ohm)
BSN dcn 0 v=(0.4*r2_ohm + v(outp)*(r1_ohm + 200))/(r1_ohm + 200 + r2_ohm)
LDP dcp inp 1g
LDN dcn inn 1g
CBP inp sp 1
CBN inn sn 1
VIP sp 0 dc 0 ac 0.5
VIN sn 0 dc 0 ac 0.5 180

* output loads of the channel: the bench's 2 pF, the wire, the comparator, the rc_network
* cell with its summing nodes held still, so that R2 and Cf load each output, and the parked stage
CLP outp 0 2p
CLN outn 0 2p
CWP outp 0 15f
CWN outn 0 15f
XCMP vddd 0 outp outn 0 vddd q qb comparator
VSUM sum 0 0.4
XRC sum sum sum sum outp outn 0 rc_network

* the channel-select stage, parked as in every row of the specification, its network on the outputs
XCSN outp outn sumsp sumsn outsp outsn 0 cs_network
XOTAS vdda 0 sumsp sumsn outsp outsn outsp outsn sensc vbns vbps vocm xsp xsn ota_cs
XBIASS vdda 0 vbn 0 vbps vbns xsp xsn bias_cs
CLSP outsp 0 2p
CLSN outsn 0 2p

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = (v(inp) + v(inn))/2
print out_cm_v in_cm_v

* gain and phase of v(outp, outn) over v(inp, inn)
ac dec 40 10 100meg
let gain = (v(outp) - v(outn))/(v(inp) - v(inn))
let gain_mag = mag(gain)
let gain_phase = cph(gain)*180/pi
* the admittance into INP, per side
let input_y = -i(vip)/v(inp)
let input_c = imag(input_y)/(2*pi*real(frequency))
let input_g = real(input_y)
wrdata ota_response.txt gain_mag gain_phase input_c input_g

* differential input noise of the OTA with its DAC, bias and CMFB
noise v(outp, outn) vip dec 10 1 1meg
setplot previous
wrdata ota_noise.txt inoise_spectrum
.endc
.end
