* One held point of the model's fit
* Corner parameters (vdd) come from signoff's header. model/bench.py puts the point's output voltage and
* span ahead of this deck as the parameters point_volts and point_span: the span that model_fit_timing.sp
* sizes, or twice the last one when the point's current has not settled.
.include pv_cell.sp
.include model_fit_circuit.inc
.csparam point_volts={point_volts}
.csparam point_span={point_span}

.save v(vin) v(vb) v(clk) v(ph1) i(vhold) i(vdetector) i(vcell)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the output through 1 ohm, with the stage nodes on the settled profile
alterparam hold_res=1
alterparam preset=1
alterparam vhold=$&point_volts
set span = "$&point_span"
echo "held point at $&point_volts V for $span s"
reset
tran 20n $span
wrdata iv_point.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)
.endc
