* gain from the source by a known step of the source, and the output's offset before it
* needs out_diff, in_diff, settle_start and settle_stop (offset window), stepped_from and
* stepped_to (the window after the step); gives after, gain and step_gain_db
meas tran after avg out_diff from=$&settle_start to=$&settle_stop
meas tran in_after avg in_diff from=$&settle_start to=$&settle_stop
meas tran stepped avg out_diff from=$&stepped_from to=$&stepped_to
meas tran in_stepped avg in_diff from=$&stepped_from to=$&stepped_to
let gain = (stepped - after)/(in_stepped - in_after)
let step_gain_db = 20*log10(gain)
