* Oscillator start-up on a ramped cell
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8

* Cell, light ramped over 100 us
xcell vin 0 pv_cell voc={vdd} tramp=100u

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output load
cout vout 0 100p
rout vout 0 10meg
cpin pg 0 1p

* Tester side, idle
.include tester_idle.inc

.save v(vin) v(xdut.ph1) v(xdut.ph2) v(vout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n 200u uic
wrdata waves.txt v(vin) v(xdut.ph1) v(xdut.ph2) v(vout)
.endc
