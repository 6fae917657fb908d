* Cold start of the blocks into the fit capacitor, for the model's fit
* Corner parameters (vdd) come from signoff's header. Every node starts at 0 V and the output is open.
.include pv_cell.sp
.include model_fit_circuit.inc

.save v(vin) v(vb) v(clk) v(ph1) v(vout)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Charge the fit capacitor until the output passes 2.1 V, bounded at 3 ms
stop when v(vout) > 2.1
tran 20n 3m uic
wrdata cold.txt v(vin) v(vb) v(clk) v(ph1) v(vout)
.endc
