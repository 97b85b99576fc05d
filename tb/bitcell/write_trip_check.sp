* regfile_bitcell write trip point, second figure by transient at tt and 27 C
* Run from the project root after a sign-off, because the netlist path is taken from the working
* directory: ngspice -b tb/bitcell/write_trip_check.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/signoff/regfile/netlists/regfile_bitcell.spice
.temp 27

xdut wbl wblb rbl wwl rwl vdd 0 regfile_bitcell
vdd vdd 0 1.2
vwblb wblb 0 1.2
vrbl rbl 0 1.2
vrwl rwl 0 0
vwwl wwl 0 pwl 0 0 1n 0 1.1n 1.2
vwbl wbl 0 0.41
.ic v(xdut.q)=1.2 v(xdut.qb)=0

.control
tran 10p 20n uic
let q_wbl_below = v(xdut.q)[length(v(xdut.q)) - 1]
print q_wbl_below
alter vwbl dc = 0.45
tran 10p 20n uic
let q_wbl_above = v(xdut.q)[length(v(xdut.q)) - 1]
print q_wbl_above
.endc
.end
