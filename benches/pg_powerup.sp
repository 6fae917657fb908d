* Power-good during a fast output ramp
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8

* Cell
xcell vin 0 pv_cell voc={vdd} tramp=1u

* Oscillator with its clock generator and doubler load, stopped by the detector
vstop hold_low 0 0
rstop hold_low hold 1k
xosc vin 0 pg hold clk run kindle_osc
xclkgen vin 0 clk run hold vb ph1 ph2 db1 db2 rdy kindle_clkgen
xboost vin 0 db1 db2 vb kindle_boost
cwire_clk clk 0 5f
cph1 ph1 0 15f
cph2 ph2 0 15f

* Output ramped 0 to 2.0 V at 1 V/us after the oscillator has started
vramp ramp 0 pwl(0 0 20u 0 22u 2.0)
rramp ramp vout 10
xdetector vout 0 pg kindle_detector
cwire_pg pg 0 30f
cpin pg 0 1p

.save v(vin) v(vout) v(pg) v(clk)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2n 40u uic
wrdata waves.txt v(vin) v(vout) v(pg) v(clk)
.endc
