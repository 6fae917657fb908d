* Cold start into 100 pF and 10 Mohm
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8

* Cell, lit at the start
xcell vin 0 pv_cell voc={vdd} tramp=1u

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output load
cout vout 0 100p
rout vout 0 10meg
cpin pg 0 1p

* Tester side, idle
.include tester_idle.inc

.save v(vin) v(vout) v(pg)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Stop once the output is past 2.0 V, or at the 3 ms bound
stop when v(vout) > 2.02
tran 50n 3m uic
wrdata waves.txt v(vin) v(vout) v(pg)
.endc
