* regfile_bitcell hold static noise margin

xdut wbl wblb rbl wwl rwl vdd vss regfile_bitcell

* hold bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 0

* storage node force
* The sweep runs from 0 to 1 and the E sources scale it to the supply, because .control cannot read {vdd}.
* Each node is forced through a resistor that alter switches between 1 mOhm and 1 POhm. We keep a single
* instance for both halves of the butterfly because a second one would draw its own mismatch.
vsweep sweep 0 0
eforce_q force_q 0 sweep 0 {vdd}
eforce_qb force_qb 0 sweep 0 {vdd}
rforce_q force_q xdut.q 1e15
rforce_qb force_qb xdut.qb 1e15

.control
set wr_singlescale
set wr_vecnames
set numdgt=10

* force Q
alter rforce_q = 1e-3
dc vsweep 0 1 1e-3
wrdata hold_q.txt v(xdut.q) v(xdut.qb)

* force QB
alter rforce_q = 1e15
alter rforce_qb = 1e-3
dc vsweep 0 1 1e-3
wrdata hold_qb.txt v(xdut.q) v(xdut.qb)
.endc
