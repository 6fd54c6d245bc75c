Giebra SAR search through d_cosim with a behavioural stand-in for the analog core

.param vdd=0.8 vddd=1.2
.param lsb=0.315m

.include ../../cells/giebra.spice

* stand-in analog core
* The input difference plays the offset. The comparator tracks while STROBE_IN is high and
* holds afterwards, like the StrongARM with its NOR latch, so a late read is still caught.
* The half element is worth one lsb of difference, half a step, and is on XN while HALF_IN is low.
* BOOST_IN and CSEN_IN only have their levels copied to internal nodes for the checks, and the
* channel-select outputs rest at VDDA/2.
.subckt giebra_analog VDDA VDDD VSS INP INN OUTP OUTN OUTSP OUTSN IBIAS STROBE_IN TRIM_IN6 TRIM_IN5
+ TRIM_IN4 TRIM_IN3 TRIM_IN2 TRIM_IN1 TRIM_IN0 HALF_IN RST_N CMP BOOST_IN CSEN_IN
Bcode code VSS V = 64*(V(TRIM_IN6,VSS) > vddd/2) + 32*(V(TRIM_IN5,VSS) > vddd/2)
+ + 16*(V(TRIM_IN4,VSS) > vddd/2) + 8*(V(TRIM_IN3,VSS) > vddd/2) + 4*(V(TRIM_IN2,VSS) > vddd/2)
+ + 2*(V(TRIM_IN1,VSS) > vddd/2) + (V(TRIM_IN0,VSS) > vddd/2)
Bhalf half VSS V = (V(HALF_IN,VSS) > vddd/2) - 0.5
Bdiff diff VSS V = 10*(V(INP,INN) - lsb*(2*V(code,VSS) - 127 + V(half,VSS)))
Bresidual residual VSS V = V(diff,VSS)/10/lsb
Boutp OUTP VSS V = V(VDDA,VSS)/2 + V(diff,VSS)/2
Boutn OUTN VSS V = V(VDDA,VSS)/2 - V(diff,VSS)/2
Btrack VSS hold I = 1m*(vddd*(V(OUTP,OUTN) > 0) - V(hold,VSS))*(V(STROBE_IN,VSS) > vddd/2)
Chold hold VSS 1p
Rhold hold VSS 1G
Bcmp CMP VSS V = V(hold,VSS)
Ribias IBIAS VSS 1G
Bcsen csen_seen VSS V = V(CSEN_IN,VSS)
Bboost boost_seen VSS V = V(BOOST_IN,VSS)
Boutsp OUTSP VSS V = V(VDDA,VSS)/2
Boutsn OUTSN VSS V = V(VDDA,VSS)/2
.ends

* bench
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Vcm inn 0 {vdd/2}
Voffset inp inn 0
Vclk clk_source 0 PULSE(0 {vddd} 0.5u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 3.2u 0 3.205u {vddd})
Rrst rst_source rst_n 1k
* CSEN is high from time zero with Vlate at 0. With Vlate at 1 it is low at the release and
* rises at 20 us, in the search.
Vlate late 0 0
Vrise rise 0 PWL(0 0 20u 0 20.005u 1)
Bcsen csen_source 0 V = {vddd}*(1 - V(late)*(1 - V(rise)))
Rcsen csen_source csen 1k
Xchannel vdda vddd 0 inp inn outp outn outsp outsn ibias clk rst_n csen done trim6 trim5 trim4 trim3
+ trim2 trim1 trim0 giebra
Rload_p outp 0 1G
Rload_n outn 0 1G
Rload_sp outsp 0 1G
Rload_sn outsn 0 1G

.options method=gear reltol=1e-4

.control
set noaskquit
let failures = 0

* offsets in volts, expected codes from the stand-in's threshold, and CSEN rising late or not
compose offsets values 10m (-7m) 60m (-60m) 0.1m 10m
compose expected_codes values 79 52 127 0 63 79
compose in_range values 1 1 0 0 1 1
compose late_csen values 0 0 0 0 0 1
let index = 0
while index lt length(offsets)
  alter Voffset dc = offsets[index]
  alter Vlate dc = late_csen[index]
  tran 10n 46u 0 20n

  * A failed measure leaves its -1, or 1000 for the residual, which fails the checks below.
  let residual_lsb = 1000
  let supply = -1
  let release = -1
  let first_edge = -1
  let done_time = -1
  let strobe_after = -1
  let done_before = -1
  let half_before = -1
  let half_after = -1
  let csen_before = -1
  let csen_after = -1
  let boost_reset = -1
  let boost_search_min = -1
  let boost_search_max = -1
  let boost_after = -1
  meas tran supply find v(vddd) at=1u
  meas tran release when v(rst_n)=0.6 rise=1
  meas tran first_edge when v(clk)=0.6 rise=1 td=3.2u
  meas tran done_time when v(done)=0.6 rise=1
  meas tran strobe_after max v(xchannel.strobe_in) from=40u to=46u
  meas tran done_before max v(done) from=4u to=38u
  meas tran half_before max v(xchannel.half_in) from=2u to=38u
  meas tran half_after min v(xchannel.half_in) from=40u to=46u
  meas tran csen_before max v(xchannel.xanalog.csen_seen) from=0.1u to=38u
  meas tran csen_after min v(xchannel.xanalog.csen_seen) from=40u to=46u
  meas tran boost_reset max v(xchannel.xanalog.boost_seen) from=0.1u to=3.4u
  meas tran boost_search_min min v(xchannel.xanalog.boost_seen) from=3.6u to=38.4u
  meas tran boost_search_max max v(xchannel.xanalog.boost_seen) from=3.6u to=38.4u
  meas tran boost_after min v(xchannel.xanalog.boost_seen) from=40u to=46u
  meas tran residual_lsb avg v(xchannel.xanalog.residual) from=44u to=45u
  let half = supply/2
  let valid = (supply gt 0) and (release gt 0) and (first_edge gt 0) and (done_time gt 0)
  let valid = valid and (strobe_after gt -1) and (done_before gt -1)
  let valid = valid and (half_before gt -1) and (half_after gt -1)
  let valid = valid and (csen_before gt -1) and (csen_after gt -1)
  let valid = valid and (boost_reset gt -1) and (boost_search_min gt -1)
  let valid = valid and (boost_search_max gt -1) and (boost_after gt -1)

  * code read from the TRIM pins, during reset and after DONE
  let code = 0
  let reset_code = 0
  let bit = 0
  while bit lt 7
    let late = -1
    let early = -1
    meas tran late find v(trim$&bit) at=45u
    meas tran early find v(trim$&bit) at=2u
    let valid = valid and (late gt -1) and (early gt -1)
    let code = code + (late gt half)*2^bit
    let reset_code = reset_code + (early gt half)*2^bit
    let bit = bit + 1
  end
  let expected = expected_codes[index]
  let done_us = (done_time - release)*1e6
  let done_edge = (done_time - first_edge)*1e6 + 1
  let offset_mv = offsets[index]*1e3

  echo "offset_mv_$&index = $&offset_mv"
  echo "code_$&index = $&code"
  echo "expected_code_$&index = $&expected"
  echo "reset_code_$&index = $&reset_code"
  echo "done_after_release_us_$&index = $&done_us"
  echo "done_edge_$&index = $&done_edge"
  echo "residual_lsb_$&index = $&residual_lsb"
  echo "csen_in_search_max_$&index = $&csen_before"
  echo "csen_in_after_done_min_$&index = $&csen_after"
  echo "boost_in_reset_max_$&index = $&boost_reset"
  echo "boost_in_search_min_$&index = $&boost_search_min"
  echo "boost_in_search_max_$&index = $&boost_search_max"
  echo "boost_in_after_done_min_$&index = $&boost_after"
  let failed = (valid eq 0) or (code ne expected) or (reset_code ne 64)
  let failed = failed or (done_us lt 35) or (done_us gt 36) or (done_edge lt 36) or (done_edge gt 36.01)
  let failed = failed or (strobe_after gt 0.1) or (done_before gt 0.1)

  * HALF_IN low through the search and high after DONE; in range, the residual within one lsb
  let failed = failed or (half_before gt 0.1) or (half_after lt supply - 0.1)
  let failed = failed or (in_range[index] and (abs(residual_lsb) gt 1))

  * CSEN_IN stays low through reset and the search and rises with DONE, as CSEN is high by then
  let failed = failed or (csen_before gt 0.1) or (csen_after lt supply - 0.1)

  * BOOST_IN low in reset, at CSEN's level at the first edge through the search, high after DONE
  let failed = failed or (boost_reset gt 0.1) or (boost_after lt supply - 0.1)
  if late_csen[index] eq 0
    let failed = failed or (boost_search_min lt supply - 0.1)
  else
    let failed = failed or (boost_search_max gt 0.1)
  end
  let failures = failures + failed
  let index = index + 1
end

echo "search_failures = $&failures"
.endc

.end
