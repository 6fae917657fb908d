* kindle_boost voltage doubler for VB

.subckt kindle_boost VIN VSS DB1 DB2 VB

* Phase 1 input and level shifter
* Each latch pull-up is gated by the VIN-level input, so the input NMOS wins at VB = VIN from cold
* and at VB = 2 VIN alike.
xinput_n1 dbb1 DB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_p1 dbb1 DB1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_na1 shb1 DB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_nb1 sh1 dbb1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_pa1 shb1 sh1 sga1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_ga1 sga1 DB1 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_pb1 sh1 shb1 sgb1 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_gb1 sgb1 dbb1 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 1 pre-drivers on VB
* The PMOS that are off while parked are 0.5 um long, which leaks 16 nA/um at Vsg = 0, ff, 70 C,
* against 92 nA/um at 0.35 um.
xpre1_n1 pre1_1 sh1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpre1_p1 pre1_1 sh1 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_n1 pre2_1 pre1_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpre2_p1 pre2_1 pre1_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgate_n1 gate1 pre2_1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xgate_p1 gate1 pre2_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Phase 1 charge-switch timing
* chg1 is low only while pre1 is high and gate1 has risen, so the charge switch opens before the
* plate rises and closes after the output switch has opened, and VB never shorts to VIN through both.
xchg_pa1 chg1 pre1_1 VB VB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchg_pb1 chg1 gate1 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchg_na1 chg1 pre1_1 chgm1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchg_nb1 chgm1 gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_chg1 chg1 VSS 10f
xkick_n1 kick1 chg1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_p1 kick1 chg1 VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_kick1 kick1 VSS 10f

* Phase 1 charge-switch gate booster
* The kick lifts boot1 from VIN to about VIN + 0.9 VB whatever VIN has sagged to. The precharge
* devices are native, so the partner's kick of 0.4 V returns boot1 to VIN even at ss, 0 C with
* VB = VIN, which an lvt precharge did not do.
xboot1 boot1 kick1 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xbootpre1 boot1 boot2 VIN VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbootstart1 VIN VIN boot1 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_boot1 boot1 VSS 10f

* Phase 1 flying capacitor and switches
* The output switch is a pfet_01v8 driven from gate1 with its source on the flying node, so it is
* strong from cold and leaks only 1.4 nA/um at ff, 70 C, while the doubler is parked. The charge
* switch is native with its gate on boot1, so it is off at Vgs = 0 with the top boosted (about
* 12 nA/um at ff, 70 C, where an lvt PMOS at Vsg = 0 leaked 68 nA/um from 300 um).
xplate_p1 fly1 gate1 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=116 as=116 pd=800.58 ps=800.58
xplate_n1 fly1 gate1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
xfly1 top1 fly1 sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcharge1 top1 boot1 VIN VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=84.58 ps=84.58
xout1 top1 gate1 VB VB sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=360.58 ps=360.58
cwire_fly1 fly1 VSS 30f
cbottom1 fly1 VSS 0.41p $ met3 bottom plate to substrate, absent from the kit model
cwire_top1 top1 VSS 20f

* Phase 2 input and level shifter
xinput_n2 dbb2 DB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_p2 dbb2 DB2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_na2 shb2 DB2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_nb2 sh2 dbb2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xshift_pa2 shb2 sh2 sga2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_ga2 sga2 DB2 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_pb2 sh2 shb2 sgb2 VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xshift_gb2 sgb2 dbb2 VB VB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Phase 2 pre-drivers on VB
xpre1_n2 pre1_2 sh2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpre1_p2 pre1_2 sh2 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpre2_n2 pre2_2 pre1_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xpre2_p2 pre2_2 pre1_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xgate_n2 gate2 pre2_2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=64 l=0.35 nf=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
xgate_p2 gate2 pre2_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=96.58 ps=96.58

* Phase 2 charge-switch timing
xchg_pa2 chg2 pre1_2 VB VB sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xchg_pb2 chg2 gate2 VB VB sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xchg_na2 chg2 pre1_2 chgm2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xchg_nb2 chgm2 gate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_chg2 chg2 VSS 10f
xkick_n2 kick2 chg2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xkick_p2 kick2 chg2 VB VB sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
cwire_kick2 kick2 VSS 10f

* Phase 2 charge-switch gate booster
xboot2 boot2 kick2 sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xbootpre2 boot2 boot1 VIN VSS sky130_fd_pr__nfet_05v0_nvt w=4 l=0.9 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbootstart2 VIN VIN boot2 VSS sky130_fd_pr__nfet_05v0_nvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_boot2 boot2 VSS 10f

* Phase 2 flying capacitor and switches
xplate_p2 fly2 gate2 VIN VIN sky130_fd_pr__pfet_01v8_lvt w=400 l=0.35 nf=80 ad=116 as=116 pd=800.58 ps=800.58
xplate_n2 fly2 gate2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.35 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
xfly2 top2 fly2 sky130_fd_pr__cap_mim_m3_1 w=160 l=160
xcharge2 top2 boot2 VIN VSS sky130_fd_pr__nfet_05v0_nvt w=40 l=0.9 nf=4 ad=11.6 as=11.6 pd=84.58 ps=84.58
xout2 top2 gate2 VB VB sky130_fd_pr__pfet_01v8 w=180 l=0.15 nf=36 ad=52.2 as=52.2 pd=360.58 ps=360.58
cwire_fly2 fly2 VSS 30f
cbottom2 fly2 VSS 0.41p $ met3 bottom plate to substrate, absent from the kit model
cwire_top2 top2 VSS 20f

* Hold path from VIN
* The switch ties VB to VIN until VB is about a PMOS threshold above VIN, when the sense PMOS lifts
* HOLDG to VB and opens it. A VB below VIN would leave the plate pull-ups on at ff, 70 C, where
* 0.15 V of Vsg conducts, and the doubler could never start.
xhold VB HOLDG VIN VB sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_sense HOLDG VIN VB VB sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_sink HOLDG VSS VSS VSS sky130_fd_pr__nfet_05v0_nvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_holdg HOLDG VSS 2f

* Limiter
* Three diodes to VSS sink 6 uA at 1.9 V at ss, 0 C, and about 0.2 uA at 0.9 V at ff, 70 C.
xlimit1 VB VB lim1 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=400.58 ps=400.58
xlimit2 lim1 lim1 lim2 VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=400.58 ps=400.58
xlimit3 lim2 lim2 VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=400.58 ps=400.58

* Reservoir
* lvt gates so that the reservoir is inverted from VB = VIN.
xreservoir1 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xreservoir2 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xreservoir3 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xreservoir4 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xreservoir5 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
xreservoir6 VSS VB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=10 ad=29 as=29 pd=200.58 ps=200.58
cwire_vb VB VSS 30f
.ends kindle_boost
