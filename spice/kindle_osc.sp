* kindle_osc current-starved ring oscillator

.subckt kindle_osc VIN VSS PG HOLD CLK RUN

* Stop gates
* RUN is pulled up by a reference mirror, so a stop input sinks only that mirror's current.
xstop_pg RUN PG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xstop_hold RUN HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_load RUN VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Reference mirror
* Self-cascoded 16:1 so that the lower devices of both branches sit at matched drain voltages.
xref_p1a X1 VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_p1b VBN VBP X1 VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_p2a X2 VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_p2b VBP VBP X2 VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Weak-inversion pair
* M2 is four times M1. M1 is wide so that VBN stays near 0.34 V at slow and leaves its mirror headroom at 0.5 V.
xref_m1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_m2 VBP VBN NR VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 ad=18.56 as=18.56 pd=128.6 ps=128.6

* Native resistor
* Gate on VBN, which rises at the slow corner and offsets the smaller thermal-voltage drop across it.
xref_r1 NR VBN R1 VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=2.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_r2 R1 VBN R2 VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=2.9 ad=0.145 as=0.145 pd=1.58 ps=1.58
xref_r3 R2 VBN VSS VSS sky130_fd_pr__nfet_05v0_nvt w=0.5 l=2.9 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Start-up
* Inject into VBN until the reference mirror outpulls the native sink on SU. The injector is a
* stacked long pair because a single lvt PMOS at 0 V gate drive leaks over 100 nA at the fast corner.
xsu_inj VBN SU SI VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_inj2 SI SU VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsu_up SU VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu_dn SU VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=0.9 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Ring NMOS bias
* Taken from VBP so that the NMOS starving current follows the PMOS one when M1 runs out of
* headroom at low VIN. The ring stalls if the NMOS current falls to the PMOS one.
xbias_p VBN2 VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbias_n VBN2 VBN2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58

* Bias line wiring
cwire_vbn VBN VSS 5f
cwire_vbp VBP VSS 5f
cwire_vbn2 VBN2 VSS 5f

* Ring stages
xs1 VIN VSS VBP VBN2 RUN CLK N1 kindle_osc_gate
xs2 VIN VSS VBP VBN2 N1 N2 kindle_osc_stage
xs3 VIN VSS VBP VBN2 N2 N3 kindle_osc_stage
xs4 VIN VSS VBP VBN2 N3 N4 kindle_osc_stage
xs5 VIN VSS VBP VBN2 N4 CLK kindle_osc_stage

* Output wiring
cwire_clk CLK VSS 2f
.ends kindle_osc

* Starved inverter with run gate
.subckt kindle_osc_gate VIN VSS VBP VBN RUN IN OUT
* Starving devices
* PMOS self-cascoded 4:1 with twice the reference width, NMOS 24/7 of the bias diode.
xspa PA VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb A VBP PA VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn B VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Switches
* Wide enough to pass the starving current from a half-swing input at the slow corner.
xip OUT IN A VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin OUT IN C VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Run gate
* A low RUN opens the pull-down and holds OUT high through the starved pull-up, so CLK stops high.
xhold OUT RUN A VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun C RUN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output wiring
cwire OUT VSS 1f
.ends kindle_osc_gate

* Starved inverter
.subckt kindle_osc_stage VIN VSS VBP VBN IN OUT
* Starving devices
* PMOS self-cascoded 4:1 with twice the reference width, NMOS 24/7 of the bias diode.
xspa PA VBP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xspb A VBP PA VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn B VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Switches
* Wide enough to pass the starving current from a half-swing input at the slow corner.
xip OUT IN A VIN sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin OUT IN B VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Output wiring
cwire OUT VSS 1f
.ends kindle_osc_stage
