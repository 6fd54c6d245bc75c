# OTA layout: Via1 outside its Metal2 at the ends of the drain bars

Cause: the drain bars on Metal2 were shortened so that each reaches only from its fingers to its
own Metal3 drop. The first version ended a bar at the edge of the last drain finger's Metal1, but
the Via1 on that finger is wider than the finger, so it stood past the bar's end. The kit's deck
reported 127 cases of M2.c1 (Metal2 endcap over Via1).

Fix: a drain bar now runs 145 nm past the centre of its outermost Via1, which gives the 50 nm
endcap. DRC is clean again.
