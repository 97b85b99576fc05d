* FO4 of an lvt inverter, nfet 0.42/0.15 and pfet 0.84/0.35

.subckt fo4_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35
.ends

* supply, and a step through the clock buffer and two shaping stages
* The clock buffer is here only as a step source, because every bench must instantiate a cell of the library.
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 pulse(0 {vdd} 0.5n 20p 20p 3n 6n)
xsource clk step stepb vdd vss regfile_clock_buffer

* shaping chain, each stage loaded by four
xshape1 step s1 vdd vss fo4_inverter
xshape1l1 s1 l1a vdd vss fo4_inverter
xshape1l2 s1 l1b vdd vss fo4_inverter
xshape1l3 s1 l1c vdd vss fo4_inverter
xshape2 s1 a vdd vss fo4_inverter
xshape2l1 a l2a vdd vss fo4_inverter
xshape2l2 a l2b vdd vss fo4_inverter
xshape2l3 a l2c vdd vss fo4_inverter

* measured stage, and the next stage loaded by four so that its input is realistic
xdut a b vdd vss fo4_inverter
xload1 b c vdd vss fo4_inverter
xload2 b l3a vdd vss fo4_inverter
xload3 b l3b vdd vss fo4_inverter
xload4 b l3c vdd vss fo4_inverter
xnext1 c d1 vdd vss fo4_inverter
xnext2 c d2 vdd vss fo4_inverter
xnext3 c d3 vdd vss fo4_inverter
xnext4 c d4 vdd vss fo4_inverter

.control
tran 1p 12n
let half = v(vdd)[0] / 2
meas tran fall_s trig v(a) val=$&half rise=1 targ v(b) val=$&half fall=1
meas tran rise_s trig v(a) val=$&half fall=1 targ v(b) val=$&half rise=1
let fall = fall_s * 1e12
let rise = rise_s * 1e12
let delay = (fall + rise) / 2
echo "fall_ps = $&fall"
echo "rise_ps = $&rise"
echo "delay_ps = $&delay"
.endc
.end
