* regfile_8x8 smoke run, one write and one read, schematic

* clock and timing, in ns
* CLK rises at tfirst and a period later. The inputs move once, in the middle of the first low phase, and the
* run ends in the middle of the second.
.param thigh=10 tlow=10 tfirst=2 tedge=0.1
.param tperiod={thigh + tlow}
.param tmove={tfirst + thigh + tlow / 2}
.param tstop={tfirst + tperiod + thigh + tlow / 2}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLK, two cycles
vclk clk 0 pulse(0 {vdd} {tfirst * 1n} {tedge * 1n} {tedge * 1n} {(thigh - tedge) * 1n} {tperiod * 1n})

* inputs
* Cycle 1 writes 0xA5 into word 3 and reads word 6. Cycle 2 reads word 3 with WE low, WADDR 6 and WDATA 0x00,
* so a write that fires without WE shows in word 6.
vwe we 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vwaddr2 waddr2 0 pwl(0 0 {tmove * 1n} 0 {(tmove + tedge) * 1n} {vdd})
vwaddr1 waddr1 0 {vdd}
vwaddr0 waddr0 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vwdata7 wdata7 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vwdata6 wdata6 0 0
vwdata5 wdata5 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vwdata4 wdata4 0 0
vwdata3 wdata3 0 0
vwdata2 wdata2 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vwdata1 wdata1 0 0
vwdata0 wdata0 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vraddr2 raddr2 0 pwl(0 {vdd} {tmove * 1n} {vdd} {(tmove + tedge) * 1n} 0)
vraddr1 raddr1 0 {vdd}
vraddr0 raddr0 0 pwl(0 0 {tmove * 1n} 0 {(tmove + tedge) * 1n} {vdd})

* block
xblock clk we waddr2 waddr1 waddr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ raddr2 raddr1 raddr0 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0 vdd vss regfile_8x8

* RDATA pins
crdata0 rdata0 0 20f
crdata1 rdata1 0 20f
crdata2 rdata2 0 20f
crdata3 rdata3 0 20f
crdata4 rdata4 0 20f
crdata5 rdata5 0 20f
crdata6 rdata6 0 20f
crdata7 rdata7 0 20f

* stored data: words 3 and 6 hold 0x5A and the others 0, so the write flips every bit of word 3 and the
* second read moves every RDATA bit
.ic v(xblock.xbit_0_0.q)=0 v(xblock.xbit_0_1.q)=0 v(xblock.xbit_0_2.q)=0 v(xblock.xbit_0_3.q)=0 v(xblock.xbit_0_4.q)=0 v(xblock.xbit_0_5.q)=0 v(xblock.xbit_0_6.q)=0 v(xblock.xbit_0_7.q)=0
.ic v(xblock.xbit_0_0.qb)={vdd} v(xblock.xbit_0_1.qb)={vdd} v(xblock.xbit_0_2.qb)={vdd} v(xblock.xbit_0_3.qb)={vdd} v(xblock.xbit_0_4.qb)={vdd} v(xblock.xbit_0_5.qb)={vdd} v(xblock.xbit_0_6.qb)={vdd} v(xblock.xbit_0_7.qb)={vdd}
.ic v(xblock.xbit_1_0.q)=0 v(xblock.xbit_1_1.q)=0 v(xblock.xbit_1_2.q)=0 v(xblock.xbit_1_3.q)=0 v(xblock.xbit_1_4.q)=0 v(xblock.xbit_1_5.q)=0 v(xblock.xbit_1_6.q)=0 v(xblock.xbit_1_7.q)=0
.ic v(xblock.xbit_1_0.qb)={vdd} v(xblock.xbit_1_1.qb)={vdd} v(xblock.xbit_1_2.qb)={vdd} v(xblock.xbit_1_3.qb)={vdd} v(xblock.xbit_1_4.qb)={vdd} v(xblock.xbit_1_5.qb)={vdd} v(xblock.xbit_1_6.qb)={vdd} v(xblock.xbit_1_7.qb)={vdd}
.ic v(xblock.xbit_2_0.q)=0 v(xblock.xbit_2_1.q)=0 v(xblock.xbit_2_2.q)=0 v(xblock.xbit_2_3.q)=0 v(xblock.xbit_2_4.q)=0 v(xblock.xbit_2_5.q)=0 v(xblock.xbit_2_6.q)=0 v(xblock.xbit_2_7.q)=0
.ic v(xblock.xbit_2_0.qb)={vdd} v(xblock.xbit_2_1.qb)={vdd} v(xblock.xbit_2_2.qb)={vdd} v(xblock.xbit_2_3.qb)={vdd} v(xblock.xbit_2_4.qb)={vdd} v(xblock.xbit_2_5.qb)={vdd} v(xblock.xbit_2_6.qb)={vdd} v(xblock.xbit_2_7.qb)={vdd}
.ic v(xblock.xbit_3_0.q)=0 v(xblock.xbit_3_1.q)={vdd} v(xblock.xbit_3_2.q)=0 v(xblock.xbit_3_3.q)={vdd} v(xblock.xbit_3_4.q)={vdd} v(xblock.xbit_3_5.q)=0 v(xblock.xbit_3_6.q)={vdd} v(xblock.xbit_3_7.q)=0
.ic v(xblock.xbit_3_0.qb)={vdd} v(xblock.xbit_3_1.qb)=0 v(xblock.xbit_3_2.qb)={vdd} v(xblock.xbit_3_3.qb)=0 v(xblock.xbit_3_4.qb)=0 v(xblock.xbit_3_5.qb)={vdd} v(xblock.xbit_3_6.qb)=0 v(xblock.xbit_3_7.qb)={vdd}
.ic v(xblock.xbit_4_0.q)=0 v(xblock.xbit_4_1.q)=0 v(xblock.xbit_4_2.q)=0 v(xblock.xbit_4_3.q)=0 v(xblock.xbit_4_4.q)=0 v(xblock.xbit_4_5.q)=0 v(xblock.xbit_4_6.q)=0 v(xblock.xbit_4_7.q)=0
.ic v(xblock.xbit_4_0.qb)={vdd} v(xblock.xbit_4_1.qb)={vdd} v(xblock.xbit_4_2.qb)={vdd} v(xblock.xbit_4_3.qb)={vdd} v(xblock.xbit_4_4.qb)={vdd} v(xblock.xbit_4_5.qb)={vdd} v(xblock.xbit_4_6.qb)={vdd} v(xblock.xbit_4_7.qb)={vdd}
.ic v(xblock.xbit_5_0.q)=0 v(xblock.xbit_5_1.q)=0 v(xblock.xbit_5_2.q)=0 v(xblock.xbit_5_3.q)=0 v(xblock.xbit_5_4.q)=0 v(xblock.xbit_5_5.q)=0 v(xblock.xbit_5_6.q)=0 v(xblock.xbit_5_7.q)=0
.ic v(xblock.xbit_5_0.qb)={vdd} v(xblock.xbit_5_1.qb)={vdd} v(xblock.xbit_5_2.qb)={vdd} v(xblock.xbit_5_3.qb)={vdd} v(xblock.xbit_5_4.qb)={vdd} v(xblock.xbit_5_5.qb)={vdd} v(xblock.xbit_5_6.qb)={vdd} v(xblock.xbit_5_7.qb)={vdd}
.ic v(xblock.xbit_6_0.q)=0 v(xblock.xbit_6_1.q)={vdd} v(xblock.xbit_6_2.q)=0 v(xblock.xbit_6_3.q)={vdd} v(xblock.xbit_6_4.q)={vdd} v(xblock.xbit_6_5.q)=0 v(xblock.xbit_6_6.q)={vdd} v(xblock.xbit_6_7.q)=0
.ic v(xblock.xbit_6_0.qb)={vdd} v(xblock.xbit_6_1.qb)=0 v(xblock.xbit_6_2.qb)={vdd} v(xblock.xbit_6_3.qb)=0 v(xblock.xbit_6_4.qb)=0 v(xblock.xbit_6_5.qb)={vdd} v(xblock.xbit_6_6.qb)=0 v(xblock.xbit_6_7.qb)={vdd}
.ic v(xblock.xbit_7_0.q)=0 v(xblock.xbit_7_1.q)=0 v(xblock.xbit_7_2.q)=0 v(xblock.xbit_7_3.q)=0 v(xblock.xbit_7_4.q)=0 v(xblock.xbit_7_5.q)=0 v(xblock.xbit_7_6.q)=0 v(xblock.xbit_7_7.q)=0
.ic v(xblock.xbit_7_0.qb)={vdd} v(xblock.xbit_7_1.qb)={vdd} v(xblock.xbit_7_2.qb)={vdd} v(xblock.xbit_7_3.qb)={vdd} v(xblock.xbit_7_4.qb)={vdd} v(xblock.xbit_7_5.qb)={vdd} v(xblock.xbit_7_6.qb)={vdd} v(xblock.xbit_7_7.qb)={vdd}

* A 50 ps step moves the read time by 6 ps against 10 ps, in about a third of the run time.
.tran 50p {tstop * 1n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
wrdata smoke.txt v(clk) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(xblock.xbit_0_0.q) v(xblock.xbit_0_1.q) v(xblock.xbit_0_2.q) v(xblock.xbit_0_3.q) v(xblock.xbit_0_4.q) v(xblock.xbit_0_5.q) v(xblock.xbit_0_6.q) v(xblock.xbit_0_7.q)
+ v(xblock.xbit_1_0.q) v(xblock.xbit_1_1.q) v(xblock.xbit_1_2.q) v(xblock.xbit_1_3.q) v(xblock.xbit_1_4.q) v(xblock.xbit_1_5.q) v(xblock.xbit_1_6.q) v(xblock.xbit_1_7.q)
+ v(xblock.xbit_2_0.q) v(xblock.xbit_2_1.q) v(xblock.xbit_2_2.q) v(xblock.xbit_2_3.q) v(xblock.xbit_2_4.q) v(xblock.xbit_2_5.q) v(xblock.xbit_2_6.q) v(xblock.xbit_2_7.q)
+ v(xblock.xbit_3_0.q) v(xblock.xbit_3_1.q) v(xblock.xbit_3_2.q) v(xblock.xbit_3_3.q) v(xblock.xbit_3_4.q) v(xblock.xbit_3_5.q) v(xblock.xbit_3_6.q) v(xblock.xbit_3_7.q)
+ v(xblock.xbit_4_0.q) v(xblock.xbit_4_1.q) v(xblock.xbit_4_2.q) v(xblock.xbit_4_3.q) v(xblock.xbit_4_4.q) v(xblock.xbit_4_5.q) v(xblock.xbit_4_6.q) v(xblock.xbit_4_7.q)
+ v(xblock.xbit_5_0.q) v(xblock.xbit_5_1.q) v(xblock.xbit_5_2.q) v(xblock.xbit_5_3.q) v(xblock.xbit_5_4.q) v(xblock.xbit_5_5.q) v(xblock.xbit_5_6.q) v(xblock.xbit_5_7.q)
+ v(xblock.xbit_6_0.q) v(xblock.xbit_6_1.q) v(xblock.xbit_6_2.q) v(xblock.xbit_6_3.q) v(xblock.xbit_6_4.q) v(xblock.xbit_6_5.q) v(xblock.xbit_6_6.q) v(xblock.xbit_6_7.q)
+ v(xblock.xbit_7_0.q) v(xblock.xbit_7_1.q) v(xblock.xbit_7_2.q) v(xblock.xbit_7_3.q) v(xblock.xbit_7_4.q) v(xblock.xbit_7_5.q) v(xblock.xbit_7_6.q) v(xblock.xbit_7_7.q)
+ v(xblock.xbit_0_0.qb) v(xblock.xbit_0_1.qb) v(xblock.xbit_0_2.qb) v(xblock.xbit_0_3.qb) v(xblock.xbit_0_4.qb) v(xblock.xbit_0_5.qb) v(xblock.xbit_0_6.qb) v(xblock.xbit_0_7.qb)
+ v(xblock.xbit_1_0.qb) v(xblock.xbit_1_1.qb) v(xblock.xbit_1_2.qb) v(xblock.xbit_1_3.qb) v(xblock.xbit_1_4.qb) v(xblock.xbit_1_5.qb) v(xblock.xbit_1_6.qb) v(xblock.xbit_1_7.qb)
+ v(xblock.xbit_2_0.qb) v(xblock.xbit_2_1.qb) v(xblock.xbit_2_2.qb) v(xblock.xbit_2_3.qb) v(xblock.xbit_2_4.qb) v(xblock.xbit_2_5.qb) v(xblock.xbit_2_6.qb) v(xblock.xbit_2_7.qb)
+ v(xblock.xbit_3_0.qb) v(xblock.xbit_3_1.qb) v(xblock.xbit_3_2.qb) v(xblock.xbit_3_3.qb) v(xblock.xbit_3_4.qb) v(xblock.xbit_3_5.qb) v(xblock.xbit_3_6.qb) v(xblock.xbit_3_7.qb)
+ v(xblock.xbit_4_0.qb) v(xblock.xbit_4_1.qb) v(xblock.xbit_4_2.qb) v(xblock.xbit_4_3.qb) v(xblock.xbit_4_4.qb) v(xblock.xbit_4_5.qb) v(xblock.xbit_4_6.qb) v(xblock.xbit_4_7.qb)
+ v(xblock.xbit_5_0.qb) v(xblock.xbit_5_1.qb) v(xblock.xbit_5_2.qb) v(xblock.xbit_5_3.qb) v(xblock.xbit_5_4.qb) v(xblock.xbit_5_5.qb) v(xblock.xbit_5_6.qb) v(xblock.xbit_5_7.qb)
+ v(xblock.xbit_6_0.qb) v(xblock.xbit_6_1.qb) v(xblock.xbit_6_2.qb) v(xblock.xbit_6_3.qb) v(xblock.xbit_6_4.qb) v(xblock.xbit_6_5.qb) v(xblock.xbit_6_6.qb) v(xblock.xbit_6_7.qb)
+ v(xblock.xbit_7_0.qb) v(xblock.xbit_7_1.qb) v(xblock.xbit_7_2.qb) v(xblock.xbit_7_3.qb) v(xblock.xbit_7_4.qb) v(xblock.xbit_7_5.qb) v(xblock.xbit_7_6.qb) v(xblock.xbit_7_7.qb)
.endc
.end
