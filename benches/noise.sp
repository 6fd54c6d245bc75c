Giebra noise: input-referred noise from 1 Hz to 250 kHz, to OUT and with CSEN high to OUTS, and one rppd against 4kTR

.include common/cells.inc
.param vdd=0.8 vddd=1.2
* KLU breaks .noise, so the sparse solver. A 1 Tohm shunt at every node lets the operating point
* converge at tt, 0.8 V, 27 C with CSEN high, where gmin and source stepping failed with either
* solver. Its 0.13 fA/rtHz of current noise is far below R1's 640 fA/rtHz.
.options sparse rshunt=1e12

.include common/supplies.inc
.include common/midscale.inc
VIP sp 0 dc 0.4 ac 1
VIN sn 0 dc 0.4
XDUT vdda vddd 0 inp inn outp outn outsp outsn ibias strobe trim6 trim5 trim4 trim3 trim2 trim1 trim0 half rst_n cmp
+ csen csen giebra_analog

* poly resistor check: R1's rppd alone, fed by 1 uA
XRCHECK rcheck 0 0 rppd w=1u l=37.7u b=3
IRCHECK 0 rcheck dc 1u ac 1
BKELVIN kelvin 0 v=temper+273.15
RKELVIN kelvin 0 1meg

.control
op
let r_check_ohm = v(rcheck)/1u
let kelvin = v(kelvin)
if v(csen_level) gt 0.1
  set select = 1
else
  set select = 0
end

* channel, differential output referred to the source
* The sweep starts at 250 kHz over 10^5.4, so that its last point is 250 kHz itself; from 1 Hz
* the last point is 224 kHz and the integral misses the top of the band.
noise v(outp, outn) vip dec 20 0.9952679264 250.01k
let vn_in_uvrms = inoise_total*1e6
let vn_out_uvrms = onoise_total*1e6
print vn_in_uvrms vn_out_uvrms
setplot previous
wrdata noise_density.txt inoise_spectrum
* 20 points a decade put 9.95 kHz at index 80
let vn_in_10k_nv = inoise_spectrum[80]*1e9
let check_hz = frequency[80]
print vn_in_10k_nv check_hz

* channel-select mode: the chain to OUTS, referred to the source
if $select eq 1
  noise v(outsp, outsn) vip dec 20 0.9952679264 250.01k
  let vn_chain_uvrms = inoise_total*1e6
  print vn_chain_uvrms
end

* rppd output density over the thermal noise of its dc resistance
noise v(rcheck) ircheck dec 1 10k 100k
setplot previous
let rppd_noise_ratio = onoise_spectrum[0]/sqrt(4*1.380649e-23*op1.kelvin*op1.r_check_ohm)
print rppd_noise_ratio
.endc
.end
