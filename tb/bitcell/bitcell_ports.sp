* regfile_bitcell read current, idle leakage and write trip point

xdut wbl wblb rbl wwl rwl vdd vss regfile_bitcell

vvdd vdd 0 {vdd}
vvss vss 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vrbl rbl 0 {vdd}
vwwl wwl 0 0
vrwl rwl 0 {vdd}

* the cell holds a 1, so the read stack conducts
.nodeset v(xdut.q)={vdd} v(xdut.qb)=0

.control
let supply = @vvdd[dc]
let half = supply / 2

* read stack current into RBL, WWL low
op
let read_ua = -i(vrbl) * 1e6
print read_ua

* idle leakage, drawn from VDD and the three bitlines held at VDD
alter vrwl dc = 0
op
let leak_pa = -(i(vvdd) + i(vwbl) + i(vwblb) + i(vrbl)) * 1e12
print leak_pa

* WWL high, WBL stepped down from VDD until Q falls
alter vwwl dc = $&supply
dc vwbl $&supply 0 -1e-3
meas dc write_trip find v(wbl) when v(xdut.q)=$&half fall=1
let write_trip_mv = write_trip * 1e3
print write_trip_mv
.endc
