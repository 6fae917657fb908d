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
* Twice the 4 um that keeps it under 10 kohm at 1.60 V. The clear current returns through it, and at
* 4 um it pulled the bottom plate to -0.23 V at fast as CLEAR rose.
xsw bot LOAD_EN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Bottom-plate clamp
* With the switch open the bottom plate follows every fall of VOUT below the level the 100 pF has
* leaked to. The native channel conducts about 0.3 uA at -0.2 V at slow, before the drain junctions
* inject, and leaks 2 nA at tt and 15 nA at fast while the plate sits above VSS.
xclamp bot VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Clear device
* Drains 300 pF from 3.6 V to 0.1 V in under 10 us with CLEAR at 1.60 V.
xclr VOUT CLEAR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kindle_load
