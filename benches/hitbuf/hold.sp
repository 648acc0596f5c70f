* hitbuf_8t hold static noise margin from the butterfly curves

.include setup.sp

* hold: both word lines low, every bit line at the supply
vwwl wwl 0 0
vrwl rwl 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}

* The loop is broken the same way on both sides: one storage node is forced through 1 Ohm while the
* other hangs on 1 GOhm, then the other way round. alter changes only the two resistors, so both
* curves come from one circuit and one mismatch sample.
vforce_q force_q 0 0
rforce_q force_q xdut.q 1
vforce_qb force_qb 0 0
rforce_qb force_qb xdut.qb 1g

.control
set noaskquit
op
let top = v(vdd)
set vtop = $&top

* q forced, qb read
dc vforce_q 0 $vtop 2m
wrdata hold_forward.txt v(xdut.q) v(xdut.qb)

* qb forced, q read
alter rforce_q 1g
alter rforce_qb 1
dc vforce_qb 0 $vtop 2m
wrdata hold_backward.txt v(xdut.qb) v(xdut.q)
.endc

.end
