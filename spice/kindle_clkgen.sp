* kindle_clkgen two-phase non-overlapping clock with park and VB-ready

.subckt kindle_clkgen VIN VSS CLK RUN HOLD VB PH1 PH2 DB1 DB2 RDY

* Square up the starved ring edge
xsq1 CLKI CLK VIN VSS kindle_clkgen_inv
xsq2 CLKD CLKI VIN VSS kindle_clkgen_inv
xsq3 CLKB CLKD VIN VSS kindle_clkgen_inv

* Cross-coupled NOR pair
* Each phase rises only after the other has fallen through its buffer and a two-inverter delay, so the feedback path sets the dead time.
xnor1 P1N CLKB P2D VIN VSS kindle_clkgen_nor
xnor2 P2N CLKD P1D VIN VSS kindle_clkgen_nor
xp1a P1B P1N VIN VSS kindle_clkgen_inv
xp1b P1 P1B VIN VSS kindle_clkgen_inv
xp2a P2B P2N VIN VSS kindle_clkgen_inv
xp2b P2 P2B VIN VSS kindle_clkgen_inv

* Dead-time delays
xd1a P1E P1 VIN VSS kindle_clkgen_inv
xd1b P1D P1E VIN VSS kindle_clkgen_inv
xd2a P2E P2 VIN VSS kindle_clkgen_inv
xd2b P2D P2E VIN VSS kindle_clkgen_inv

* HOLD input
* HOLD reaches 1.95 V, so it enters through a thick-oxide gate against a weak pull-up.
xhold_n HOLDB HOLD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_p HOLDB VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xholdv HOLDV HOLDB VIN VSS kindle_clkgen_level_inv

* VB-ready check
* The lvt PMOS sees VB - VIN as its gate drive and out-pulls the native sink once VB is 0.25 to
* 0.36 V above VIN. Once ready, a long PMOS with its gate at VSS holds RDYS up until VB is back within
* about 0.05 V of VIN, so the ripple of the pump's load on VB cannot release it. A clock stopped by PG
* clears it unless VB is still more than about 0.2 V above VIN, where the pump may restart at once.
* HOLD does not clear it, so the pump can leave HOLD without a high park. Two inverters on VB give RDY
* a full VB swing. A native sink holds RDY low while VB is too low for the inverters.
xready_p RDYS VIN VB VB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xready_hp RDYH VSS VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_hs RDYS RDYB RDYH VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n RDYS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xready_clear RDYS RUNB CLRS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xready_clearh CLRS HOLDB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrdyb RDYB RDYS VB VSS kindle_clkgen_vbinv
xrdy RDY RDYB VB VSS kindle_clkgen_vbinv
xrdy_sink RDY VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_rdys RDYS VSS 2f

* Park
* Plates go high while the clock is stopped or VB is not ready, and low under HOLD, which wins and
* holds until the clock runs.
xrunb RUNB RUN VIN VSS kindle_clkgen_level_inv
xpark PARK RUN RDY VIN VSS kindle_clkgen_level_nand
xq1 Q1 P1 PARK VIN VSS kindle_clkgen_nor
xq2 Q2 P2 PARK VIN VSS kindle_clkgen_nor
xr1 R1 Q1 LOW VIN VSS kindle_clkgen_nor
xr2 R2 Q2 LOW VIN VSS kindle_clkgen_nor

* Low park held past HOLD
* HOLD sets the latch, and a running clock or a lost VB-ready clears it, so a ready pump goes from the
* low park straight into the two phases. A high park in between lifts every drained stage at once, the
* diodes pass the charge on into VOUT, and the first falling phase took node 11 to -0.30 V at slow.
xlow_reset LOWR RDY RUNB VIN VSS kindle_clkgen_smallnand
xlow_set LOWB HOLDV LATCH VIN VSS kindle_clkgen_smallnor
xlow_clear LATCH LOWR LOWB VIN VSS kindle_clkgen_smallnor
xlow LOW LOWB VIN VSS kindle_clkgen_small

* Doubler phases, both high while the clock is stopped
* Each flying capacitor has its own charge and output switches, so the doubler needs no dead time
* and takes the squared clock for a full half period a phase. A parked-high plate has its PMOS
* pull-up on and its lvt NMOS off, so it leaks nothing whatever VB has drained to.
xs1 S1 CLKB RUN VIN VSS kindle_clkgen_nand
xs2 S2 CLKD RUN VIN VSS kindle_clkgen_nand

* Output buffers
xb1a R1A R1 VIN VSS kindle_clkgen_mid
xb1b PH1 R1A VIN VSS kindle_clkgen_buf
xb2a R2A R2 VIN VSS kindle_clkgen_mid
xb2b PH2 R2A VIN VSS kindle_clkgen_buf
xc1a S1A S1 VIN VSS kindle_clkgen_mid
xc1b DB1 S1A VIN VSS kindle_clkgen_buf
xc2a S2A S2 VIN VSS kindle_clkgen_mid
xc2b DB2 S2A VIN VSS kindle_clkgen_buf

* Wire loads
cwire_ph1 PH1 VSS 3f
cwire_ph2 PH2 VSS 3f
cwire_db1 DB1 VSS 3f
cwire_db2 DB2 VSS 3f
.ends kindle_clkgen

* Inverter
* The PMOS is twice as wide because pfet_01v8_lvt is ten times weaker at ss and 0.5 V.
.subckt kindle_clkgen_inv OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_inv

* Buffer driver
* A minimum inverter before the output inverter fell in 0.22 us at ss, 0 C and 0.47 V, and cut each
* phase to 0.15 us of a 1.55 us period.
.subckt kindle_clkgen_mid OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends kindle_clkgen_mid

* Output inverter
* Drives a level shifter's input pair, about 0.15 pF.
.subckt kindle_clkgen_buf OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends kindle_clkgen_buf

* Two-input NOR
* Series PMOS at four times the NMOS width.
.subckt kindle_clkgen_nor OUT A B VIN VSS
xpa MID A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb OUT B MID VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_nor

* Gates for static levels
* An lvt PMOS of 0.35 um leaks 68 nA/um at Vsg = 0, ff, 70 C, about what a 1 um lvt NMOS sinks at
* VIN = 0.38 V, so a low output sat near 0.25 V there and half opened the ready clear. These PMOS
* are 0.5 um long, which leaks 13 nA/um and still lifts the gates they drive within 0.1 us at slow.
.subckt kindle_clkgen_level_inv OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_level_inv

.subckt kindle_clkgen_level_nand OUT A B VIN VSS
xpa OUT A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb OUT B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna OUT A MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kindle_clkgen_level_nand

* Small inverter
* For static paths, the PMOS is long because it is off whenever the output is low.
.subckt kindle_clkgen_small OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_small

* Small two-input NOR
.subckt kindle_clkgen_smallnor OUT A B VIN VSS
xpa MID A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb OUT B MID VIN sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends kindle_clkgen_smallnor

* Small two-input NAND
.subckt kindle_clkgen_smallnand OUT A B VIN VSS
xpa OUT A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb OUT B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna OUT A MID VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_smallnand

* Two-input NAND
.subckt kindle_clkgen_nand OUT A B VIN VSS
xpa OUT A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb OUT B VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna OUT A MID VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb MID B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kindle_clkgen_nand

* Inverter on VB
* The NMOS is the wider device because an lvt PMOS at Vsg = 0 out-leaks an lvt NMOS at 0.35 V at ff, 70 C.
.subckt kindle_clkgen_vbinv OUT IN VB VSS
xp OUT IN VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kindle_clkgen_vbinv
