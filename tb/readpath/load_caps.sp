* gate and drain capacitance of lvt devices at ss and 85 C, averaged over a 0 to 1.2 V ramp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 85

vdd vdd 0 1.2

* gates, 1 um wide
vgate_n gate_n 0 pwl(0 0 1n 1.2)
vgate_p gate_p 0 pwl(0 0 1n 1.2)
xgate_n vdd gate_n 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xgate_p 0 gate_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35

* read-access drain with the extracted area and perimeter, and the same device without them
vdrain drain 0 pwl(0 0 1n 1.2)
vbare bare 0 pwl(0 0 1n 1.2)
xdrain drain 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2226 pd=2.21
xbare bare 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15

.control
tran 1p 1n
let gate_n_ff = -i(vgate_n) / 1.2e9 * 1e15
let gate_p_ff = -i(vgate_p) / 1.2e9 * 1e15
let junction_ff = (i(vbare) - i(vdrain)) / 1.2e9 * 1e15
meas tran gate_n_ff_per_um avg gate_n_ff from=50p to=950p
meas tran gate_p_ff_per_um avg gate_p_ff from=50p to=950p
meas tran read_drain_junction_ff avg junction_ff from=50p to=950p
.endc
.end
