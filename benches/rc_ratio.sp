Giebra rc_network: R2/(R1 + 200 ohm) of each side at dc, the ratio that sets the gain

.param vdd=0.8

* Each summing node is held at 0.4 V, the channel's input common mode. The source sits 10 mV
* above it behind the 200 ohm of the channel's source, and the far end of R2 10 mV below, so
* the two currents stand in the ratio R2/(R1 + 200 ohm).
VSRCP srcp 0 0.41
VSRCN srcn 0 0.41
RSP srcp inp 200
RSN srcn inn 200
VSUMP sump 0 0.4
VSUMN sumn 0 0.4
VOUTN outn 0 0.39
VOUTP outp 0 0.39
XRC inp inn sump sumn outp outn 0 rc_network

.control
op
.include measure/rc_ratio.inc
* both sides under one name, so that each is judged
echo "ratio = $&ratio_p"
echo "ratio = $&ratio_n"
print ratio_p ratio_n
.endc
.end
