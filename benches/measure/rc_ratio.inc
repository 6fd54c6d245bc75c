* R2/(R1 + 200 ohm) of each side from an operating point with the same drop across both
* needs the sources vsrcp, vsrcn (source side of R1) and voutp, voutn (far end of R2)
let r1_current_p = -i(vsrcp)
let r1_current_n = -i(vsrcn)
let r2_current_p = i(voutn)
let r2_current_n = i(voutp)
let ratio_p = r1_current_p/r2_current_p
let ratio_n = r1_current_n/r2_current_n
