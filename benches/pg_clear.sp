* kindle_detector restart after a fast clear
.include ../spice/kindle_detector.sp
.include ../spice/kindle_pgrx.sp
.param vdd_test=1.8

* Clear timing
* The output rises at 1 V/ms to vtop and settles with PG high, falls to 0 V in 5 us as the
* CLEAR device takes it, rests at 0 V for 25 us and then rises again at rate (V/s) to vend.
* A second output repeats the restart at half the rate.
.param vtop=2.7 tclear=3.3m tfall=5u trest=25u rate=10k vend=2.2
.param tlow={tclear + tfall} trestart={tlow + trest}
.param tend={trestart + vend/rate} thalf_end={trestart + 2*vend/rate}

* Outputs
vsrc src 0 pwl(0 0 {vtop/1k} {vtop} {tclear} {vtop} {tlow} 0 {trestart} 0 {tend} {vend})
rsrc src vout 100
xdut vout 0 pg kindle_detector
vsrc_half src_half 0 pwl(0 0 {vtop/1k} {vtop} {tclear} {vtop} {tlow} 0 {trestart} 0 {thalf_end} {vend})
rsrc_half src_half vout_half 100
xdut_half vout_half 0 pg_half kindle_detector

* Loads on PG
cpg pg 0 1p
xstop 0 pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdt vdt 0 {vdd_test}
xrx pg vdt 0 pglv kindle_pgrx
cpg_half pg_half 0 1p
xstop_half 0 pg_half 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrx_half pg_half vdt 0 pglv_half kindle_pgrx

.tran 1u {thalf_end} 0 2u uic
.save v(vout) v(pg) v(vout_half) v(pg_half)
.save v(xdut.a) v(xdut.b) v(xdut.c) v(xdut.s) v(xdut.tap) v(xdut.x)
.save v(xdut_half.a) v(xdut_half.b) v(xdut_half.c) v(xdut_half.s) v(xdut_half.tap)

.control
set num_threads=1
run

* Check PG high and settled before the clear
* The measurement times below assume tclear=3.3m.
meas tran pg_before_clear_v find v(pg) at=3.29m
meas tran pg_mid_hold_v find v(pg) at=3.1m
meas tran vout_cleared_v find v(vout) at=3.33m

* Bound PG over each restart up to 2.0 V
* The window opens at the end of the fall, so charge that the clear leaves on PG counts too.
meas tran t_2v0 when v(vout)=2.0 rise=1 from=3.33m
meas tran t_half_2v0 when v(vout_half)=2.0 rise=1 from=3.33m
meas tran pg_full_rate_max_v max v(pg) from=3.305m to=$&t_2v0
meas tran pg_half_rate_max_v max v(pg_half) from=3.305m to=$&t_half_2v0
let pg_max_below_2v0_v = (pg_full_rate_max_v + pg_half_rate_max_v + abs(pg_full_rate_max_v - pg_half_rate_max_v))/2
echo "pg_max_below_2v0_v = $&pg_max_below_2v0_v"

* Find the output where PG first passes 1 V on the restart
meas tran restart_rise_v find v(vout) when v(pg)=1.0 rise=1 from=3.305m
.endc
.end
