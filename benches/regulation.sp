* Regulation with the on-die load switched in
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=1.0 vdd_test=1.8
.param vstart=2.0 vpreset={0.9*vdd}

* Cell
xcell vin 0 pv_cell voc={vdd} tramp=10n

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* On-die 100 pF switched in, 10 Mohm outside
rout vout 0 10meg
cpin pg 0 1p

* Tester side, load enabled
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10
vtester tester_low 0 0
rhold tester_low hold 1k
rclear tester_low clear 1k
vtest_high test_high 0 {vdd_test}
rload test_high load_en 1k
cpglv pg_lv 0 2f

* Output and stage nodes preset
.ic v(vin)={vpreset} v(vout)={vstart}
+ v(xdut.xpump.n1)={vpreset + 1*(vstart - vpreset)/13} v(xdut.xpump.n2)={vpreset + 2*(vstart - vpreset)/13}
+ v(xdut.xpump.n3)={vpreset + 3*(vstart - vpreset)/13} v(xdut.xpump.n4)={vpreset + 4*(vstart - vpreset)/13}
+ v(xdut.xpump.n5)={vpreset + 5*(vstart - vpreset)/13} v(xdut.xpump.n6)={vpreset + 6*(vstart - vpreset)/13}
+ v(xdut.xpump.n7)={vpreset + 7*(vstart - vpreset)/13} v(xdut.xpump.n8)={vpreset + 8*(vstart - vpreset)/13}
+ v(xdut.xpump.n9)={vpreset + 9*(vstart - vpreset)/13} v(xdut.xpump.n10)={vpreset + 10*(vstart - vpreset)/13}
+ v(xdut.xpump.n11)={vpreset + 11*(vstart - vpreset)/13} v(xdut.xpump.n12)={vpreset + 12*(vstart - vpreset)/13}

.save v(vin) v(vout) v(pg) v(xdut.ph1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 2m
wrdata waves.txt v(vin) v(vout) v(pg) v(xdut.ph1)
.endc
