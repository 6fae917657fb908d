* Pump current at 2.0 V and 2.8 V on the drawn pump, oscillator forced on
.include ../spice/kindle_osc.sp
.include ../spice/kindle_clkgen.sp
.include ../spice/kindle_pump.sp
.include ../spice/kindle_detector.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vhold=2.8 vpreset=0.45

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=10n
vcell cell vin 0

* Oscillator with its stop inputs held low, clock generator and pump
* The boosted rail rests on VIN, as before the doubler runs, until the doubler joins this bench.
vstop stop_low 0 0
rstop stop_low stop 1k
xosc vin 0 stop stop clk kindle_osc
xclkgen vin 0 clk ph1 ph2 kindle_clkgen
xpump vin 0 vin ph1 ph2 vout kindle_pump
cwire_clk clk 0 5f

* Detector and PG loads
vdetector vout vout_detector 0
xdetector vout_detector 0 pg kindle_detector
cpin pg 0 1p

* Output held, with the 10 Mohm load
vhold vout 0 {vhold}
rout vout 0 10meg

* Stage nodes preset on a straight line from the loaded VIN
.ic v(vin)={vpreset} v(cell)={vpreset}
+ v(xpump.n1)={max(vpreset, vpreset + 1*(vhold - vpreset)/13)} v(xpump.n2)={max(vpreset, vpreset + 2*(vhold - vpreset)/13)}
+ v(xpump.n3)={max(vpreset, vpreset + 3*(vhold - vpreset)/13)} v(xpump.n4)={max(vpreset, vpreset + 4*(vhold - vpreset)/13)}
+ v(xpump.n5)={max(vpreset, vpreset + 5*(vhold - vpreset)/13)} v(xpump.n6)={max(vpreset, vpreset + 6*(vhold - vpreset)/13)}
+ v(xpump.n7)={max(vpreset, vpreset + 7*(vhold - vpreset)/13)} v(xpump.n8)={max(vpreset, vpreset + 8*(vhold - vpreset)/13)}
+ v(xpump.n9)={max(vpreset, vpreset + 9*(vhold - vpreset)/13)} v(xpump.n10)={max(vpreset, vpreset + 10*(vhold - vpreset)/13)}
+ v(xpump.n11)={max(vpreset, vpreset + 11*(vhold - vpreset)/13)} v(xpump.n12)={max(vpreset, vpreset + 12*(vhold - vpreset)/13)}

.save v(vin) v(ph1) i(vhold) i(vdetector) i(vcell) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6)
+ v(xpump.n7) v(xpump.n8) v(xpump.n9) v(xpump.n10) v(xpump.n11) v(xpump.n12)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run each held output voltage for about 150 periods
alterparam vhold=2.0
reset
tran 20n 160u
wrdata iv_2v0.txt v(vin) v(ph1) i(vhold) i(vdetector) i(vcell)
alterparam vhold=2.8
reset
tran 20n 160u
wrdata iv_2v8.txt v(vin) v(ph1) i(vhold) i(vdetector) i(vcell) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6) v(xpump.n7) v(xpump.n8) v(xpump.n9) v(xpump.n10) v(xpump.n11) v(xpump.n12)
.endc
