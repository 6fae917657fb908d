* Power-good detector

.subckt kindle_detector VOUT VSS PG

* Divide VOUT by three
* Each diode is two stacked devices in its own n-well, so equal diodes split VOUT
* evenly at every corner. The MIM pair holds the same ratio while the diodes carry
* only picoamperes at the slow corner.
xd10 d1_1 N2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd11 N2 N2 d1_1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd20 d2_1 TAP N2 N2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd21 TAP TAP d2_1 N2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd30 d3_1 VSS TAP TAP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd31 VSS VSS d3_1 TAP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0
xcb TAP VSS sky130_fd_pr__cap_mim_m3_1 w=13.4 l=13.4

* Input device
* Large area for trip matching. The trip rests on its threshold, and the width
* sets the rising trip against the two load stacks.
xm1 A TAP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Post-trip load
* A long stack keeps the falling-trip current near 6 nA at 2.2 V.
xpa0 pa_1 VSS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa1 pa_2 VSS pa_1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa2 pa_3 VSS pa_2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa3 pa_4 VSS pa_3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa4 pa_5 VSS pa_4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa5 pa_6 VSS pa_5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa6 pa_7 VSS pa_6 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa7 pa_8 VSS pa_7 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa8 pa_9 VSS pa_8 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa9 pa_10 VSS pa_9 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa10 pa_11 VSS pa_10 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa11 pa_12 VSS pa_11 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa12 pa_13 VSS pa_12 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa13 pa_14 VSS pa_13 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa14 pa_15 VSS pa_14 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa15 pa_16 VSS pa_15 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa16 pa_17 VSS pa_16 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa17 pa_18 VSS pa_17 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa18 pa_19 VSS pa_18 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa19 pa_20 VSS pa_19 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa20 pa_21 VSS pa_20 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa21 pa_22 VSS pa_21 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa22 pa_23 VSS pa_22 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa23 pa_24 VSS pa_23 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa24 pa_25 VSS pa_24 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa25 pa_26 VSS pa_25 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa26 pa_27 VSS pa_26 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa27 pa_28 VSS pa_27 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa28 pa_29 VSS pa_28 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa29 pa_30 VSS pa_29 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa30 pa_31 VSS pa_30 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa31 pa_32 VSS pa_31 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa32 pa_33 VSS pa_32 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa33 pa_34 VSS pa_33 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa34 pa_35 VSS pa_34 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa35 pa_36 VSS pa_35 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa36 pa_37 VSS pa_36 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa37 pa_38 VSS pa_37 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa38 pa_39 VSS pa_38 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa39 pa_40 VSS pa_39 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa40 pa_41 VSS pa_40 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa41 pa_42 VSS pa_41 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa42 pa_43 VSS pa_42 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa43 pa_44 VSS pa_43 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa44 pa_45 VSS pa_44 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa45 pa_46 VSS pa_45 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa46 pa_47 VSS pa_46 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa47 pa_48 VSS pa_47 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa48 pa_49 VSS pa_48 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa49 pa_50 VSS pa_49 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa50 pa_51 VSS pa_50 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa51 pa_52 VSS pa_51 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa52 pa_53 VSS pa_52 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa53 pa_54 VSS pa_53 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa54 pa_55 VSS pa_54 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa55 pa_56 VSS pa_55 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa56 pa_57 VSS pa_56 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa57 pa_58 VSS pa_57 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa58 pa_59 VSS pa_58 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa59 pa_60 VSS pa_59 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa60 pa_61 VSS pa_60 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa61 pa_62 VSS pa_61 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa62 pa_63 VSS pa_62 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa63 pa_64 VSS pa_63 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa64 pa_65 VSS pa_64 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa65 pa_66 VSS pa_65 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa66 pa_67 VSS pa_66 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa67 pa_68 VSS pa_67 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa68 pa_69 VSS pa_68 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa69 pa_70 VSS pa_69 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa70 pa_71 VSS pa_70 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa71 pa_72 VSS pa_71 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa72 pa_73 VSS pa_72 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa73 pa_74 VSS pa_73 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa74 pa_75 VSS pa_74 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa75 pa_76 VSS pa_75 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa76 pa_77 VSS pa_76 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa77 pa_78 VSS pa_77 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa78 pa_79 VSS pa_78 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa79 pa_80 VSS pa_79 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa80 pa_81 VSS pa_80 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa81 pa_82 VSS pa_81 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa82 pa_83 VSS pa_82 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa83 pa_84 VSS pa_83 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa84 A VSS pa_84 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Pre-trip load
* Its gates stay at VSS and only the short switch at the bottom sees B, so the
* stack keeps its charge while PG is high and B drives one small gate. Its
* length against the post-trip stack sets the hysteresis.
xpb0 pb_1 VSS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb1 pb_2 VSS pb_1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb2 pb_3 VSS pb_2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb3 pb_4 VSS pb_3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb4 pb_5 VSS pb_4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb5 pb_6 VSS pb_5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb6 pb_7 VSS pb_6 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb7 pb_8 VSS pb_7 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb8 pb_9 VSS pb_8 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb9 pb_10 VSS pb_9 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb10 pb_11 VSS pb_10 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb11 pb_12 VSS pb_11 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb12 pb_13 VSS pb_12 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb13 pb_14 VSS pb_13 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb14 pb_15 VSS pb_14 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb15 pb_16 VSS pb_15 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb16 pb_17 VSS pb_16 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb17 pb_18 VSS pb_17 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb18 pb_19 VSS pb_18 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb19 pb_20 VSS pb_19 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb20 pb_21 VSS pb_20 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb21 pb_22 VSS pb_21 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb22 pb_23 VSS pb_22 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb23 pb_24 VSS pb_23 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb24 pb_25 VSS pb_24 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb25 pb_26 VSS pb_25 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb26 pb_27 VSS pb_26 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb27 pb_28 VSS pb_27 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb28 pb_29 VSS pb_28 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb29 pb_30 VSS pb_29 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb30 pb_31 VSS pb_30 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb31 pb_32 VSS pb_31 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb32 pb_33 VSS pb_32 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb33 pb_34 VSS pb_33 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb34 pb_35 VSS pb_34 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb35 pb_36 VSS pb_35 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb36 pb_37 VSS pb_36 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb37 pb_38 VSS pb_37 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb38 pb_39 VSS pb_38 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb39 pb_40 VSS pb_39 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb40 pb_41 VSS pb_40 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb41 pb_42 VSS pb_41 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb42 pb_43 VSS pb_42 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb43 pb_44 VSS pb_43 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb44 pb_45 VSS pb_44 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb45 pb_46 VSS pb_45 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb46 pb_47 VSS pb_46 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb47 pb_48 VSS pb_47 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb48 pb_49 VSS pb_48 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb49 pb_50 VSS pb_49 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb50 pb_51 VSS pb_50 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb51 pb_52 VSS pb_51 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb52 pb_53 VSS pb_52 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb53 pb_54 VSS pb_53 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb54 pb_55 VSS pb_54 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb55 pb_56 VSS pb_55 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb56 pb_57 VSS pb_56 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb57 pb_58 VSS pb_57 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb58 pb_59 VSS pb_58 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb59 pb_60 VSS pb_59 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb60 pb_61 VSS pb_60 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb61 pb_62 VSS pb_61 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb62 pb_63 VSS pb_62 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb63 pb_64 VSS pb_63 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb64 pb_65 VSS pb_64 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb65 pb_66 VSS pb_65 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb66 pb_67 VSS pb_66 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb67 pb_68 VSS pb_67 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb68 pb_69 VSS pb_68 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb69 pb_70 VSS pb_69 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb70 pb_71 VSS pb_70 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb71 pb_72 VSS pb_71 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb72 pb_73 VSS pb_72 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb73 pb_74 VSS pb_73 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb74 pb_75 VSS pb_74 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb75 pb_76 VSS pb_75 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb76 pb_77 VSS pb_76 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb77 pb_78 VSS pb_77 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb78 pb_79 VSS pb_78 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb79 pb_80 VSS pb_79 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb80 pb_81 VSS pb_80 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb81 pb_82 VSS pb_81 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb82 pb_83 VSS pb_82 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb83 pb_84 VSS pb_83 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb84 pb_85 VSS pb_84 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb85 pb_86 VSS pb_85 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb86 pb_87 VSS pb_86 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb87 pb_88 VSS pb_87 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb88 pb_89 VSS pb_88 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb89 pb_90 VSS pb_89 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb90 pb_91 VSS pb_90 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb91 pb_92 VSS pb_91 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb92 pb_93 VSS pb_92 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb93 pb_94 VSS pb_93 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb94 pb_95 VSS pb_94 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb95 pb_96 VSS pb_95 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb96 pb_97 VSS pb_96 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb97 pb_98 VSS pb_97 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb98 pb_99 VSS pb_98 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb99 pb_100 VSS pb_99 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb100 pb_101 VSS pb_100 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb101 pb_102 VSS pb_101 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb102 pb_103 VSS pb_102 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb103 pb_104 VSS pb_103 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb104 pb_105 VSS pb_104 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb105 pb_106 VSS pb_105 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb106 pb_107 VSS pb_106 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb107 pb_108 VSS pb_107 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb108 pb_109 VSS pb_108 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb109 pb_110 VSS pb_109 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb110 pb_111 VSS pb_110 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb111 pb_112 VSS pb_111 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb112 pb_113 VSS pb_112 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb113 pb_114 VSS pb_113 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb114 pb_115 VSS pb_114 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb115 pb_116 VSS pb_115 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb116 pb_117 VSS pb_116 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb117 pb_118 VSS pb_117 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb118 pb_119 VSS pb_118 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb119 pbs VSS pb_119 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw A B pbs VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hold A high while VOUT ramps
* The load stacks cannot follow a fast ramp, so the MIM caps on A, B and C set
* their below-trip levels until the loads take over.
xcab VOUT A sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* Second stage
xcbb B VSS sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
xp2 B A VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Third stage
xccb VOUT C sky130_fd_pr__cap_mim_m3_1 w=4.0 l=4.0
xp3 C B VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output buffer
xp4 PG C VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 PG C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends kindle_detector
