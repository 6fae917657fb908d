* LIGHT-KINDLE top level

.include kindle_osc.sp
.include kindle_clkgen.sp
.include kindle_pump.sp
.include kindle_detector.sp
.include kindle_load.sp
.include kindle_pgrx.sp

.subckt kindle VIN VSS VOUT PG VDD_TEST HOLD CLEAR LOAD_EN PG_LV

* VIN domain
xosc VIN VSS PG HOLD CLK kindle_osc
xclkgen VIN VSS CLK PH1 PH2 kindle_clkgen
xpump VIN VSS PH1 PH2 VOUT kindle_pump

* VOUT domain
xdetector VOUT VSS PG kindle_detector
xload VOUT VSS LOAD_EN CLEAR kindle_load

* Tester domain
xpgrx PG VDD_TEST VSS PG_LV kindle_pgrx

* Estimated wire loads between blocks
cwire_clk CLK VSS 5f
cwire_pg PG VSS 30f
cwire_hold HOLD VSS 20f
cwire_pglv PG_LV VSS 10f
.ends kindle
