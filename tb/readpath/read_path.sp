* regfile read path, 8 words by 8 bits, schematic cells

* clock and timing, in ns
.param thigh=4 tlow=3 tfirst=2 tedge=0.1

* Schematic cells have no wire and no junction area, so the RWL and RBL capacitors below stand in for them.
* The run sets cells_drawn: 0 on schematics, 1 on extracted cells, where the capacitors would count the tiles
* twice. The deck gives it no default, so a run that leaves it out stops with an error.
.param tperiod={thigh + tlow}
.param tstop={tfirst + 5 * tperiod}
.param tsel1={tfirst + tperiod - tlow / 2}
.param tsel3={tfirst + 3 * tperiod - tlow / 2}

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* CLK and the row selects
* Each select moves in the middle of the low phase. Rows 1, 0, 0, 1 and 1 are read in cycles 0 to 4, so that
* after cycle 0 every bit is read as 1 after 0, 1 after 1, 0 after 1 and 0 after 0.
vclk clk 0 pulse(0 {vdd} {tfirst * 1n} {tedge * 1n} {tedge * 1n} {(thigh - tedge) * 1n} {tperiod * 1n})
vsel1 sel1 0 pwl(0 {vdd} {tsel1 * 1n} {vdd} {(tsel1 + tedge) * 1n} 0 {tsel3 * 1n} 0 {(tsel3 + tedge) * 1n} {vdd})
vsel0 sel0 0 pwl(0 0 {tsel1 * 1n} 0 {(tsel1 + tedge) * 1n} {vdd} {tsel3 * 1n} {vdd} {(tsel3 + tedge) * 1n} 0)
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 0

* write port idle
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 0

* clock buffer and row drivers
xclock clk ck ckb vdd vss regfile_clock_buffer
xrow0 sel0 ck rwl0 vdd vss regfile_rwl_driver
xrow1 sel1 ck rwl1 vdd vss regfile_rwl_driver
xrow2 sel2 ck rwl2 vdd vss regfile_rwl_driver
xrow3 sel3 ck rwl3 vdd vss regfile_rwl_driver
xrow4 sel4 ck rwl4 vdd vss regfile_rwl_driver
xrow5 sel5 ck rwl5 vdd vss regfile_rwl_driver
xrow6 sel6 ck rwl6 vdd vss regfile_rwl_driver
xrow7 sel7 ck rwl7 vdd vss regfile_rwl_driver

* array
xbit0_0 wbl wblb rbl0 wwl rwl0 vdd vss regfile_bitcell
xbit0_1 wbl wblb rbl1 wwl rwl0 vdd vss regfile_bitcell
xbit0_2 wbl wblb rbl2 wwl rwl0 vdd vss regfile_bitcell
xbit0_3 wbl wblb rbl3 wwl rwl0 vdd vss regfile_bitcell
xbit0_4 wbl wblb rbl4 wwl rwl0 vdd vss regfile_bitcell
xbit0_5 wbl wblb rbl5 wwl rwl0 vdd vss regfile_bitcell
xbit0_6 wbl wblb rbl6 wwl rwl0 vdd vss regfile_bitcell
xbit0_7 wbl wblb rbl7 wwl rwl0 vdd vss regfile_bitcell
xbit1_0 wbl wblb rbl0 wwl rwl1 vdd vss regfile_bitcell
xbit1_1 wbl wblb rbl1 wwl rwl1 vdd vss regfile_bitcell
xbit1_2 wbl wblb rbl2 wwl rwl1 vdd vss regfile_bitcell
xbit1_3 wbl wblb rbl3 wwl rwl1 vdd vss regfile_bitcell
xbit1_4 wbl wblb rbl4 wwl rwl1 vdd vss regfile_bitcell
xbit1_5 wbl wblb rbl5 wwl rwl1 vdd vss regfile_bitcell
xbit1_6 wbl wblb rbl6 wwl rwl1 vdd vss regfile_bitcell
xbit1_7 wbl wblb rbl7 wwl rwl1 vdd vss regfile_bitcell
xbit2_0 wbl wblb rbl0 wwl rwl2 vdd vss regfile_bitcell
xbit2_1 wbl wblb rbl1 wwl rwl2 vdd vss regfile_bitcell
xbit2_2 wbl wblb rbl2 wwl rwl2 vdd vss regfile_bitcell
xbit2_3 wbl wblb rbl3 wwl rwl2 vdd vss regfile_bitcell
xbit2_4 wbl wblb rbl4 wwl rwl2 vdd vss regfile_bitcell
xbit2_5 wbl wblb rbl5 wwl rwl2 vdd vss regfile_bitcell
xbit2_6 wbl wblb rbl6 wwl rwl2 vdd vss regfile_bitcell
xbit2_7 wbl wblb rbl7 wwl rwl2 vdd vss regfile_bitcell
xbit3_0 wbl wblb rbl0 wwl rwl3 vdd vss regfile_bitcell
xbit3_1 wbl wblb rbl1 wwl rwl3 vdd vss regfile_bitcell
xbit3_2 wbl wblb rbl2 wwl rwl3 vdd vss regfile_bitcell
xbit3_3 wbl wblb rbl3 wwl rwl3 vdd vss regfile_bitcell
xbit3_4 wbl wblb rbl4 wwl rwl3 vdd vss regfile_bitcell
xbit3_5 wbl wblb rbl5 wwl rwl3 vdd vss regfile_bitcell
xbit3_6 wbl wblb rbl6 wwl rwl3 vdd vss regfile_bitcell
xbit3_7 wbl wblb rbl7 wwl rwl3 vdd vss regfile_bitcell
xbit4_0 wbl wblb rbl0 wwl rwl4 vdd vss regfile_bitcell
xbit4_1 wbl wblb rbl1 wwl rwl4 vdd vss regfile_bitcell
xbit4_2 wbl wblb rbl2 wwl rwl4 vdd vss regfile_bitcell
xbit4_3 wbl wblb rbl3 wwl rwl4 vdd vss regfile_bitcell
xbit4_4 wbl wblb rbl4 wwl rwl4 vdd vss regfile_bitcell
xbit4_5 wbl wblb rbl5 wwl rwl4 vdd vss regfile_bitcell
xbit4_6 wbl wblb rbl6 wwl rwl4 vdd vss regfile_bitcell
xbit4_7 wbl wblb rbl7 wwl rwl4 vdd vss regfile_bitcell
xbit5_0 wbl wblb rbl0 wwl rwl5 vdd vss regfile_bitcell
xbit5_1 wbl wblb rbl1 wwl rwl5 vdd vss regfile_bitcell
xbit5_2 wbl wblb rbl2 wwl rwl5 vdd vss regfile_bitcell
xbit5_3 wbl wblb rbl3 wwl rwl5 vdd vss regfile_bitcell
xbit5_4 wbl wblb rbl4 wwl rwl5 vdd vss regfile_bitcell
xbit5_5 wbl wblb rbl5 wwl rwl5 vdd vss regfile_bitcell
xbit5_6 wbl wblb rbl6 wwl rwl5 vdd vss regfile_bitcell
xbit5_7 wbl wblb rbl7 wwl rwl5 vdd vss regfile_bitcell
xbit6_0 wbl wblb rbl0 wwl rwl6 vdd vss regfile_bitcell
xbit6_1 wbl wblb rbl1 wwl rwl6 vdd vss regfile_bitcell
xbit6_2 wbl wblb rbl2 wwl rwl6 vdd vss regfile_bitcell
xbit6_3 wbl wblb rbl3 wwl rwl6 vdd vss regfile_bitcell
xbit6_4 wbl wblb rbl4 wwl rwl6 vdd vss regfile_bitcell
xbit6_5 wbl wblb rbl5 wwl rwl6 vdd vss regfile_bitcell
xbit6_6 wbl wblb rbl6 wwl rwl6 vdd vss regfile_bitcell
xbit6_7 wbl wblb rbl7 wwl rwl6 vdd vss regfile_bitcell
xbit7_0 wbl wblb rbl0 wwl rwl7 vdd vss regfile_bitcell
xbit7_1 wbl wblb rbl1 wwl rwl7 vdd vss regfile_bitcell
xbit7_2 wbl wblb rbl2 wwl rwl7 vdd vss regfile_bitcell
xbit7_3 wbl wblb rbl3 wwl rwl7 vdd vss regfile_bitcell
xbit7_4 wbl wblb rbl4 wwl rwl7 vdd vss regfile_bitcell
xbit7_5 wbl wblb rbl5 wwl rwl7 vdd vss regfile_bitcell
xbit7_6 wbl wblb rbl6 wwl rwl7 vdd vss regfile_bitcell
xbit7_7 wbl wblb rbl7 wwl rwl7 vdd vss regfile_bitcell

* column periphery
xprecharge0 rbl0 ck so0 vdd vss regfile_precharge
xprecharge1 rbl1 ck so1 vdd vss regfile_precharge
xprecharge2 rbl2 ck so2 vdd vss regfile_precharge
xprecharge3 rbl3 ck so3 vdd vss regfile_precharge
xprecharge4 rbl4 ck so4 vdd vss regfile_precharge
xprecharge5 rbl5 ck so5 vdd vss regfile_precharge
xprecharge6 rbl6 ck so6 vdd vss regfile_precharge
xprecharge7 rbl7 ck so7 vdd vss regfile_precharge
xsense0 rbl0 ck ckb so0 rdata0 vdd vss regfile_sense
xsense1 rbl1 ck ckb so1 rdata1 vdd vss regfile_sense
xsense2 rbl2 ck ckb so2 rdata2 vdd vss regfile_sense
xsense3 rbl3 ck ckb so3 rdata3 vdd vss regfile_sense
xsense4 rbl4 ck ckb so4 rdata4 vdd vss regfile_sense
xsense5 rbl5 ck ckb so5 rdata5 vdd vss regfile_sense
xsense6 rbl6 ck ckb so6 rdata6 vdd vss regfile_sense
xsense7 rbl7 ck ckb so7 rdata7 vdd vss regfile_sense

* RDATA pins
crdata0 rdata0 0 20f
crdata1 rdata1 0 20f
crdata2 rdata2 0 20f
crdata3 rdata3 0 20f
crdata4 rdata4 0 20f
crdata5 rdata5 0 20f
crdata6 rdata6 0 20f
crdata7 rdata7 0 20f

* loads of the cells outside the read path, from the extracted tile and gate capacitance at ss and 85 C
* Gate capacitance is about 1.0 fF/um for nfet_01v8_lvt at L = 0.15, 1.7 fF/um for pfet_01v8_lvt at L = 0.35
* and 4.9 fF/um at L = 1. Wire is taken at 0.23 fF/um, the RWL of the extracted tile (0.92 fF over 3.96 um).

* CK and CKB gates of the write and address cells, from their schematics: on CK 8 WWL drivers (36 fF),
* 7 address latches (15 fF) and 8 data flops (62 fF); on CKB the latches (20 fF), the late clock (15 fF)
* and the flops (62 fF)
cck_gates ck 0 113f
cckb_gates ckb 0 97f
* CK wire down 8 rows (22.8 um), across 8 columns twice for the sense row and the flop row (63.4 um)
* and 10 um to the address latches
cck_wire ck 0 22f
* CKB wire across 8 columns twice and 10 um to the address latches
cckb_wire ckb 0 17f

* RWL wire, 8 tiles of 0.92 fF
crwl0 rwl0 0 {7.4f * (1 - cells_drawn)}
crwl1 rwl1 0 {7.4f * (1 - cells_drawn)}
crwl2 rwl2 0 {7.4f * (1 - cells_drawn)}
crwl3 rwl3 0 {7.4f * (1 - cells_drawn)}
crwl4 rwl4 0 {7.4f * (1 - cells_drawn)}
crwl5 rwl5 0 {7.4f * (1 - cells_drawn)}
crwl6 rwl6 0 {7.4f * (1 - cells_drawn)}
crwl7 rwl7 0 {7.4f * (1 - cells_drawn)}

* RBL wire, 8 tiles of 0.55 fF (4.4 fF), and the drain junctions that schematic devices leave out,
* 8 read-access drains of 0.30 fF and about 0.4 fF for the precharge and keeper drains
crbl0 rbl0 0 {7.2f * (1 - cells_drawn)}
crbl1 rbl1 0 {7.2f * (1 - cells_drawn)}
crbl2 rbl2 0 {7.2f * (1 - cells_drawn)}
crbl3 rbl3 0 {7.2f * (1 - cells_drawn)}
crbl4 rbl4 0 {7.2f * (1 - cells_drawn)}
crbl5 rbl5 0 {7.2f * (1 - cells_drawn)}
crbl6 rbl6 0 {7.2f * (1 - cells_drawn)}
crbl7 rbl7 0 {7.2f * (1 - cells_drawn)}

* stored data: row 0 holds 0x55, row 1 0xAA, rows 2 to 7 all ones
.ic v(xbit0_0.q)={vdd} v(xbit0_1.q)={0} v(xbit0_2.q)={vdd} v(xbit0_3.q)={0} v(xbit0_4.q)={vdd} v(xbit0_5.q)={0} v(xbit0_6.q)={vdd} v(xbit0_7.q)={0}
.ic v(xbit0_0.qb)={0} v(xbit0_1.qb)={vdd} v(xbit0_2.qb)={0} v(xbit0_3.qb)={vdd} v(xbit0_4.qb)={0} v(xbit0_5.qb)={vdd} v(xbit0_6.qb)={0} v(xbit0_7.qb)={vdd}
.ic v(xbit1_0.q)={0} v(xbit1_1.q)={vdd} v(xbit1_2.q)={0} v(xbit1_3.q)={vdd} v(xbit1_4.q)={0} v(xbit1_5.q)={vdd} v(xbit1_6.q)={0} v(xbit1_7.q)={vdd}
.ic v(xbit1_0.qb)={vdd} v(xbit1_1.qb)={0} v(xbit1_2.qb)={vdd} v(xbit1_3.qb)={0} v(xbit1_4.qb)={vdd} v(xbit1_5.qb)={0} v(xbit1_6.qb)={vdd} v(xbit1_7.qb)={0}
.ic v(xbit2_0.q)={vdd} v(xbit2_1.q)={vdd} v(xbit2_2.q)={vdd} v(xbit2_3.q)={vdd} v(xbit2_4.q)={vdd} v(xbit2_5.q)={vdd} v(xbit2_6.q)={vdd} v(xbit2_7.q)={vdd}
.ic v(xbit2_0.qb)={0} v(xbit2_1.qb)={0} v(xbit2_2.qb)={0} v(xbit2_3.qb)={0} v(xbit2_4.qb)={0} v(xbit2_5.qb)={0} v(xbit2_6.qb)={0} v(xbit2_7.qb)={0}
.ic v(xbit3_0.q)={vdd} v(xbit3_1.q)={vdd} v(xbit3_2.q)={vdd} v(xbit3_3.q)={vdd} v(xbit3_4.q)={vdd} v(xbit3_5.q)={vdd} v(xbit3_6.q)={vdd} v(xbit3_7.q)={vdd}
.ic v(xbit3_0.qb)={0} v(xbit3_1.qb)={0} v(xbit3_2.qb)={0} v(xbit3_3.qb)={0} v(xbit3_4.qb)={0} v(xbit3_5.qb)={0} v(xbit3_6.qb)={0} v(xbit3_7.qb)={0}
.ic v(xbit4_0.q)={vdd} v(xbit4_1.q)={vdd} v(xbit4_2.q)={vdd} v(xbit4_3.q)={vdd} v(xbit4_4.q)={vdd} v(xbit4_5.q)={vdd} v(xbit4_6.q)={vdd} v(xbit4_7.q)={vdd}
.ic v(xbit4_0.qb)={0} v(xbit4_1.qb)={0} v(xbit4_2.qb)={0} v(xbit4_3.qb)={0} v(xbit4_4.qb)={0} v(xbit4_5.qb)={0} v(xbit4_6.qb)={0} v(xbit4_7.qb)={0}
.ic v(xbit5_0.q)={vdd} v(xbit5_1.q)={vdd} v(xbit5_2.q)={vdd} v(xbit5_3.q)={vdd} v(xbit5_4.q)={vdd} v(xbit5_5.q)={vdd} v(xbit5_6.q)={vdd} v(xbit5_7.q)={vdd}
.ic v(xbit5_0.qb)={0} v(xbit5_1.qb)={0} v(xbit5_2.qb)={0} v(xbit5_3.qb)={0} v(xbit5_4.qb)={0} v(xbit5_5.qb)={0} v(xbit5_6.qb)={0} v(xbit5_7.qb)={0}
.ic v(xbit6_0.q)={vdd} v(xbit6_1.q)={vdd} v(xbit6_2.q)={vdd} v(xbit6_3.q)={vdd} v(xbit6_4.q)={vdd} v(xbit6_5.q)={vdd} v(xbit6_6.q)={vdd} v(xbit6_7.q)={vdd}
.ic v(xbit6_0.qb)={0} v(xbit6_1.qb)={0} v(xbit6_2.qb)={0} v(xbit6_3.qb)={0} v(xbit6_4.qb)={0} v(xbit6_5.qb)={0} v(xbit6_6.qb)={0} v(xbit6_7.qb)={0}
.ic v(xbit7_0.q)={vdd} v(xbit7_1.q)={vdd} v(xbit7_2.q)={vdd} v(xbit7_3.q)={vdd} v(xbit7_4.q)={vdd} v(xbit7_5.q)={vdd} v(xbit7_6.q)={vdd} v(xbit7_7.q)={vdd}
.ic v(xbit7_0.qb)={0} v(xbit7_1.qb)={0} v(xbit7_2.qb)={0} v(xbit7_3.qb)={0} v(xbit7_4.qb)={0} v(xbit7_5.qb)={0} v(xbit7_6.qb)={0} v(xbit7_7.qb)={0}

.tran 20p {tstop * 1n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=7
run
wrdata readpath.txt v(clk) v(ck) v(ckb) v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
+ v(rbl0) v(rbl1) v(rbl2) v(rbl3) v(rbl4) v(rbl5) v(rbl6) v(rbl7) v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6) v(so7)
+ v(xsense0.latch) v(xsense1.latch) v(xsense2.latch) v(xsense3.latch) v(xsense4.latch) v(xsense5.latch) v(xsense6.latch) v(xsense7.latch) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
.endc
.end
