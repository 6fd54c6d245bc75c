Giebra trim DAC: unit step, full scale and DNL over all 128 codes, and the half element

.include ../cells/bias.spice
.include ../cells/trim_dac.spice
.param vdd=0.8 vddd=1.2
.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Ibias 0 ibias 2u
Xbias vdda 0 ibias vbn vbp vocm csen bias
.include common/select.inc

* outputs held at the second-stage gate level
Vxp xp 0 0.4
Vxn xn 0 0.4

Xdac vdda 0 vbp xp xn d6 d5 d4 d3 d2 d1 d0 d6b d5b d4b d3b d2b d1b d0b half halfb trim_dac

* code counter, one code per microsecond
Vd0 d0 0 pulse(0 {vddd} 1u 10n 10n {1u-10n} 2u)
Vd0b d0b 0 pulse({vddd} 0 1u 10n 10n {1u-10n} 2u)
Vd1 d1 0 pulse(0 {vddd} 2u 10n 10n {2u-10n} 4u)
Vd1b d1b 0 pulse({vddd} 0 2u 10n 10n {2u-10n} 4u)
Vd2 d2 0 pulse(0 {vddd} 4u 10n 10n {4u-10n} 8u)
Vd2b d2b 0 pulse({vddd} 0 4u 10n 10n {4u-10n} 8u)
Vd3 d3 0 pulse(0 {vddd} 8u 10n 10n {8u-10n} 16u)
Vd3b d3b 0 pulse({vddd} 0 8u 10n 10n {8u-10n} 16u)
Vd4 d4 0 pulse(0 {vddd} 16u 10n 10n {16u-10n} 32u)
Vd4b d4b 0 pulse({vddd} 0 16u 10n 10n {16u-10n} 32u)
Vd5 d5 0 pulse(0 {vddd} 32u 10n 10n {32u-10n} 64u)
Vd5b d5b 0 pulse({vddd} 0 32u 10n 10n {32u-10n} 64u)
Vd6 d6 0 pulse(0 {vddd} 64u 10n 10n {64u-10n} 128u)
Vd6b d6b 0 pulse({vddd} 0 64u 10n 10n {64u-10n} 128u)

* half element on XN through the 128 codes, then on XP for one more microsecond at code 0
Vhalf half 0 pwl(0 0 128u 0 128.01u {vddd})
Vhalfb halfb 0 pwl(0 {vddd} 128u {vddd} 128.01u 0)

* Each code is read 0.9 us into its microsecond, from a 0.1 us grid.
* A transient that stopped early leaves the grid short, and then no figure is printed.
.control
tran 0.1u 129u 0 20n
linearize i(vxp) i(vxn)
let current = (i(vxp) - i(vxn))/2

if length(current) < 1290
  echo "Error: transient ended before the half element moved"
else
  * the whole record on its grid, for the model bench's 128-code transfer
  wrdata dac_current.txt current
  let level = vector(128)
  let code = 0
  while code < 128
    let level[code] = current[10*code + 9]
    let code = code + 1
  end

  let lsb = (level[127] - level[0])/127
  let step = level[1,127] - level[0,126]
  let dnl = step/lsb - 1
  let i_unit_na = (level[64] - level[63])*1e9
  let i_full_ua = (level[127] - level[0])*1e6
  let dnl_max_lsb = vecmax(abs(dnl))
  let step_min_lsb = vecmin(step)/lsb
  print i_unit_na i_full_ua dnl_max_lsb step_min_lsb

  * half element, from XN to XP at code 0
  let i_half_na = (current[1289] - level[0])*1e9
  let half_lsb = i_half_na/1e9/lsb
  print i_half_na half_lsb
end
.endc

.end
