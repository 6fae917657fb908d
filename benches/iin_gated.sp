* Cell current with the oscillator gated
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vheld=3.0 vpreset={0.95*vdd} vtop={vheld}

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=10n
vcell cell vin 0

* Macro with its output held above the trip
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle
vheld vout 0 {vheld}
cpin pg 0 1p

* Tester side, idle
.include tester_idle.inc

* Stage nodes preset where regulation leaves them
.ic v(vin)={vpreset} v(cell)={vpreset} v(pg)={vheld}
.include stage_preset.inc

.tran 20n 50u
.meas tran iin_ua avg par('i(vcell)*1e6') from=30u to=50u
.meas tran vin_v avg v(vin) from=30u to=50u
.meas tran pg_v avg v(pg) from=30u to=50u
