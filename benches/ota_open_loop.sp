Giebra OTA open loop: unity-gain frequency of the core alone, loaded as in the channel

.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.include ../cells/ota.spice
.param vdd=0.8 vddd=1.2

VDDA vdda 0 {vdd}
IBIAS 0 ibias 2u
XBIAS vdda 0 ibias vbn vbp vocm csen bias
.include common/select.inc
XDUT vdda 0 inp inn outp outn outp outn senc vbn vbp vocm xp xn ota

* trim DAC at midscale, 1000000, with the half element on XN as during the search, so the
* first stage carries its current as in the channel
VHIGH high 0 {vddd}
XDAC vdda 0 vbp xp xn high 0 0 0 0 0 0 0 high high high high high high 0 high trim_dac

* Each input's dc level comes from a copy of the channel's own divider: the 0.4 V source
* through 200 ohm and R1, and the opposite output through R2. Its summing nodes are held still by
* 1 F and reach the inputs through 1 GH, so the loop is open at every frequency swept and each
* output carries R2 and all of Cf, as in the stability budget. We do not bias through
* scaled-up resistors, because the wells' leakage then pulls the inputs about 40 mV low at fast_hot.
.include ../cells/rc_network.spice
VCM cm 0 0.4
RSP cm srcp 200
RSN cm srcn 200
XRC srcp srcn dcp dcn outp outn 0 rc_network
CHP dcp 0 1
CHN dcn 0 1
LDP dcp inp 1g
LDN dcn inn 1g
CBP inp sp 1
CBN inn sn 1
VIP sp 0 dc 0 ac 0.5
VIN sn 0 dc 0 ac 0.5 180

* n-wells of the bulk-driven devices, as in giebra_core
XDW1A inp 0 ddnwpsub w=44.7u l=40.52u
XDW1B inp 0 ddnwpsub w=44.7u l=40.52u
XDW2A inn 0 ddnwpsub w=44.7u l=40.52u
XDW2B inn 0 ddnwpsub w=44.7u l=40.52u
XDW3 senc 0 ddnwpsub w=7.56u l=8.64u
XDW4 vocm 0 ddnwpsub w=7.56u l=8.64u

* each output also carries the bench's 2 pF load
CLP outp 0 2p
CLN outn 0 2p

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let in_cm_v = (v(inp) + v(inn))/2
print out_cm_v in_cm_v

ac dec 40 10 1g
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=10
let a0 = 10^(dc_gain_db/20)

* wu is the gain-bandwidth product, gm_b/Cc, read at 1 MHz where the gain falls at 20 dB a decade.
* The outputs' 3.4 pF put the second pole below wu, so the 0 dB crossing itself lies lower.
meas ac gain_1mhz_db find gain at=1meg
let wu_mhz = 10^(gain_1mhz_db/20)
meas ac crossing_hz when gain=0 fall=1
let crossing_mhz = crossing_hz/1e6
print wu_mhz crossing_mhz a0
.endc
.end
