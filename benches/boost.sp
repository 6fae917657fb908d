* Doubler from cold, loaded by the pump, with a pause
.include ../spice/kindle_osc.sp
.include ../spice/kindle_clkgen.sp
.include ../spice/kindle_boost.sp
.include ../spice/kindle_pump.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vcell={vdd} vhold=2.8 tpause=100u pause=200u

* Cell, light ramped over 20 us
xcell cell 0 pv_cell voc={vcell} tramp=20u
vcell cell vin 0

* PG from a bench source through 10 kohm, high from tpause for the pause
vpg pg_source 0 pwl(0 0 {tpause} 0 {tpause + 10n} 2.8 {tpause + pause} 2.8 {tpause + pause + 10n} 0)
rpg pg_source pg 10k
cpg pg 0 30f

* Tester idle
vtester tester_low 0 0
rhold tester_low hold 1k

* Oscillator, clock generator, doubler and the pump that loads VB
xosc vin 0 pg hold clk run kindle_osc
xclkgen vin 0 clk run hold vb ph1 ph2 db1 db2 rdy kindle_clkgen
xboost vin 0 db1 db2 vb kindle_boost
xpump vin 0 vb ph1 ph2 vout kindle_pump
cwire_clk clk 0 5f
cwire_vb vb 0 50f

* Output held with its 10 Mohm load
vout vout 0 {vhold}
rout vout 0 10meg

* Stage nodes preset on a straight line from the loaded VIN
.ic v(xpump.n1)={0.45 + 1*(vhold - 0.45)/13} v(xpump.n2)={0.45 + 2*(vhold - 0.45)/13}
+ v(xpump.n3)={0.45 + 3*(vhold - 0.45)/13} v(xpump.n4)={0.45 + 4*(vhold - 0.45)/13}
+ v(xpump.n5)={0.45 + 5*(vhold - 0.45)/13} v(xpump.n6)={0.45 + 6*(vhold - 0.45)/13}
+ v(xpump.n7)={0.45 + 7*(vhold - 0.45)/13} v(xpump.n8)={0.45 + 8*(vhold - 0.45)/13}
+ v(xpump.n9)={0.45 + 9*(vhold - 0.45)/13} v(xpump.n10)={0.45 + 10*(vhold - 0.45)/13}
+ v(xpump.n11)={0.45 + 11*(vhold - 0.45)/13} v(xpump.n12)={0.45 + 12*(vhold - 0.45)/13}

.save v(vin) v(vb) v(ph1) v(db1) v(pg) v(rdy) i(vcell)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run from cold at the cell voltage, then at 1.0 V
tran 20n 320u uic
wrdata boost_vdd.txt v(vin) v(vb) v(ph1) v(db1) v(pg) v(rdy) i(vcell)
alterparam vcell=1.0
reset
tran 20n 320u uic
wrdata boost_1v0.txt v(vin) v(vb) v(ph1) v(db1) v(pg) v(rdy) i(vcell)
.endc
