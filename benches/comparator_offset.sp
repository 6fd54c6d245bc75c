Giebra comparator offset: the input at which the decision flips, by a binary search inside one run

.param vdd=0.8 vddd=1.2
.param vcm={vdd/2}
.param vid=0
.param vos=0
.options method=gear reltol=1e-4

.include ../cells/comparator.spice

* supplies
Vvddd vddd 0 {vddd}
Rrst vddd rst_n 1k
Vvss vss 0 0

* inputs through the same 10 kohm as the decision bench, vos in series with INP for tests
Vcm cm 0 {vcm}
Vdiff vid 0 {vid}
Einp inp_src cm vid 0 0.5
Einn inn_src cm vid 0 -0.5
Rinp inp_src inp_vos 10k
Vos inp inp_vos {vos}
Rinn inn_src inn 10k

* one strobe, high from 1 us to 1.5 us
Vclk clk_src 0 pulse(0 {vddd} 1u 5n 5n 0.495u 4u)
Rclk clk_src clk 1k
Xstrobe strobe clk vddd vss sg13g2_buf_1

Xdut vddd vss inp inn strobe rst_n q qb comparator
Xloadq q_buf q vddd vss sg13g2_buf_1
Xloadqb qb_buf qb vddd vss sg13g2_buf_1

* the NOR latch powers up undefined, so every trial starts it at Q low
.ic v(q)=0 v(qb)={vddd}

* Q high means that INP won. Twelve halvings of +-20 mV leave 10 uV.
.control
let low = -20m
let high = 20m
let trials = 0
let decided = 0
while trials < 12
  let middle = (low + high)/2
  alterparam vid = $&middle
  reset
  tran 2n 1.8u
  let half = v(vddd)[0]/2
  meas tran vq find v(q) at=1.75u
  let trials = trials + 1
  if vq gt half
    let high = middle
  else
    let low = middle
  end
  let decided = decided + 1
  destroy
end

* an edge that never moved means the flip lies outside the range
let offset_mv = (low + high)/2*1000
if (high lt 19m) & (low gt -19m) & (decided = 12)
  echo "offset_mv = $&offset_mv"
else
  echo "comparator offset: no flip inside +-20 mV, no figure printed"
end
.endc

.end
