Giebra OTA open loop: unity-gain frequency of the core alone, loaded as in the channel

.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/ota.spice
.param vdd=0.8 vddd=1.2

VDDA vdda 0 {vdd}
IBIAS 0 ibias 2u
XBIAS vdda 0 ibias vbn vbp vocm bias
XDUT vdda 0 inp inn outp outn outp outn senc vbn vbp vocm xp xn ota

* trim DAC at midscale, 1000000, with the half element on XN as during the search, so the
* first stage carries its current as in the channel
VHIGH high 0 {vddd}
XDAC vdda 0 vbp xp xn high 0 0 0 0 0 0 0 high high high high high high 0 high trim_dac

* R1 and R2 scaled up 10,000 times set the channel's operating point without loading it.
* The 1 F capacitors hold the inputs at the ac drive, so the loop is open at every frequency swept.
VCM cm 0 0.4
RIP inp cm 398meg
RIN inn cm 398meg
RFP outn inp 4.2g
RFN outp inn 4.2g
CBP inp sp 1
CBN inn sn 1
VIP sp 0 dc 0 ac 0.5
VIN sn 0 dc 0 ac 0.5 180

* each output: the 2 pF load, R2, and all of Cf as if the summing node stood still, as in the stability budget
CLP outp 0 2p
CLN outn 0 2p
CFP outp 0 1.35p
CFN outn 0 1.35p
VSUM sum 0 0.4
R2P outp sum 427k
R2N outn sum 427k

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = (v(inp) + v(inn))/2
print out_cm_v in_cm_v

ac dec 40 10 1g
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=10

* wu is the gain-bandwidth product, gm_b/Cc, read at 1 MHz where the gain falls at 20 dB a decade.
* The outputs' 3.4 pF put the second pole below wu, so the 0 dB crossing itself lies lower.
meas ac gain_1mhz_db find gain at=1meg
let wu_mhz = 10^(gain_1mhz_db/20)
meas ac crossing_hz when gain=0 fall=1
let crossing_mhz = crossing_hz/1e6
print wu_mhz crossing_mhz
.endc
.end
