* Middlebrook's double injection on four copies solved in one ac run: copy 1 differential
* voltage, copy 2 differential current, copy 3 common-mode voltage, copy 4 common-mode current.
* Each copy has VTPk/VTNk in series (+ on the load side OUTPk, - on the amplifier side OAPk)
* and ITPk/ITNk injecting into the load side.

* differential loop
let tv_dm = -(v(oap1) - v(oan1))/(v(outp1) - v(outn1))
let iab_dm = -(i(vtp2) - i(vtn2))/2
let ti_dm = -iab_dm/(iab_dm + 1)
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let mag_dm = mag(t_dm)
let phase_dm = 180/pi*cph(t_dm)
meas ac ugf_dm_hz when mag_dm=1 fall=1
meas ac phase_dm_deg find phase_dm at=ugf_dm_hz
* The phase is taken into (-180, 180] first, since a loop with right-half-plane poles can lead.
* A loop whose gain is negative at dc is positive feedback, and its margin is printed negative.
let pm_dm_deg = real(t_dm[0])/abs(real(t_dm[0]))*(180 - abs(phase_dm_deg - 360*floor((phase_dm_deg + 180)/360)))
let dc_loop_gain_dm = real(t_dm[0])

* common-mode loop
let tv_cm = -(v(oap3) + v(oan3))/(v(outp3) + v(outn3))
let iab_cm = -(i(vtp4) + i(vtn4))/2
let ti_cm = -iab_cm/(iab_cm + 1)
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let mag_cm = mag(t_cm)
let phase_cm = 180/pi*cph(t_cm)
meas ac ugf_cm_hz when mag_cm=1 fall=1
meas ac phase_cm_deg find phase_cm at=ugf_cm_hz
let pm_cm_deg = real(t_cm[0])/abs(real(t_cm[0]))*(180 - abs(phase_cm_deg - 360*floor((phase_cm_deg + 180)/360)))
let dc_loop_gain_cm = real(t_cm[0])

print pm_dm_deg pm_cm_deg dc_loop_gain_dm dc_loop_gain_cm
