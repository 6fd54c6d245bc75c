Giebra bias block: line voltages, supply current and unit mirror currents

.include ../cells/bias.spice
.param vdd=0.8 vddd=1.2
.options method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Ibias 0 ibias 2u
Xbias vdda 0 ibias vbn vbp vocm csen bias
.include common/select.inc

* unit copies at 0.3 V drain-source
* The PMOS copy has its own supply so that idd_bias holds only the block.
XTN dn vbn 0 0 sg13_lv_nmos w=4u l=16u ng=1
Vtn dn 0 0.3
Vddp vddp 0 {vdd}
XTP dp vbp vddp vddp sg13_lv_pmos w=8u l=1u ng=2
Vtp dp 0 {vdd-0.3}

.control
op
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vocm_v = v(vocm)
let vocm_error_mv = (v(vocm) - v(vdda)/2)*1e3
let idd_bias_ua = -i(vdda)*1e6
let iunit_n_ua = -i(vtn)*1e6
let iunit_p_ua = i(vtp)*1e6
print vbn_v vbp_v vocm_v vocm_error_mv idd_bias_ua iunit_n_ua iunit_p_ua
.endc

.end
