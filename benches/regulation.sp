* Regulation with the on-die load switched in
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=1.0 vdd_test=1.8
.param vstart=2.0 vpreset={0.9*vdd} vtop={vstart}

* Cell, with its current sensed
* rcut is 1 Tohm in the replica's run and 1 milliohm in the regulation run.
.param rcut=1e12
xcell cell 0 pv_cell voc={vdd} tramp=10n
rcut cell sense {rcut}
vcell sense vin 0

* Replica detector at 5 V/s, with its loads
* The first run sweeps this copy slowly for the static rising trip, with the cell cut off so
* that the macro soon stops. It starts from its operating point at 1.95 V, as the macro's
* detector starts from its own at 2.0 V, so both begin at the diode ratio of their dividers.
vref ref_source 0 pwl(0 1.95 0.18 2.85)
rref ref_source vref 100
xref vref 0 pg_ref kindle_detector
cref pg_ref 0 1p
xref_stop 0 pg_ref 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* Output and stage nodes preset
.ic v(vin)={vpreset} v(sense)={vpreset} v(cell)={vpreset} v(vout)={vstart} v(xdut.vb)={1.8*vpreset}
.include stage_preset.inc

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the replica across its rising trip
save v(vref) v(pg_ref)
tran 10u 0.18 0 20u
wrdata static.txt v(vref) v(pg_ref)

* Regulate
alterparam rcut=1e-3
reset
save v(vin) v(vout) v(pg) v(xdut.ph1) i(vcell)
tran 50n 1m
wrdata waves.txt v(vin) v(vout) v(pg) v(xdut.ph1) i(vcell)
.endc
