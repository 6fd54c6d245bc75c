Known loops for the loop bench's probe arithmetic: two poles each, differential and common mode

.param kdm=200 fdm1=1k fdm2=1meg kcm=40 fcm1=10k fcm2=300k
.include ../../benches/measure/probes.inc

* Each copy drives its outputs through 10 kohm into 10 kohm loads, so T = k/2 times the poles.
.subckt ideal_loop oap oan outp outn
RLP outp 0 10k
RLN outn 0 10k
BDM dm1 0 v=-{kdm}*(v(outp) - v(outn))/2
RDM1 dm1 dm2 1k
CDM1 dm2 0 {1/(6.283185307*1k*fdm1)}
EDM2 dm3 0 dm2 0 1
RDM2 dm3 dm4 1k
CDM2 dm4 0 {1/(6.283185307*1k*fdm2)}
BCM cm1 0 v=-{kcm}*(v(outp) + v(outn))/2
RCM1 cm1 cm2 1k
CCM1 cm2 0 {1/(6.283185307*1k*fcm1)}
ECM2 cm3 0 cm2 0 1
RCM2 cm3 cm4 1k
CCM2 cm4 0 {1/(6.283185307*1k*fcm2)}
BAP ap 0 v=v(dm4) + v(cm4)
BAN an 0 v=-v(dm4) + v(cm4)
ROP ap oap 10k
RON an oan 10k
.ends ideal_loop

X1 oap1 oan1 outp1 outn1 ideal_loop
X2 oap2 oan2 outp2 outn2 ideal_loop
X3 oap3 oan3 outp3 outn3 ideal_loop
X4 oap4 oan4 outp4 outn4 ideal_loop

.control
op
ac dec 40 10 100meg
.include ../../benches/measure/tian.inc
.endc
.end
