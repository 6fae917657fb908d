* Pump current at 2.0 V and 2.8 V, oscillator forced on
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vhold=2.8 vpreset=0.45 vbpreset=0.72

.include pump_iv_circuit.inc

.save v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6)
+ v(xpump.n7) v(xpump.n8) v(xpump.n9) v(xpump.n10) v(xpump.n11) v(xpump.n12)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Run the two upper points for about 230 periods
alterparam vhold=2.0
reset
tran 20n 240u
wrdata iv_2v0.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)
alterparam vhold=2.8
reset
tran 20n 240u
wrdata iv_2v8.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6) v(xpump.n7) v(xpump.n8) v(xpump.n9) v(xpump.n10) v(xpump.n11) v(xpump.n12)
.endc
