* kindle_clkgen two-phase non-overlapping clock

.subckt kindle_clkgen VIN VSS CLK PH1 PH2

* Square up the starved ring edge
xsq1 CLKI CLK VIN VSS kindle_clkgen_inv
xsq2 CLKD CLKI VIN VSS kindle_clkgen_inv
xsq3 CLKB CLKD VIN VSS kindle_clkgen_inv

* Cross-coupled NOR pair
* Each phase rises only after the other has fallen through its buffer and a two-inverter delay, so the feedback path sets the dead time.
xnor1 P1N CLKB PH2D VIN VSS kindle_clkgen_nor
xnor2 P2N CLKD PH1D VIN VSS kindle_clkgen_nor

* Dead-time delays
xd1a P1E PH1 VIN VSS kindle_clkgen_inv
xd1b PH1D P1E VIN VSS kindle_clkgen_inv
xd2a P2E PH2 VIN VSS kindle_clkgen_inv
xd2b PH2D P2E VIN VSS kindle_clkgen_inv

* Output buffers
xb1a P1A P1N VIN VSS kindle_clkgen_inv
xb1b PH1 P1A VIN VSS kindle_clkgen_inv
xb2a P2A P2N VIN VSS kindle_clkgen_inv
xb2b PH2 P2A VIN VSS kindle_clkgen_inv

* Wire loads
cwire_ph1 PH1 VSS 3f
cwire_ph2 PH2 VSS 3f
.ends kindle_clkgen

* Inverter
* The PMOS is twice as wide because pfet_01v8_lvt is ten times weaker at ss and 0.5 V.
.subckt kindle_clkgen_inv OUT IN VIN VSS
xp OUT IN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_inv

* Two-input NOR
* Series PMOS at four times the NMOS width.
.subckt kindle_clkgen_nor OUT A B VIN VSS
xpa MID A VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb OUT B MID VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna OUT A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb OUT B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kindle_clkgen_nor
