Giebra calibration: reset to 33 us after DONE, offset before and after, VDDA current and code, then CSEN and the stage

.include common/cells.inc
.param vdd=0.8 vddd=1.2
.param vinject=0 csen_rise=58u

VDDA vdda 0 pwl(0 0 2u {vdd})
VDDD vddd 0 pwl(0 0 2u {vddd})
IBIAS 0 ibias pwl(0 0 2u 2u)
VCM cm 0 pwl(0 0 2u 0.4)
VRST rst_src 0 pwl(0 0 10u 0 10.005u {vddd})
.include common/logic_drive.inc
* source, with an injected offset in series with INP and a 4 mV step once each mode's offset is
* read, which gives the run's own gain to OUT and then to OUTS
VINJECT injp cm pwl(0 {vinject} 52u {vinject} 52.1u {vinject + 4m} 58u {vinject + 4m} 58.1u {vinject}
+ 70u {vinject} 70.1u {vinject + 4m})
RSP injp inp 200
RSN cm inn 200
CLP outp 0 2p
CLN outn 0 2p
CLSP outsp 0 2p
CLSN outsn 0 2p

* channel-select mode from 58 us, once the default mode's figures are read; csen_rise moves it
* before the release (the mode from reset) or into the search
VCSEN csen_src 0 pwl(0 0 {csen_rise} 0 {csen_rise + 5n} {vddd})
RCSEN csen_src csen 1k

XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias clk rst_n csen done trim6 trim5 trim4 trim3 trim2 trim1 trim0
+ giebra

* DONE is due 36 us after the release, so the run ends about 33 us after it
.control
tran 20n 79u 0 50n
let out_diff = v(outp) - v(outn)
let in_diff = v(injp) - v(cm)

* DONE is due 36 us after the release; the settle window must close before the step
meas tran done_s when v(done)=0.6 rise=1
let settle_start = done_s + 3u
let settle_stop = done_s + 6u
if settle_stop gt 52u
  echo "Error: DONE at $&done_s s leaves no settle window before the gain step"
else

  * gain from the source, from the step
  let stepped_from = 55u
  let stepped_to = 58u
  .include measure/step_gain.inc

  * offsets at the source: the settle phase at code 1000000, the last 3 us before the first
  * trial, and after DONE
  meas tran before avg out_diff from=15u to=18u
  let offset_before_mv = before/gain*1000
  let offset_mv = after/gain*1000
  meas tran idda avg i(vdda) from=$&settle_start to=$&settle_stop
  let idd_ua = -idda*1e6

  meas tran bit6 find v(trim6) at=$&settle_stop
  meas tran bit5 find v(trim5) at=$&settle_stop
  meas tran bit4 find v(trim4) at=$&settle_stop
  meas tran bit3 find v(trim3) at=$&settle_stop
  meas tran bit2 find v(trim2) at=$&settle_stop
  meas tran bit1 find v(trim1) at=$&settle_stop
  meas tran bit0 find v(trim0) at=$&settle_stop
  let high = v(vddd)[length(v(vddd)) - 1]/2
  let code = 64*(bit6 gt high) + 32*(bit5 gt high) + 16*(bit4 gt high) + 8*(bit3 gt high) + 4*(bit2 gt high) + 2*(bit1 gt high) + (bit0 gt high)
  let done_us = done_s*1e6

  * The trim must hold once CSEN raises every vbp current by half. The mode's gain is within
  * 0.2 dB of the default's, so the default's gain refers its output offset to the source.
  * The output settles about 9 us after CSEN rises: from 3 to 6 us it read 0.045 mV short of the
  * final value on the worst sample at fast_hot.
  meas tran after_select avg out_diff from=67u to=70u
  let offset_select_mv = after_select/gain*1000

  * The stage's output in the same window, 9 to 12 us after CSEN rises, so its offset row also
  * holds the wake within 20 us. The second 4 mV step gives the chain's own gain, read 6 to 9 us
  * after the step because the stage's Q of 1 overshoots by about 11 % and rings for 5 us.
  let first_step_gain_db = step_gain_db
  let out_diff = v(outsp) - v(outsn)
  let settle_start = 67u
  let settle_stop = 70u
  let stepped_from = 76u
  let stepped_to = 79u
  .include measure/step_gain.inc
  let chain_step_gain_db = step_gain_db
  let step_gain_db = first_step_gain_db
  let outs_cm_wave = (v(outsp) + v(outsn) - v(vdda))/2
  meas tran outs_cm avg outs_cm_wave from=67u to=70u
  meas tran idda_select avg i(vdda) from=67u to=70u
  if gain le 0
    echo "Error: the chain's step gain is $&gain, the stage did not follow the step"
  else
    let offset_outs_mv = after/gain*1000
    let outs_cm_mv = outs_cm*1000
    let idd_select_ua = -idda_select*1e6

    * the code at 70 us against the code at DONE
    meas tran late6 find v(trim6) at=70u
    meas tran late5 find v(trim5) at=70u
    meas tran late4 find v(trim4) at=70u
    meas tran late3 find v(trim3) at=70u
    meas tran late2 find v(trim2) at=70u
    meas tran late1 find v(trim1) at=70u
    meas tran late0 find v(trim0) at=70u
    let code_late = 64*(late6 gt high) + 32*(late5 gt high) + 16*(late4 gt high) + 8*(late3 gt high) + 4*(late2 gt high) + 2*(late1 gt high) + (late0 gt high)
    let code_change = abs(code_late - code)
    print offset_mv offset_before_mv idd_ua code done_us step_gain_db offset_select_mv
    print offset_outs_mv chain_step_gain_db outs_cm_mv idd_select_ua code_change
  end
end
.endc
.end
