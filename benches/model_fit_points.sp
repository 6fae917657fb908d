* Pump current at held output voltages, for the model's fit
* Corner parameters (vdd) come from signoff's header.
.include pv_cell.sp
.include model_fit_circuit.inc

.save v(vin) v(vb) v(clk) v(ph1) i(vhold) i(vdetector) i(vcell)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Hold the output through 1 ohm, with the stage nodes on the settled profile
alterparam hold_res=1
alterparam preset=1

* Time the clock in a short run at 0 V
alterparam vhold=0.0
reset
tran 20n 100u
meas tran clock_early when v(clk)=0.2 rise=2
meas tran clock_late when v(clk)=0.2 rise=6
let period = (clock_late - clock_early)/4

* Size the runs in clock periods, but no shorter than pump_iv's runs
* At the fast corner the plates move on only some of the ring's edges, so a run sized in ring periods
* alone holds too few plate edges for the two 20-period means.
let short_span = 70*period
let long_span = 110*period
if short_span < 160e-6
  let short_span = 160e-6
end
if long_span < 240e-6
  let long_span = 240e-6
end
set short_run = "$&short_span"
set long_run = "$&long_span"
echo "held points of $short_run s at 0 V and $long_run s above"

* Run 0 V for the short span
reset
tran 20n $short_run
wrdata iv_0v0.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)

* Run the other points for the long span; a set variable outlives the plot of the timing run
alterparam vhold=1.0
reset
tran 20n $long_run
wrdata iv_1v0.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)
alterparam vhold=2.0
reset
tran 20n $long_run
wrdata iv_2v0.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)
alterparam vhold=2.8
reset
tran 20n $long_run
wrdata iv_2v8.txt v(vin) v(vb) v(ph1) i(vhold) i(vdetector) i(vcell)
.endc
