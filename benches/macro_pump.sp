* Whole macro pumps a precharged 1 nF past the trip
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vstart=1.8 vpreset=0.45

* Cell
xcell vin 0 pv_cell voc={vdd} tramp=10n

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output on 1 nF
cout vout 0 1n
cpin pg 0 1p

* Tester side, idle
.include tester_idle.inc

* Output and stage nodes preset
.param vtop={vstart}
.ic v(vin)={vpreset} v(vout)={vstart} v(xdut.vb)={1.6*vpreset}
.include stage_preset.inc

.save v(vin) v(vout) v(pg) v(xdut.ph1)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 3m
wrdata waves.txt v(vin) v(vout) v(pg) v(xdut.ph1)
.endc
