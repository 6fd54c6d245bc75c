Model bench test: a measure that finds nothing, used by a later line, as ngspice runs it with exit 0

V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n

.control
ac dec 10 1k 10k
meas ac f3db_hz when vdb(out)=-30
let f3db_khz = f3db_hz/1000
print f3db_khz
.endc
.end
