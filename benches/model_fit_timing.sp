* Clock period at the model fit's 0 V held point, which sizes the held points' runs
* Corner parameters (vdd) come from signoff's header. model/bench.py reads the two spans from the log and runs
* each held point in model_fit_point.sp.
.include pv_cell.sp
.include model_fit_circuit.inc

.save v(clk)
.control
set num_threads=1

* Hold the output at 0 V through 1 ohm, with the stage nodes on the settled profile
alterparam hold_res=1
alterparam preset=1
alterparam vhold=0.0
reset

* Time the clock in a short run
tran 20n 100u
meas tran clock_early when v(clk)=0.2 rise=2
meas tran clock_late when v(clk)=0.2 rise=6
let period = (clock_late - clock_early)/4

* Size the runs in clock periods, but no shorter than 160 us at 0 V and 240 us above
* At the fast corner the plates move on only some of the ring's edges, so a run sized in ring periods
* alone holds too few plate edges for the fit's two 30-period means.
let short_span = 70*period
let long_span = 110*period
if short_span < 160e-6
  let short_span = 160e-6
end
if long_span < 240e-6
  let long_span = 240e-6
end
echo "short_span_s = $&short_span"
echo "long_span_s = $&long_span"
.endc
