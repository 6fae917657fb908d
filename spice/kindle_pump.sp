* LIGHT-KINDLE twelve-stage Dickson pump

.subckt kindle_pump VIN VSS PH1 PH2 VOUT

* Drive the odd bottom plates from PH1
xinput_n1 first1 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under 10 fF on the phase
xinput_p1 first1 PH1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_n1 second1 first1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsecond_p1 second1 first1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Turn each output device off before the other turns on
* Each race is between devices of one type, so it holds at every corner. On a falling plate the pmos
* gate (1.7 pF) rises before the nmos gate (5 pF). On a rising plate the nmos gate falls first, and
* the weak pull-down of the pmos gate also widens the gap between the two phases' plates.
xpgate_n1 pgate1 second1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpgate_p1 pgate1 second1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xngate_n1 ngate1 second1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 nf=40 ad=58 as=58 pd=400.58 ps=400.58
xngate_p1 ngate1 second1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xplate_n1a plate1 ngate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.35 nf=200 ad=290 as=290 pd=2000.58 ps=2000.58 $ 2000 um for 1 kohm at 0.5 V slow
xplate_n1b plate1 ngate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.35 nf=200 ad=290 as=290 pd=2000.58 ps=2000.58
xplate_p1 plate1 pgate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58 $ 800 um for 1 kohm at 0.5 V slow

* Drive the even bottom plates from PH2
xinput_n2 first2 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.35 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ under 10 fF on the phase
xinput_p2 first2 PH2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_n2 second2 first2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.35 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xsecond_p2 second2 first2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=3 ad=3.48 as=3.48 pd=24.58 ps=24.58
* Turn each output device off before the other turns on
xpgate_n2 pgate2 second2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpgate_p2 pgate2 second2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xngate_n2 ngate2 second2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=200 l=0.35 nf=40 ad=58 as=58 pd=400.58 ps=400.58
xngate_p2 ngate2 second2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 nf=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
xplate_n2a plate2 ngate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.35 nf=200 ad=290 as=290 pd=2000.58 ps=2000.58 $ 2000 um for 1 kohm at 0.5 V slow
xplate_n2b plate2 ngate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=0.35 nf=200 ad=290 as=290 pd=2000.58 ps=2000.58
xplate_p2 plate2 pgate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=160 ad=232 as=232 pd=1600.58 ps=1600.58 $ 800 um for 1 kohm at 0.5 V slow

* Diode chain
* Each unit is 100 um in ten 10 um fingers, the widest the model's bins allow in one instance.
* Diffusion is shared between fingers, so ad and as are 0.4 um per um of width.
* Stage 1, 300 / 4 um, long, at the fast corner a short device here conducts backwards at Vgs 0
xdiode1_1 VIN VIN n1 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=4 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode1_2 VIN VIN n1 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=4 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode1_3 VIN VIN n1 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=4 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 2, 500 / 2 um, long, reverse conduction at the fast corner
xdiode2_1 n1 n1 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode2_2 n1 n1 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode2_3 n1 n1 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode2_4 n1 n1 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode2_5 n1 n1 n2 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 3, 600 / 2 um, long, reverse conduction at the fast corner
xdiode3_1 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode3_2 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode3_3 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode3_4 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode3_5 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode3_6 n2 n2 n3 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=2 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 4, 100 / 0.9 um, narrow, its anode sits near 1 V at the fast corner
xdiode4_1 n3 n3 n4 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 5, 100 / 0.9 um, narrow, as stage 4
xdiode5_1 n4 n4 n5 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 6, 400 / 0.9 um, reverse conduction falls off from here
xdiode6_1 n5 n5 n6 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode6_2 n5 n5 n6 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode6_3 n5 n5 n6 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode6_4 n5 n5 n6 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 7, 600 / 0.9 um, threshold rising, width set by node parasitic
xdiode7_1 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode7_2 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode7_3 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode7_4 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode7_5 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode7_6 n6 n6 n7 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 8, 700 / 0.9 um
xdiode8_1 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_2 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_3 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_4 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_5 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_6 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode8_7 n7 n7 n8 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 9, 700 / 0.9 um
xdiode9_1 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_2 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_3 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_4 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_5 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_6 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode9_7 n8 n8 n9 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 10, 700 / 0.9 um
xdiode10_1 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_2 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_3 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_4 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_5 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_6 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode10_7 n9 n9 n10 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 11, 700 / 0.9 um
xdiode11_1 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_2 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_3 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_4 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_5 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_6 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode11_7 n10 n10 n11 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 12, 700 / 0.9 um
xdiode12_1 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_2 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_3 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_4 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_5 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_6 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode12_7 n11 n11 n12 VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
* Stage 13, 1000 / 0.9 um, widest, its source is VOUT so only node 12 carries its parasitic
xdiode13_1 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_2 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_3 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_4 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_5 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_6 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_7 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_8 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_9 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6
xdiode13_10 n12 n12 VOUT VSS sky130_fd_pr__nfet_05v0_nvt w=100 l=0.9 nf=10 ad=40 as=40 pd=109.6 ps=109.6

* Pump capacitors, top plates on the stage nodes
xcap1 n1 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap2 n2 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap3 n3 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap4 n4 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap5 n5 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap6 n6 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap7 n7 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap8 n8 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap9 n9 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap10 n10 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap11 n11 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap12 n12 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100

* Decoupling on VIN
* Inversion-mode lvt gates give about 6.2 fF/um2 at 0.5 V, twice the native device, so 12 x 25 pF fill
* about 0.05 mm2. They sit under the pump capacitors, and extraction gives their coupling to the bottom plates.
xdecouple1 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple2 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple3 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple4 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple5 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple6 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple7 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple8 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple9 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple10 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple11 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
xdecouple12 VSS VIN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1000 l=4 nf=100 ad=290 as=290 pd=2000.6 ps=2000.6
.ends kindle_pump
