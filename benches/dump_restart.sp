* Whole macro restarts after its output is emptied in regulation
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vstart=2.2 vpreset=0.45 vtop={vstart}
.param tload=130u tdump=2u tend=500u
.csparam run_end={tend}

* Cell
xcell vin 0 pv_cell voc={vdd} tramp=10n

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output load
cout vout 0 100p
rout vout 0 10meg
cpin pg 0 1p

* Tester side, idle
.include tester_idle.inc

* Dump through 1 kohm for tdump
* The switch adds about 52 ohm at slow, small beside the 1 kohm.
vdump dump_gate 0 pwl(0 0 {tload} 0 {tload + 10n} 3.3 {tload + tdump} 3.3 {tload + tdump + 10n} 0)
rdump vout dump 1k
xdump dump dump_gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* Output and stage nodes preset below the falling trip
.ic v(vin)={vpreset} v(vout)={vstart} v(xdut.vb)={1.6*vpreset}
.include stage_preset.inc

.save v(vin) v(vout) v(pg) v(xdut.ph1) v(dump_gate)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n $&run_end
wrdata waves.txt v(vin) v(vout) v(pg) v(xdut.ph1) v(dump_gate)
.endc
