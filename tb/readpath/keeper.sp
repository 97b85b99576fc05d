* regfile read bitline keeper against the read stack and against leakage, 16 words, clock stopped high

vvdd vdd 0 {vdd}
vvss vss 0 0
vck ck 0 {vdd}
vckb ckb 0 0
vwbl wbl 0 {vdd}
vwblb wblb 0 {vdd}
vwwl wwl 0 0
vrwl_on rwl_on 0 {vdd}
vrwl_off rwl_off 0 0

* stack column: word 0 holds 1 and is read, words 1 to 15 hold 0, RBL forced
* The read cell and the keeper have their own supplies, so their currents can be read apart.
vstack stack_vss 0 0
vkeeper keeper_vdd 0 {vdd}
vsweep sweep 0 1
eforce rbl_fight 0 sweep 0 {vdd}
xfight0 wbl wblb rbl_fight wwl rwl_on vdd stack_vss regfile_bitcell
xfight1 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight2 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight3 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight4 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight5 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight6 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight7 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight8 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight9 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight10 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight11 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight12 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight13 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight14 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight15 wbl wblb rbl_fight wwl rwl_off vdd vss regfile_bitcell
xfight_precharge rbl_fight ck so_fight keeper_vdd vss regfile_precharge
xfight_sense rbl_fight ck ckb so_fight rdata_fight vdd vss regfile_sense
* a second keeper with its gate held low, for the current at the start of a read
vkeeper_on keeper_on_vdd 0 {vdd}
xfight_keeper_on rbl_fight ck vss keeper_on_vdd vss regfile_precharge

* hold column: word 0 holds 0 and is read, words 1 to 15 hold 1 and leak through their access devices
xhold0 wbl wblb rbl_hold wwl rwl_on vdd vss regfile_bitcell
xhold1 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold2 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold3 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold4 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold5 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold6 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold7 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold8 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold9 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold10 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold11 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold12 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold13 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold14 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
xhold15 wbl wblb rbl_hold wwl rwl_off vdd vss regfile_bitcell
vhold_keeper hold_keeper_vdd 0 {vdd}
xhold_precharge rbl_hold ck so_hold hold_keeper_vdd vss regfile_precharge
xhold_sense rbl_hold ck ckb so_hold rdata_hold vdd vss regfile_sense

* stored data, and the hold bitline precharged
.nodeset v(xfight0.q)={vdd} v(xfight0.qb)={0}
.nodeset v(xfight1.q)={0} v(xfight1.qb)={vdd}
.nodeset v(xfight2.q)={0} v(xfight2.qb)={vdd}
.nodeset v(xfight3.q)={0} v(xfight3.qb)={vdd}
.nodeset v(xfight4.q)={0} v(xfight4.qb)={vdd}
.nodeset v(xfight5.q)={0} v(xfight5.qb)={vdd}
.nodeset v(xfight6.q)={0} v(xfight6.qb)={vdd}
.nodeset v(xfight7.q)={0} v(xfight7.qb)={vdd}
.nodeset v(xfight8.q)={0} v(xfight8.qb)={vdd}
.nodeset v(xfight9.q)={0} v(xfight9.qb)={vdd}
.nodeset v(xfight10.q)={0} v(xfight10.qb)={vdd}
.nodeset v(xfight11.q)={0} v(xfight11.qb)={vdd}
.nodeset v(xfight12.q)={0} v(xfight12.qb)={vdd}
.nodeset v(xfight13.q)={0} v(xfight13.qb)={vdd}
.nodeset v(xfight14.q)={0} v(xfight14.qb)={vdd}
.nodeset v(xfight15.q)={0} v(xfight15.qb)={vdd}
.nodeset v(xhold0.q)={0} v(xhold0.qb)={vdd}
.nodeset v(xhold1.q)={vdd} v(xhold1.qb)={0}
.nodeset v(xhold2.q)={vdd} v(xhold2.qb)={0}
.nodeset v(xhold3.q)={vdd} v(xhold3.qb)={0}
.nodeset v(xhold4.q)={vdd} v(xhold4.qb)={0}
.nodeset v(xhold5.q)={vdd} v(xhold5.qb)={0}
.nodeset v(xhold6.q)={vdd} v(xhold6.qb)={0}
.nodeset v(xhold7.q)={vdd} v(xhold7.qb)={0}
.nodeset v(xhold8.q)={vdd} v(xhold8.qb)={0}
.nodeset v(xhold9.q)={vdd} v(xhold9.qb)={0}
.nodeset v(xhold10.q)={vdd} v(xhold10.qb)={0}
.nodeset v(xhold11.q)={vdd} v(xhold11.qb)={0}
.nodeset v(xhold12.q)={vdd} v(xhold12.qb)={0}
.nodeset v(xhold13.q)={vdd} v(xhold13.qb)={0}
.nodeset v(xhold14.q)={vdd} v(xhold14.qb)={0}
.nodeset v(xhold15.q)={vdd} v(xhold15.qb)={0}
.nodeset v(rbl_hold)={vdd}

.control
* stack against keeper with RBL swept down from VDD, and the hold column at the same time
dc vsweep 1 0 -1e-2
meas dc trip_v find v(rbl_fight) when v(so_fight)=v(rbl_fight)
meas dc stack_a find i(vstack) when v(so_fight)=v(rbl_fight)
meas dc keeper_a find i(vkeeper) when v(so_fight)=v(rbl_fight)
meas dc keeper_on_a find i(vkeeper_on) when v(so_fight)=v(rbl_fight)
meas dc rbl_hold_v min v(rbl_hold)
meas dc hold_keeper_a min i(vhold_keeper)
let stack_ua = stack_a * 1e6
let keeper_ua = -keeper_a * 1e6
let keeper_on_ua = -keeper_on_a * 1e6
let stack_over_keeper_on = stack_ua / keeper_on_ua
let leakage_na = -hold_keeper_a * 1e9
let hold_margin_mv = (rbl_hold_v - trip_v) * 1e3
echo "trip_v = $&trip_v"
echo "stack_ua = $&stack_ua"
echo "keeper_ua = $&keeper_ua"
echo "keeper_on_ua = $&keeper_on_ua"
echo "stack_over_keeper_on = $&stack_over_keeper_on"
echo "rbl_hold_v = $&rbl_hold_v"
echo "leakage_na = $&leakage_na"
echo "hold_margin_mv = $&hold_margin_mv"
.endc
.end
