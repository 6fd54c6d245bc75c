Giebra dac_step: output offset change from code 63 to 64 and for the half element, at the source

.include common/cells.inc
.param vdd=0.8 vddd=1.2
.param code=63 half_on_xp=0

* A 1 Tohm shunt at every node lets the later operating points converge. Without it gmin and
* source stepping failed at slow_cold with R1 a fifth short, on the rppd segments' inner nodes.
* It draws under 1 pA, against the DAC's 20 nA unit.
.options rshunt=1e12

.include common/supplies.inc
VIP sp 0 0.4
VIN sn 0 0.4

* held code and half element, each bit through 1 kohm
VT6 t6 0 {vddd*(floor(code/64) - 2*floor(code/128))}
VT5 t5 0 {vddd*(floor(code/32) - 2*floor(code/64))}
VT4 t4 0 {vddd*(floor(code/16) - 2*floor(code/32))}
VT3 t3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
VT2 t2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
VT1 t1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
VT0 t0 0 {vddd*(code - 2*floor(code/2))}
VHALF th 0 {vddd*half_on_xp}
RT6 t6 trim6 1k
RT5 t5 trim5 1k
RT4 t4 trim4 1k
RT3 t3 trim3 1k
RT2 t2 trim2 1k
RT1 t1 trim1 1k
RT0 t0 trim0 1k
RHALF th half 1k
RSTB 0 strobe 1k
RRST vddd rst_n 1k
.include common/select.inc

XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

.control
* Each op starts a plot of its own, so the readings are carried across in variables.
op
let high = v(vddd)/2
let code_read = 64*(v(trim6) gt high) + 32*(v(trim5) gt high) + 16*(v(trim4) gt high) + 8*(v(trim3) gt high)
let code_read = code_read + 4*(v(trim2) gt high) + 2*(v(trim1) gt high) + (v(trim0) gt high)
let half_read = v(half) gt high
let below = v(outp) - v(outn)
set code_below = "$&code_read"
set half_below = "$&half_read"
set out_below = "$&below"

alterparam code=64
reset
op
let high = v(vddd)/2
let code_read = 64*(v(trim6) gt high) + 32*(v(trim5) gt high) + 16*(v(trim4) gt high) + 8*(v(trim3) gt high)
let code_read = code_read + 4*(v(trim2) gt high) + 2*(v(trim1) gt high) + (v(trim0) gt high)
let half_read = v(half) gt high
let above = v(outp) - v(outn)
set code_above = "$&code_read"
set half_above = "$&half_read"
set out_above = "$&above"

alterparam half_on_xp=1
reset
op
let high = v(vddd)/2
let code_read = 64*(v(trim6) gt high) + 32*(v(trim5) gt high) + 16*(v(trim4) gt high) + 8*(v(trim3) gt high)
let code_read = code_read + 4*(v(trim2) gt high) + 2*(v(trim1) gt high) + (v(trim0) gt high)
let half_read = v(half) gt high
let moved = v(outp) - v(outn)

* Steps are positive when the output falls, as for a code above midscale.
let held = ($code_below eq 63) and ($half_below eq 0) and ($code_above eq 64) and ($half_above eq 0)
let held = held and (code_read eq 64) and (half_read eq 1)
if held
  let dac_step_mv = ($out_below - $out_above)/10*1000
  let half_step_mv = ($out_above - moved)/10*1000
  let half_ratio = half_step_mv/dac_step_mv
  print dac_step_mv half_step_mv half_ratio
else
  echo "Error: codes read $code_below, $code_above, $&code_read and half $half_below, $half_above, $&half_read"
end
.endc
.end
