* read stack alone, two nfet_01v8_lvt 0.84/0.15 in series, for a second figure of the read current
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

xdriver rx vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
xaccess rbl vdd rx 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15
vdd vdd 0 1.2
vrbl rbl 0 1.2

.control
op
let read_ua = -i(vrbl) * 1e6
print read_ua
.endc
.end
