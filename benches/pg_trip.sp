* kindle_detector static trips from cold
.include ../spice/kindle_detector.sp
.include ../spice/kindle_pgrx.sp
.param vdd_test=1.8

* Ramp timing
* The output reaches vlow at 1 V/ms, below any falling trip, and then crosses both trips
* at rate (V/s) up to vhigh and back. At 10 V/s the falling trip still read 6 mV low at tt,
* so the ramp runs at 5 V/s, where halving it moves both trips by under 5 mV.
.param rate=5 vlow=1.95 vhigh=2.85 tfast=1.95m
.param tup={tfast + (vhigh - vlow)/rate} tdown={tup + (vhigh - vlow)/rate}

* Output
vsrc src 0 pwl(0 0 {tfast} {vlow} {tup} {vhigh} {tdown} {vlow})
rsrc src vout 100
xdut vout 0 pg kindle_detector

* Loads on PG
cpg pg 0 1p
xstop 0 pg 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdt vdt 0 {vdd_test}
xrx pg vdt 0 pglv kindle_pgrx

.tran 10u {tdown} 0 20u uic
.save v(vout) v(pg) i(vsrc)

.control
set num_threads=1
run

* Find the trips on the slow ramp
meas tran rise_v find v(vout) when v(pg)=v(vout)/2 rise=1 from=0.2m
meas tran t_top when v(vout)=2.84 rise=1
meas tran fall_v find v(vout) when v(pg)=v(vout)/2 fall=1 from=$&t_top
let hysteresis_v = rise_v - fall_v
echo "hysteresis_v = $&hysteresis_v"

* Bound PG from cold to 2.0 V
meas tran t_2v0 when v(vout)=2.0 rise=1
meas tran pg_max_below_2v0_v max v(pg) from=0 to=$&t_2v0

* Average the current over both passes at 2.8 V, where the ramp's capacitive currents cancel
let i_na = -i(vsrc)*1e9
meas tran t_up when v(vout)=2.8 rise=1
meas tran t_down when v(vout)=2.8 fall=1 from=$&t_top
let up_from = t_up - 1m
let up_to = t_up + 1m
let down_from = t_down - 1m
let down_to = t_down + 1m
meas tran i_up avg i_na from=$&up_from to=$&up_to
meas tran i_down avg i_na from=$&down_from to=$&down_to
let i_det_2v8_na = (i_up + i_down)/2
echo "i_det_2v8_na = $&i_det_2v8_na"
.endc
.end
