* trim code 1000000, the half element on XN as during the search, a low strobe and reset released,
* each through 1 kohm
VLOGIC1 logic1 0 {vddd}
RT6 logic1 trim6 1k
RT5 0 trim5 1k
RT4 0 trim4 1k
RT3 0 trim3 1k
RT2 0 trim2 1k
RT1 0 trim1 1k
RT0 0 trim0 1k
RHALF 0 half 1k
RSTB 0 strobe 1k
RRST logic1 rst_n 1k
.include select.inc
