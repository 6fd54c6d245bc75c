Giebra comparator: decisions at +-5 and +-1 mV, decision delay, VDDD charge and the latch clear

.param vdd=0.8 vddd=1.2
.param vcm={vdd/2}
.options method=gear reltol=1e-4

.include ../cells/comparator.spice

* supplies
Vvddd vddd 0 {vddd}
Vcell vddd vddd_cell 0
Vvss vss 0 0

* inputs, one step per 4 us
Vcm cm 0 {vcm}
Vdiff vid 0 pwl(0 5m 3.99u 5m 4u -5m 7.99u -5m 8u 1m 11.99u 1m 12u -1m 15.99u -1m 16u 5m)
Einp inp_src cm vid 0 0.5
Einn inn_src cm vid 0 -0.5
Rinp inp_src inp 10k
Rinn inn_src inn 10k

* strobe, high for the last 0.5 us of each step
Vclk clk_src 0 pulse(0 {vddd} 3.5u 5n 5n 0.495u 4u)
Rclk clk_src clk 1k
Xstrobe strobe clk vddd vss sg13g2_buf_1

* reset asserted after the fifth decision, which leaves Q high
Vrst rst_src 0 pwl(0 {vddd} 21u {vddd} 21.01u 0)
Rrst rst_src rst_n 1k

Xdut vddd_cell vss inp inn strobe rst_n q qb comparator

* one standard-cell input on each output
Xloadq q_buf q vddd vss sg13g2_buf_1
Xloadqb qb_buf qb vddd vss sg13g2_buf_1

* the NOR latch powers up undefined, so start it at Q low to make the first read count
.ic v(q)=0 v(qb)={vddd}

.tran 1n 22.5u

* reads 0.25 us after each strobe falls
.control
run
let half = v(vddd)[0] / 2

* a failed measure keeps its sentinel, so a missing figure is caught below
let vq_pos5 = -1e9
let vq_neg5 = -1e9
let vq_pos1 = -1e9
let vq_neg1 = -1e9
let t_decide = -1e9
let charge = -1e9
let vq_pos5_again = -1e9
let vq_reset = -1e9
meas tran vq_pos5 find v(q) at=4.25u
meas tran vq_neg5 find v(q) at=8.25u
meas tran vq_pos1 find v(q) at=12.25u
meas tran vq_neg1 find v(q) at=16.25u
meas tran vq_pos5_again find v(q) at=20.25u
meas tran vq_reset find v(q) at=22u
meas tran t_decide trig v(strobe) val=$&half rise=1 targ v(q) val=$&half rise=1
meas tran charge integ i(vcell) from=3.45u to=4.45u
let missing = (vq_pos5 lt -1e8) + (vq_neg5 lt -1e8) + (vq_pos1 lt -1e8) + (vq_neg1 lt -1e8) + (t_decide lt -1e8) + (charge lt -1e8)
let missing = missing + (vq_pos5_again lt -1e8) + (vq_reset lt -1e8)

* logic levels against half of VDDD
let q_pos5 = vq_pos5 gt half
let q_neg5 = vq_neg5 gt half
let q_pos1 = vq_pos1 gt half
let q_neg1 = vq_neg1 gt half
let t_decide_ns = t_decide * 1e9
let vddd_charge_fc = charge * 1e15
let decision_errors = (1 - q_pos5) + q_neg5 + (1 - q_pos1) + q_neg1
let clear_errors = (vq_pos5_again lt half) + (vq_reset gt half)

if missing = 0
  echo "q_pos5 = $&q_pos5"
  echo "q_neg5 = $&q_neg5"
  echo "q_pos1 = $&q_pos1"
  echo "q_neg1 = $&q_neg1"
  echo "t_decide_ns = $&t_decide_ns"
  echo "vddd_charge_fc = $&vddd_charge_fc"
  echo "decision_errors = $&decision_errors"
  echo "clear_errors = $&clear_errors"
else
  echo "comparator bench: $&missing measures found nothing, no figures printed"
end
.endc

.end
