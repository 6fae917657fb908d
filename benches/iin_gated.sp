* Cell current with the oscillator gated
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vheld=3.0 vpreset={0.95*vdd}

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=10n
vcell cell vin 0

* Macro with its output held above the trip
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle
vheld vout 0 {vheld}
cpin pg 0 1p

* Tester side, idle
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10
vtester tester_low 0 0
rhold tester_low hold 1k
rclear tester_low clear 1k
rload tester_low load_en 1k
cpglv pg_lv 0 2f

* Stage nodes preset where regulation leaves them
.ic v(vin)={vpreset} v(cell)={vpreset} v(pg)={vheld}
+ v(xdut.xpump.n1)={vpreset + 1*(vheld - vpreset)/13} v(xdut.xpump.n2)={vpreset + 2*(vheld - vpreset)/13}
+ v(xdut.xpump.n3)={vpreset + 3*(vheld - vpreset)/13} v(xdut.xpump.n4)={vpreset + 4*(vheld - vpreset)/13}
+ v(xdut.xpump.n5)={vpreset + 5*(vheld - vpreset)/13} v(xdut.xpump.n6)={vpreset + 6*(vheld - vpreset)/13}
+ v(xdut.xpump.n7)={vpreset + 7*(vheld - vpreset)/13} v(xdut.xpump.n8)={vpreset + 8*(vheld - vpreset)/13}
+ v(xdut.xpump.n9)={vpreset + 9*(vheld - vpreset)/13} v(xdut.xpump.n10)={vpreset + 10*(vheld - vpreset)/13}
+ v(xdut.xpump.n11)={vpreset + 11*(vheld - vpreset)/13} v(xdut.xpump.n12)={vpreset + 12*(vheld - vpreset)/13}

.tran 20n 50u
.meas tran iin_ua avg par('i(vcell)*1e6') from=30u to=50u
.meas tran vin_v avg v(vin) from=30u to=50u
.meas tran pg_v avg v(pg) from=30u to=50u
