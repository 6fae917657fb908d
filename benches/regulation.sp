* Regulation with the on-die load switched in
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=1.0 vdd_test=1.8
.param vstart=2.0 vpreset={0.9*vdd} vtop={vstart}

* Cell, with its current sensed
xcell cell 0 pv_cell voc={vdd} tramp=10n
vcell cell vin 0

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

* Replica detector for the static rising trip
* A DC sweep of this copy gives the trip of the divider's diode ratio, which is the
* ratio the macro's detector starts from at this bench's operating point.
vref ref_source 0 0
rref ref_source vref 100
xref vref 0 pg_ref kindle_detector
cref pg_ref 0 1p

* Output and stage nodes preset
.ic v(vin)={vpreset} v(cell)={vpreset} v(vout)={vstart} v(xdut.vb)={1.8*vpreset}
.include stage_preset.inc

.save v(vin) v(vout) v(pg) v(xdut.ph1) i(vcell) v(vref) v(pg_ref)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the replica upward from below any rising trip
dc vref 1.9 3.0 1m
wrdata static.txt v(vref) v(pg_ref)

tran 50n 1m
wrdata waves.txt v(vin) v(vout) v(pg) v(xdut.ph1) i(vcell)
.endc
