* regfile decode path, both ports, one bit column of 8 words

* clock and timing, in ns; inputs move from their first to their second values at the tmove times,
* counted from the first rising edge, and the run ends 3 ns after the second falling edge
.param thigh=4 tlow=7 tfirst=1.5 tedge=0.1
.param tmove_we=4.2 tmove_waddr=4.2 tmove_wdata=4.2 tmove_raddr=4.2
.param tperiod={thigh + tlow}
.param tstop={tfirst + tperiod + thigh + 3}

* Values A are WE 1, WADDR 0, WDATA 1, RADDR 5, and values B are WE 0, WADDR 7, WDATA 0, RADDR 2, so every
* address bit moves. The inputs go from A to B with order 0 and from B to A with order 1.
.param order=0
.param first_we={(1 - order) * vdd} second_we={order * vdd}
.param first_waddr={order * vdd} second_waddr={(1 - order) * vdd}
.param first_wdata={(1 - order) * vdd} second_wdata={order * vdd}
.param first_raddr0={(1 - order) * vdd} second_raddr0={order * vdd}
.param first_raddr1={order * vdd} second_raddr1={(1 - order) * vdd}
.param first_raddr2={(1 - order) * vdd} second_raddr2={order * vdd}

* Schematic cells have no wire, so the capacitors below add it; cells_drawn is 0 on schematics and 1 on
* extracted cells. The deck gives it no default, so a run that leaves it out stops with an error.

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLK, two cycles, and the inputs
.param tsecond={tfirst + tperiod}
vclk clk 0 pwl(0 0 {tfirst * 1n} 0 {(tfirst + tedge) * 1n} {vdd} {(tfirst + thigh) * 1n} {vdd}
+ {(tfirst + thigh + tedge) * 1n} 0 {tsecond * 1n} 0 {(tsecond + tedge) * 1n} {vdd}
+ {(tsecond + thigh) * 1n} {vdd} {(tsecond + thigh + tedge) * 1n} 0)
vwe we 0 pwl(0 {first_we} {(tfirst + tmove_we) * 1n} {first_we} {(tfirst + tmove_we + tedge) * 1n} {second_we})
vwaddr0 waddr0 0 pwl(0 {first_waddr} {(tfirst + tmove_waddr) * 1n} {first_waddr} {(tfirst + tmove_waddr + tedge) * 1n} {second_waddr})
vwaddr1 waddr1 0 pwl(0 {first_waddr} {(tfirst + tmove_waddr) * 1n} {first_waddr} {(tfirst + tmove_waddr + tedge) * 1n} {second_waddr})
vwaddr2 waddr2 0 pwl(0 {first_waddr} {(tfirst + tmove_waddr) * 1n} {first_waddr} {(tfirst + tmove_waddr + tedge) * 1n} {second_waddr})
vwdata wdata 0 pwl(0 {first_wdata} {(tfirst + tmove_wdata) * 1n} {first_wdata} {(tfirst + tmove_wdata + tedge) * 1n} {second_wdata})
vraddr0 raddr0 0 pwl(0 {first_raddr0} {(tfirst + tmove_raddr) * 1n} {first_raddr0} {(tfirst + tmove_raddr + tedge) * 1n} {second_raddr0})
vraddr1 raddr1 0 pwl(0 {first_raddr1} {(tfirst + tmove_raddr) * 1n} {first_raddr1} {(tfirst + tmove_raddr + tedge) * 1n} {second_raddr1})
vraddr2 raddr2 0 pwl(0 {first_raddr2} {(tfirst + tmove_raddr) * 1n} {first_raddr2} {(tfirst + tmove_raddr + tedge) * 1n} {second_raddr2})

* clocks
xclock clk ck ckb vdd vss regfile_clock_buffer
xlate ckb ckl cklb vdd vss regfile_late_clock

* address latches
xlatch_we we ck ckb ckl cklb we_q we_qb vdd vss regfile_address_latch
xlatch_w0 waddr0 ck ckb ckl cklb w0 w0b vdd vss regfile_address_latch
xlatch_w1 waddr1 ck ckb ckl cklb w1 w1b vdd vss regfile_address_latch
xlatch_w2 waddr2 ck ckb ckl cklb w2 w2b vdd vss regfile_address_latch
xlatch_r0 raddr0 ck ckb ckl cklb r0 r0b vdd vss regfile_address_latch
xlatch_r1 raddr1 ck ckb ckl cklb r1 r1b vdd vss regfile_address_latch
xlatch_r2 raddr2 ck ckb ckl cklb r2 r2b vdd vss regfile_address_latch

* predecoders of address bits 1 and 0, the write lines gated by the latched WE
xpre_w0 w1b w0b we_q pw0 vdd vss regfile_predecoder
xpre_w1 w1b w0 we_q pw1 vdd vss regfile_predecoder
xpre_w2 w1 w0b we_q pw2 vdd vss regfile_predecoder
xpre_w3 w1 w0 we_q pw3 vdd vss regfile_predecoder
xpre_r0 r1b r0b vdd pr0 vdd vss regfile_predecoder
xpre_r1 r1b r0 vdd pr1 vdd vss regfile_predecoder
xpre_r2 r1 r0b vdd pr2 vdd vss regfile_predecoder
xpre_r3 r1 r0 vdd pr3 vdd vss regfile_predecoder

* rows: read decode and driver, write decode and driver, the bit of the drawn column
.subckt decode_row pr rb pw wb ck wbl wblb rbl rwl wwl vdd vss
xread_decoder pr rb rsel vdd vss regfile_row_decoder
xread_driver rsel ck rwl vdd vss regfile_rwl_driver
xwrite_decoder pw wb wsel vdd vss regfile_row_decoder
xwrite_driver wsel ck wwl vdd vss regfile_wwl_driver
xbit wbl wblb rbl wwl rwl vdd vss regfile_bitcell
* the other 7 bits of the word: each 0.84 um of read access gate or two 0.42 um write access gates and
* 0.92 fF of tile wire, plus the drawn tile's own wire on schematics
crwl rwl 0 {7 * 1.8f + (1 - cells_drawn) * 0.92f}
cwwl wwl 0 {7 * 1.8f + (1 - cells_drawn) * 0.92f}
.ends

xrow0 pr0 r2b pw0 w2b ck wbl wblb rbl rwl0 wwl0 vdd vss decode_row
xrow1 pr1 r2b pw1 w2b ck wbl wblb rbl rwl1 wwl1 vdd vss decode_row
xrow2 pr2 r2b pw2 w2b ck wbl wblb rbl rwl2 wwl2 vdd vss decode_row
xrow3 pr3 r2b pw3 w2b ck wbl wblb rbl rwl3 wwl3 vdd vss decode_row
xrow4 pr0 r2 pw0 w2 ck wbl wblb rbl rwl4 wwl4 vdd vss decode_row
xrow5 pr1 r2 pw1 w2 ck wbl wblb rbl rwl5 wwl5 vdd vss decode_row
xrow6 pr2 r2 pw2 w2 ck wbl wblb rbl rwl6 wwl6 vdd vss decode_row
xrow7 pr3 r2 pw3 w2 ck wbl wblb rbl rwl7 wwl7 vdd vss decode_row

* the drawn column's data and read periphery
xflop wdata ck ckb wq vdd vss regfile_data_flop
xwrite wq wbl wblb vdd vss regfile_write_driver
xprecharge rbl ck so vdd vss regfile_precharge
xsense rbl ck ckb so rdata vdd vss regfile_sense
crdata rdata 0 20f

* loads not drawn, from gate capacitance at about 1.0 fF/um for the nfet at L = 0.15, 1.7 fF/um for the pfet
* at L = 0.35 and 4.9 fF/um at L = 1
* CK and CKB of the other 7 columns' flop, precharge and sense, 12.3 fF and 11.6 fF a column
cck_columns ck 0 86f
cckb_columns ckb 0 81f
* CK wire down 8 rows on both sides of the array and across 8 columns twice (22 um and 63 um), CKB across
* 8 columns twice and 10 um to the latches, CKL and CKLB down 7 latches
cck_wire ck 0 22f
cckb_wire ckb 0 17f
cckl_wire ckl 0 5f
ccklb_wire cklb 0 5f
* predecoded lines down 8 rows, 23 um each
cpr0 pr0 0 5f
cpr1 pr1 0 5f
cpr2 pr2 0 5f
cpr3 pr3 0 5f
cpw0 pw0 0 5f
cpw1 pw1 0 5f
cpw2 pw2 0 5f
cpw3 pw3 0 5f
* bitlines: 8 tiles of wire and the junctions that schematic devices leave out
cwbl wbl 0 {5f * (1 - cells_drawn)}
cwblb wblb 0 {5f * (1 - cells_drawn)}
crbl rbl 0 {7.2f * (1 - cells_drawn)}

* The data flop starts from the value that the second cycle writes, so WBL moves in both cycles whatever
* the operating point would have left in the slave.
.ic v(xflop.s)={second_wdata} v(xflop.sb)={first_wdata}

* stored data: every word 0 except word 5, which holds a 1
.ic v(xrow0.xbit.q)=0 v(xrow1.xbit.q)=0 v(xrow2.xbit.q)=0 v(xrow3.xbit.q)=0
.ic v(xrow4.xbit.q)=0 v(xrow5.xbit.q)={vdd} v(xrow6.xbit.q)=0 v(xrow7.xbit.q)=0
.ic v(xrow0.xbit.qb)={vdd} v(xrow1.xbit.qb)={vdd} v(xrow2.xbit.qb)={vdd} v(xrow3.xbit.qb)={vdd}
.ic v(xrow4.xbit.qb)={vdd} v(xrow5.xbit.qb)=0 v(xrow6.xbit.qb)={vdd} v(xrow7.xbit.qb)={vdd}

.tran 10p {tstop * 1n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
wrdata decode.txt v(clk) v(ck) v(ckb) v(ckl) v(cklb)
+ v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
+ v(xrow0.xread_driver.wlb) v(xrow1.xread_driver.wlb) v(xrow2.xread_driver.wlb) v(xrow3.xread_driver.wlb)
+ v(xrow4.xread_driver.wlb) v(xrow5.xread_driver.wlb) v(xrow6.xread_driver.wlb) v(xrow7.xread_driver.wlb)
+ v(xrow0.xwrite_driver.wlb) v(xrow1.xwrite_driver.wlb) v(xrow2.xwrite_driver.wlb) v(xrow3.xwrite_driver.wlb)
+ v(xrow4.xwrite_driver.wlb) v(xrow5.xwrite_driver.wlb) v(xrow6.xwrite_driver.wlb) v(xrow7.xwrite_driver.wlb)
+ v(xrow0.xbit.q) v(xrow1.xbit.q) v(xrow2.xbit.q) v(xrow3.xbit.q) v(xrow4.xbit.q) v(xrow5.xbit.q) v(xrow6.xbit.q) v(xrow7.xbit.q)
+ v(rdata) v(wbl) v(wblb) v(rbl)
.endc
.end
