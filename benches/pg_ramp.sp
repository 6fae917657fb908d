* kindle_detector on a 1 V/ms output ramp from cold
.include ../spice/kindle_detector.sp
.include ../spice/kindle_pgrx.sp
.param vdd_test=1.8

* Output from 0 to 2.0 V at 1 V/ms, then held
vsrc src 0 pwl(0 0 2m 2.0)
rsrc src vout 100
xdut vout 0 pg kindle_detector

* Loads on PG
cpg pg 0 1p
xstop 0 pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdt vdt 0 {vdd_test}
xrx pg vdt 0 pglv kindle_pgrx

.tran 1u 2.1m 0 2u uic
.save v(vout) v(pg)

.control
set num_threads=1
run

* Bound PG up to the end of the ramp
meas tran t_2v0 when v(vout)=1.999 rise=1
meas tran pg_max_below_2v0_v max v(pg) from=0 to=$&t_2v0
meas tran vout_end_v find v(vout) at=2.1m
.endc
.end
