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
xholdv HOLDV HOLDB VIN VSS kindle_clkgen_inv

* VB-ready check
* The lvt PMOS sees VB - VIN as its gate drive and out-pulls the native sink once VB is about 0.25 V
* above VIN. A second branch switched in when ready lowers the release level for hysteresis, and two
* inverters on VB give RDY a full VB swing for the doubler's hold switch. A native sink holds RDY
* low while VB is too low for the inverters, so the hold switch is on from cold.
xready_p RDYS VIN VB VB sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xready_hp RDYH VIN VB VB sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xready_hs RDYS RDYB RDYH VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xready_n RDYS VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrdyb RDYB RDYS VB VSS kindle_clkgen_vbinv
xrdy RDY RDYB VB VSS kindle_clkgen_vbinv
xrdy_sink RDY VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_rdys RDYS VSS 2f

* Park
* Plates go high while the clock is stopped or VB is not ready, and low under HOLD, which wins.
xrunb RUNB RUN VIN VSS kindle_clkgen_inv
xpark PARK RUN RDY VIN VSS kindle_clkgen_nand
xq1 Q1 P1 PARK VIN VSS kindle_clkgen_nor
xq2 Q2 P2 PARK VIN VSS kindle_clkgen_nor
xr1 R1 Q1 HOLDV VIN VSS kindle_clkgen_nor
xr2 R2 Q2 HOLDV VIN VSS kindle_clkgen_nor

* Doubler phases, both low while the clock is stopped
xs1 S1 P1B RUNB VIN VSS kindle_clkgen_nor
xs2 S2 P2B RUNB VIN VSS kindle_clkgen_nor

* Output buffers
xb1a R1A R1 VIN VSS kindle_clkgen_inv
xb1b PH1 R1A VIN VSS kindle_clkgen_buf
xb2a R2A R2 VIN VSS kindle_clkgen_inv
xb2b PH2 R2A VIN VSS kindle_clkgen_buf
xc1a S1A S1 VIN VSS kindle_clkgen_inv
xc1b DB1 S1A VIN VSS kindle_clkgen_buf
xc2a S2A S2 VIN VSS kindle_clkgen_inv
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
