* On-die load and clear

.subckt kindle_load VOUT VSS LOAD_EN CLEAR

* Load capacitor
* Six units of 16.7 pF make 100 pF.
xc0 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104
xc1 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104
xc2 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104
xc3 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104
xc4 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104
xc5 VOUT bot sky130_fd_pr__cap_mim_m3_1 w=80 l=104

* Load switch
* Sized for under 10 kohm with LOAD_EN at 1.60 V at the slow corner.
xsw bot LOAD_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Clear device
* Drains 300 pF from 3.6 V to 0.1 V in under 10 us with CLEAR at 1.60 V.
xclr VOUT CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kindle_load
