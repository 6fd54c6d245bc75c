Giebra channel-select study: the stage's noise gain, from a source in series with its OTA's inputs

.include ../benches/common/cells.inc
.include rauch_network.spice
.include ota_quarter.spice
.include stage.spice
.param vdd=0.8 vddd=1.2
.param rs=200k ks=1 kg=1 q=1 f0=250k quarter=0

* first stage as in the noise bench, no signal
.include ../benches/common/supplies.inc
.include ../benches/common/midscale.inc
VIP sp 0 dc 0.4
VIN sn 0 dc 0.4
XDUT vdda vddd 0 inp inn outp outn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp csen giebra_analog

* stage with 1 V differential between its summing nodes and its OTA's inputs
VDDS vdds 0 {vdd}
VDDB vddb 0 {vdd}
IBIASS 0 ibiass 2u
XSTAGE vdds vddb vddd 0 ibiass outp outn outsp outsn outsp outsn sump sumn pinp pinn stage
+ rs={rs} ks={ks} kg={kg} q={q} f0={f0} quarter={quarter}
VNGP pinp sump dc 0 ac 0.5
VNGN pinn sumn dc 0 ac 0.5 180

* The same OTA's first-stage outputs driven by a differential current, as its pair's and loads'
* drain noise drives them. This path keeps the OTA's input capacitance on the network's side,
* where the series source above cannot put it.
INGP xstage.xp 0 dc 0 ac 0
INGN xstage.xn 0 dc 0 ac 0 180
CLSP outsp 0 2p
CLSN outsn 0 2p

.control
op
ac dec 40 1k 10meg
let noise_gain = mag(v(outsp) - v(outsn))
meas ac ng_10k find noise_gain at=10k
meas ac ng_100k find noise_gain at=100k
meas ac ng_200k find noise_gain at=200k
meas ac ng_250k find noise_gain at=250k
meas ac ng_1meg find noise_gain at=1meg
meas ac ng_peak max noise_gain

* drain-driven transfer, scaled to the series source's gain at 10 kHz where no capacitance counts
alter @vngp[acmag] = 0
alter @vngn[acmag] = 0
alter @ingp[acmag] = 0.5u
alter @ingn[acmag] = 0.5u
ac dec 40 1k 10meg
let drain = mag(v(outsp) - v(outsn))
meas ac drain_10k find drain at=10k
let drain_gain = drain/drain_10k*ac1.ng_10k
meas ac ngd_100k find drain_gain at=100k
meas ac ngd_200k find drain_gain at=200k
meas ac ngd_250k find drain_gain at=250k
meas ac ngd_1meg find drain_gain at=1meg
meas ac ngd_peak max drain_gain
.endc
.end
