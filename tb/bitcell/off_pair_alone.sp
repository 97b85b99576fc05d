* one off pull-up (pfet_01v8_lvt 0.42/0.5) and one off pull-down (nfet_01v8_lvt 0.42/0.15)
* across 1.2 V, for a second figure of the cell's idle leakage
* For another corner, change the section name, for example
* sed '/^\.lib/s/ tt$/ fs/' tb/bitcell/off_pair_alone.sp | ngspice -b
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

xpull_up 0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5
xpull_down vdd 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
vdd vdd 0 1.2

.control
op
let leak_pa = -i(vdd) * 1e12
print leak_pa
.endc
.end
