* Whole macro from cold into 100 pF and 10 Mohm, beside the model
* Corner parameters (vdd, vdd_test) come from signoff's header.
.include ../spice/kindle.sp
.include pv_cell.sp

* Cell, lit at time 0 over 1 us, as in the model's own start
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
tran 50n 110u uic
wrdata macro.txt v(vin) v(vout) v(pg)
.endc
