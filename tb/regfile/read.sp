* regfile_8x8 read access and bitline time, extracted block
* Written by tb/regfile/read_deck.py from the cycles in tb/regfile/read.py; run that script after changing either.

* clock and timing, in ns; the inputs of a cycle move tmove after the falling edge before it
* CLK is low for 7.5 ns: at ss_hot the block's read decode settles up to 7.8 ns after CLK falls (RADDR[0]
* rising) and CK rises 1.3 ns after CLK, so the published 4.79 ns does not hold on the block (design review, M4).
.param thigh=5.5 tlow=7.5 tfirst=2 tedge=0.1 tmove=0.5 tmax=0.075
.param tperiod={thigh + tlow}
.param tstop={tfirst + 33 * tperiod}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* input drivers
.subckt input_driver in out vdd vss wn=0.84 wp=2
xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35
.ends

* CLK, 33 cycles; the clock buffer's first stage is about 17 fF
vclk clk_b 0 pulse({vdd} 0 {tfirst * 1n} {tedge * 1n} {tedge * 1n} {(thigh - tedge) * 1n} {tperiod * 1n})
xclk clk_b clk vdd vss input_driver wn=2.52 wp=6

* inputs
* Every cycle reads one word and writes another four words away, as listed in read.py.
vwe we_b 0 0
xwe we_b we vdd vss input_driver
vwaddr2 waddr2_b 0 pwl(0 {vdd} {(tfirst + 0 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} 0)
xwaddr2 waddr2_b waddr2 vdd vss input_driver
vwaddr1 waddr1_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwaddr1 waddr1_b waddr1 vdd vss input_driver
vwaddr0 waddr0_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwaddr0 waddr0_b waddr0 vdd vss input_driver
vwdata7 wdata7_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} 0)
xwdata7 wdata7_b wdata7 vdd vss input_driver
vwdata6 wdata6_b 0 pwl(0 {vdd} {(tfirst + 0 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwdata6 wdata6_b wdata6 vdd vss input_driver
vwdata5 wdata5_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} 0)
xwdata5 wdata5_b wdata5 vdd vss input_driver
vwdata4 wdata4_b 0 pwl(0 {vdd} {(tfirst + 0 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwdata4 wdata4_b wdata4 vdd vss input_driver
vwdata3 wdata3_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} 0)
xwdata3 wdata3_b wdata3 vdd vss input_driver
vwdata2 wdata2_b 0 pwl(0 {vdd} {(tfirst + 0 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwdata2 wdata2_b wdata2 vdd vss input_driver
vwdata1 wdata1_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} 0)
xwdata1 wdata1_b wdata1 vdd vss input_driver
vwdata0 wdata0_b 0 pwl(0 {vdd} {(tfirst + 0 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xwdata0 wdata0_b wdata0 vdd vss input_driver
vraddr2 raddr2_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 8 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xraddr2 raddr2_b raddr2 vdd vss input_driver
vraddr1 raddr1_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xraddr1 raddr1_b raddr1 vdd vss input_driver
vraddr0 raddr0_b 0 pwl(0 0 {(tfirst + 0 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 0 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 2 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 4 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 6 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 8 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 10 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 12 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 14 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 16 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 17 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 19 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 21 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 23 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 25 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 27 * tperiod + thigh + tmove + tedge) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove) * 1n} {vdd} {(tfirst + 29 * tperiod + thigh + tmove + tedge) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove) * 1n} 0 {(tfirst + 31 * tperiod + thigh + tmove + tedge) * 1n} {vdd})
xraddr0 raddr0_b raddr0 vdd vss input_driver

* block
xblock clk we waddr2 waddr1 waddr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 raddr2 raddr1 raddr0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd vss regfile_8x8

* RDATA pins
crdata0 rdata0 0 20f
crdata1 rdata1 0 20f
crdata2 rdata2 0 20f
crdata3 rdata3 0 20f
crdata4 rdata4 0 20f
crdata5 rdata5 0 20f
crdata6 rdata6 0 20f
crdata7 rdata7 0 20f

* stored data: even words 0x55, odd words 0xAA
.ic v(xblock.xbit_0_0.q)={vdd} v(xblock.xbit_0_1.q)=0 v(xblock.xbit_0_2.q)={vdd} v(xblock.xbit_0_3.q)=0 v(xblock.xbit_0_4.q)={vdd} v(xblock.xbit_0_5.q)=0 v(xblock.xbit_0_6.q)={vdd} v(xblock.xbit_0_7.q)=0
.ic v(xblock.xbit_0_0.qb)=0 v(xblock.xbit_0_1.qb)={vdd} v(xblock.xbit_0_2.qb)=0 v(xblock.xbit_0_3.qb)={vdd} v(xblock.xbit_0_4.qb)=0 v(xblock.xbit_0_5.qb)={vdd} v(xblock.xbit_0_6.qb)=0 v(xblock.xbit_0_7.qb)={vdd}
.ic v(xblock.xbit_1_0.q)=0 v(xblock.xbit_1_1.q)={vdd} v(xblock.xbit_1_2.q)=0 v(xblock.xbit_1_3.q)={vdd} v(xblock.xbit_1_4.q)=0 v(xblock.xbit_1_5.q)={vdd} v(xblock.xbit_1_6.q)=0 v(xblock.xbit_1_7.q)={vdd}
.ic v(xblock.xbit_1_0.qb)={vdd} v(xblock.xbit_1_1.qb)=0 v(xblock.xbit_1_2.qb)={vdd} v(xblock.xbit_1_3.qb)=0 v(xblock.xbit_1_4.qb)={vdd} v(xblock.xbit_1_5.qb)=0 v(xblock.xbit_1_6.qb)={vdd} v(xblock.xbit_1_7.qb)=0
.ic v(xblock.xbit_2_0.q)={vdd} v(xblock.xbit_2_1.q)=0 v(xblock.xbit_2_2.q)={vdd} v(xblock.xbit_2_3.q)=0 v(xblock.xbit_2_4.q)={vdd} v(xblock.xbit_2_5.q)=0 v(xblock.xbit_2_6.q)={vdd} v(xblock.xbit_2_7.q)=0
.ic v(xblock.xbit_2_0.qb)=0 v(xblock.xbit_2_1.qb)={vdd} v(xblock.xbit_2_2.qb)=0 v(xblock.xbit_2_3.qb)={vdd} v(xblock.xbit_2_4.qb)=0 v(xblock.xbit_2_5.qb)={vdd} v(xblock.xbit_2_6.qb)=0 v(xblock.xbit_2_7.qb)={vdd}
.ic v(xblock.xbit_3_0.q)=0 v(xblock.xbit_3_1.q)={vdd} v(xblock.xbit_3_2.q)=0 v(xblock.xbit_3_3.q)={vdd} v(xblock.xbit_3_4.q)=0 v(xblock.xbit_3_5.q)={vdd} v(xblock.xbit_3_6.q)=0 v(xblock.xbit_3_7.q)={vdd}
.ic v(xblock.xbit_3_0.qb)={vdd} v(xblock.xbit_3_1.qb)=0 v(xblock.xbit_3_2.qb)={vdd} v(xblock.xbit_3_3.qb)=0 v(xblock.xbit_3_4.qb)={vdd} v(xblock.xbit_3_5.qb)=0 v(xblock.xbit_3_6.qb)={vdd} v(xblock.xbit_3_7.qb)=0
.ic v(xblock.xbit_4_0.q)={vdd} v(xblock.xbit_4_1.q)=0 v(xblock.xbit_4_2.q)={vdd} v(xblock.xbit_4_3.q)=0 v(xblock.xbit_4_4.q)={vdd} v(xblock.xbit_4_5.q)=0 v(xblock.xbit_4_6.q)={vdd} v(xblock.xbit_4_7.q)=0
.ic v(xblock.xbit_4_0.qb)=0 v(xblock.xbit_4_1.qb)={vdd} v(xblock.xbit_4_2.qb)=0 v(xblock.xbit_4_3.qb)={vdd} v(xblock.xbit_4_4.qb)=0 v(xblock.xbit_4_5.qb)={vdd} v(xblock.xbit_4_6.qb)=0 v(xblock.xbit_4_7.qb)={vdd}
.ic v(xblock.xbit_5_0.q)=0 v(xblock.xbit_5_1.q)={vdd} v(xblock.xbit_5_2.q)=0 v(xblock.xbit_5_3.q)={vdd} v(xblock.xbit_5_4.q)=0 v(xblock.xbit_5_5.q)={vdd} v(xblock.xbit_5_6.q)=0 v(xblock.xbit_5_7.q)={vdd}
.ic v(xblock.xbit_5_0.qb)={vdd} v(xblock.xbit_5_1.qb)=0 v(xblock.xbit_5_2.qb)={vdd} v(xblock.xbit_5_3.qb)=0 v(xblock.xbit_5_4.qb)={vdd} v(xblock.xbit_5_5.qb)=0 v(xblock.xbit_5_6.qb)={vdd} v(xblock.xbit_5_7.qb)=0
.ic v(xblock.xbit_6_0.q)={vdd} v(xblock.xbit_6_1.q)=0 v(xblock.xbit_6_2.q)={vdd} v(xblock.xbit_6_3.q)=0 v(xblock.xbit_6_4.q)={vdd} v(xblock.xbit_6_5.q)=0 v(xblock.xbit_6_6.q)={vdd} v(xblock.xbit_6_7.q)=0
.ic v(xblock.xbit_6_0.qb)=0 v(xblock.xbit_6_1.qb)={vdd} v(xblock.xbit_6_2.qb)=0 v(xblock.xbit_6_3.qb)={vdd} v(xblock.xbit_6_4.qb)=0 v(xblock.xbit_6_5.qb)={vdd} v(xblock.xbit_6_6.qb)=0 v(xblock.xbit_6_7.qb)={vdd}
.ic v(xblock.xbit_7_0.q)=0 v(xblock.xbit_7_1.q)={vdd} v(xblock.xbit_7_2.q)=0 v(xblock.xbit_7_3.q)={vdd} v(xblock.xbit_7_4.q)=0 v(xblock.xbit_7_5.q)={vdd} v(xblock.xbit_7_6.q)=0 v(xblock.xbit_7_7.q)={vdd}
.ic v(xblock.xbit_7_0.qb)={vdd} v(xblock.xbit_7_1.qb)=0 v(xblock.xbit_7_2.qb)={vdd} v(xblock.xbit_7_3.qb)=0 v(xblock.xbit_7_4.qb)={vdd} v(xblock.xbit_7_5.qb)=0 v(xblock.xbit_7_6.qb)={vdd} v(xblock.xbit_7_7.qb)=0

* Flops and sense latches start from the other data than their first cycle, so that WBL and RDATA move in it.
.ic v(xblock.xflop0.s)={vdd} v(xblock.xflop1.s)=0 v(xblock.xflop2.s)={vdd} v(xblock.xflop3.s)=0 v(xblock.xflop4.s)={vdd} v(xblock.xflop5.s)=0 v(xblock.xflop6.s)={vdd} v(xblock.xflop7.s)=0
.ic v(xblock.xflop0.sb)=0 v(xblock.xflop1.sb)={vdd} v(xblock.xflop2.sb)=0 v(xblock.xflop3.sb)={vdd} v(xblock.xflop4.sb)=0 v(xblock.xflop5.sb)={vdd} v(xblock.xflop6.sb)=0 v(xblock.xflop7.sb)={vdd}
.ic v(xblock.xsense0.latch)=0 v(xblock.xsense1.latch)={vdd} v(xblock.xsense2.latch)=0 v(xblock.xsense3.latch)={vdd} v(xblock.xsense4.latch)=0 v(xblock.xsense5.latch)={vdd} v(xblock.xsense6.latch)=0 v(xblock.xsense7.latch)={vdd}
.ic v(xblock.xsense0.latch_b)={vdd} v(xblock.xsense1.latch_b)=0 v(xblock.xsense2.latch_b)={vdd} v(xblock.xsense3.latch_b)=0 v(xblock.xsense4.latch_b)={vdd} v(xblock.xsense5.latch_b)=0 v(xblock.xsense6.latch_b)={vdd} v(xblock.xsense7.latch_b)=0

* A 2 ns maximum step left points 230 ps apart on the RDATA edges and read the smoke run 3 % slow at ss_hot;
* against 50 ps, 75 ps moved cycle 1's figures at ss_hot by 0.2 % (access) and 0.1 % (bitline).
.tran 50p {tstop * 1n} 0 {tmax * 1n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
wrdata read.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(xblock.rwl0) v(xblock.rwl1) v(xblock.rwl2) v(xblock.rwl3) v(xblock.rwl4) v(xblock.rwl5) v(xblock.rwl6) v(xblock.rwl7)
+ v(xblock.so0) v(xblock.so1) v(xblock.so2) v(xblock.so3) v(xblock.so4) v(xblock.so5) v(xblock.so6) v(xblock.so7)
.endc
.end
