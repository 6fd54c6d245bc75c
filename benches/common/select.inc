* channel-select bias through 1 kohm, off unless a run sets csen=1
.param csen=0
VCSEN csen_level 0 {csen*vddd}
RCSEN csen_level csen 1k
