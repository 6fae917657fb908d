* LIGHT-KINDLE twelve-stage Dickson pump

.subckt kindle_pump VIN VSS VB PH1 PH2 VOUT

* Phase 1 input and level shifter
* Each latch pull-up is gated by the VIN-level input, so the input NMOS wins at VB = VIN and at
* VB = 2 VIN alike.
xinput_n1 phb1 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_p1 phb1 PH1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_na1 shb1 PH1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_nb1 sh1 phb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_pa1 shb1 sh1 sga1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_ga1 sga1 PH1 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_pb1 sh1 shb1 sgb1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_gb1 sgb1 phb1 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 pre-drivers on VB
* lvt devices: a pfet_01v8 gives 16 nA/um at 0.65 V, ss, 0 C, where the cell-limited VB sits, and an
* nfet_01v8 leaves the gates undefined while VB is still near VIN. The PMOS that are off while
* parked are 0.5 um long, for 16 nA/um at Vsg = 0, ff, 70 C, against 92 nA/um at 0.35 um.
xpre1_n1 pre1_1 sh1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_p1 pre1_1 sh1 VB VB sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre2_n1 pre2_1 pre1_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_p1 pre2_1 pre1_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n1 gate1 pre2_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_p1 gate1 pre2_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbgate_n1 bgate1 pre2_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbgate_p1 bgate1 pre2_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Phase 1 plates
* One gate swinging VB drives both output devices of a plate. The VIN pull-up conducts only below
* VIN minus its threshold and the NMOS only above its threshold, so neither overlaps the other, and
* a gate at VB holds the pull-up 0.3 V or more beyond cut-off.
xplate_p1 plate1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120 ad=174 as=174 pd=1200.58 ps=1200.58 $ 1.5 kohm at 0.45 V, slow, four plates
xplate_n1 plate1 gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate at VB, 30 uA/um
xbplate_p1 bplate1 bgate1 VB VB sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=18 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ Vsg of VB, 0.5 um long because it is off at Vsg = 0 half of each period
xbplate_n1 bplate1 bgate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

* Phase 2 input and level shifter
xinput_n2 phb2 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_p2 phb2 PH2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_na2 shb2 PH2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_nb2 sh2 phb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_pa2 shb2 sh2 sga2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_ga2 sga2 PH2 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_pb2 sh2 shb2 sgb2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_gb2 sgb2 phb2 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 2 pre-drivers on VB
xpre1_n2 pre1_2 sh2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre1_p2 pre1_2 sh2 VB VB sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpre2_n2 pre2_2 pre1_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_p2 pre2_2 pre1_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgate_n2 gate2 pre2_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate_p2 gate2 pre2_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbgate_n2 bgate2 pre2_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbgate_p2 bgate2 pre2_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Phase 2 plates
xplate_p2 plate2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=120 ad=174 as=174 pd=1200.58 ps=1200.58 $ 1.5 kohm at 0.45 V, slow, four plates
xplate_n2 plate2 gate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gate at VB, 30 uA/um
xbplate_p2 bplate2 bgate2 VB VB sky130_fd_pr__pfet_01v8_lvt w=90 l=0.5 nf=18 ad=26.1 as=26.1 pd=180.58 ps=180.58 $ Vsg of VB, 0.5 um long because it is off at Vsg = 0 half of each period
xbplate_n2 bplate2 bgate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6 ad=8.7 as=8.7 pd=60.58 ps=60.58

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

* Pump capacitors, top plates on the stage nodes, the top four on the VB plates
xcap1 n1 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap2 n2 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap3 n3 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap4 n4 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap5 n5 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap6 n6 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap7 n7 plate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap8 n8 plate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap9 n9 bplate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap10 n10 bplate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap11 n11 bplate1 sky130_fd_pr__cap_mim_m3_1 w=80 l=100
xcap12 n12 bplate2 sky130_fd_pr__cap_mim_m3_1 w=80 l=100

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
