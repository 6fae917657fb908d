* kindle_detector trip sweep from cold

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/kindle_detector.sp
.include ../spice/kindle_pgrx.sp
.param vdd_test=1.8
.option method=gear

* Ramp VOUT 0 to 3.2 to 0 V at 1 V/ms
vsrc src 0 pwl(0 0 3.2m 3.2 6.4m 0)
rsrc src vout 100
xdut vout 0 pg kindle_detector

* Loads on PG
cpg pg 0 1p
xstop 0 pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdt vdt 0 {vdd_test}
xrx pg vdt 0 pglv kindle_pgrx

.control
set num_threads=1
save v(vout) v(pg) i(vsrc)
tran 2u 6.4m 0 2u uic

* Find the trips
meas tran rise_v find v(vout) when v(pg)=v(vout)/2 rise=1
meas tran t_top when v(vout)=3.19 rise=1
meas tran fall_v find v(vout) when v(pg)=v(vout)/2 fall=1 td=t_top
let hysteresis = rise_v - fall_v
echo "hysteresis_v = $&hysteresis"

* Bound PG below 2.0 V on the rising ramp
meas tran t_2v0 when v(vout)=2.0 rise=1
meas tran pg_max_below_2v0_v max v(pg) from=0 to=t_2v0

* Average the current over both passes at 2.8 V so the ramp's capacitive current cancels
let i_na = -i(vsrc)*1e9
meas tran t_up when v(vout)=2.8 rise=1
meas tran t_down when v(vout)=2.8 fall=1
meas tran i_up avg i_na from={t_up-10u} to={t_up+10u}
meas tran i_down avg i_na from={t_down-10u} to={t_down+10u}
let i_det = (i_up + i_down)/2
echo "i_det_2v8_na = $&i_det"
.endc
.end
