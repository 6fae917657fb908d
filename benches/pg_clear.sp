* kindle_detector restart after a fast clear
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8

* Clear timing
* The output rises to vtop in 200 us and rests there with PG high, is emptied to 0 V in 2 us,
* rests at 0 V for 20 us and rises again at rate (V/ms). A second output repeats the whole history
* with its restart at half the rate.
.param rate=10 vtop=2.8 tclear=300u tfall=2u trest=20u
.param tlow={tclear + tfall} trestart={tlow + trest}
* The run's corner sets rate, and slope carries it into the timing below.
.param slope={rate}
.param tend={trestart + vtop/slope*1m} thalf_end={trestart + 2*vtop/slope*1m}
.csparam run_end={thalf_end}

* Cell, and the oscillator parked by HOLD as the detector's stop-gate load
xcell vin 0 pv_cell voc={vdd} tramp=1u
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10
rhold vdd_test hold 1k
xosc vin 0 pg hold clk run kindle_osc
xosc_half vin 0 pg_half hold clk_half run_half kindle_osc
cwire_clk clk 0 5f
cwire_run run 0 5f
cwire_clk_half clk_half 0 5f
cwire_run_half run_half 0 5f
cwire_hold hold 0 20f

* Outputs through 10 kohm onto 100 pF
vsrc src 0 pwl(0 0 200u {vtop} {tclear} {vtop} {tlow} 0 {trestart} 0 {tend} {vtop})
rsrc src vout 10k
cout vout 0 100p
xdut vout 0 pg kindle_detector
vsrc_half src_half 0 pwl(0 0 200u {vtop} {tclear} {vtop} {tlow} 0 {trestart} 0 {thalf_end} {vtop})
rsrc_half src_half vout_half 10k
cout_half vout_half 0 100p
xdut_half vout_half 0 pg_half kindle_detector

* PG loads
cwire_pg pg 0 30f
xrx pg vdd_test 0 pg_lv kindle_pgrx
cwire_pglv pg_lv 0 10f
cwire_pg_half pg_half 0 30f
xrx_half pg_half vdd_test 0 pg_lv_half kindle_pgrx
cwire_pglv_half pg_lv_half 0 10f

.save v(vout) v(pg) v(vout_half) v(pg_half)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.2u $&run_end 0 0.5u uic
wrdata waves.txt v(vout) v(pg) v(vout_half) v(pg_half)
.endc
.end
