* LIGHT-KINDLE top level

.include kindle_osc.sp
.include kindle_clkgen.sp
.include kindle_boost.sp
.include kindle_pump.sp
.include kindle_detector.sp
.include kindle_load.sp
.include kindle_pgrx.sp

.subckt kindle VIN VSS VOUT PG VDD_TEST HOLD CLEAR LOAD_EN PG_LV

* VIN domain
xosc VIN VSS PG HOLD CLK RUN kindle_osc
xclkgen VIN VSS CLK RUN HOLD VB PH1 PH2 DB1 DB2 RDY kindle_clkgen
xboost VIN VSS DB1 DB2 VB kindle_boost
xpump VIN VSS VB PH1 PH2 VOUT kindle_pump

* VOUT domain
xdetector VOUT VSS PG kindle_detector
xload VOUT VSS LOAD_EN CLEAR kindle_load

* Tester domain
xpgrx PG VDD_TEST VSS PG_LV kindle_pgrx

* Estimated wire loads between blocks
cwire_clk CLK VSS 5f
cwire_run RUN VSS 5f
cwire_db1 DB1 VSS 5f
cwire_db2 DB2 VSS 5f
cwire_vb VB VSS 50f
cwire_rdy RDY VSS 5f
cwire_pg PG VSS 30f
cwire_hold HOLD VSS 20f
cwire_pglv PG_LV VSS 10f
.ends kindle
