* Power-good detector

.subckt kindle_detector VOUT VSS PG

* Divider to three sevenths
* Seven equal diodes, each in its own n-well, split VOUT evenly at every corner but
* carry only femtoamperes, so the MIM pair sets the ratio on any ramp shorter than
* minutes. The bottom MIM is trimmed for the input gates' charge so that the MIM ratio
* is 3/7 at the fast corner, where the diodes leak enough to pull the tap toward
* their own ratio within a slow sweep. It is 0.5 % high at tt and 0.8 % at slow.
xdv0 d6 d6 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv1 d5 d5 d6 d6 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv2 d4 d4 d5 d5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv3 TAP TAP d4 d4 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv4 d2 d2 TAP TAP sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv5 d1 d1 d2 d2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdv6 VSS VSS d1 d1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xct VOUT TAP sky130_fd_pr__cap_mim_m3_1 w=48 l=48
xcb TAP VSS sky130_fd_pr__cap_mim_m3_1 w=54.13 l=54.13

* Input
* The trip rests on this stack's threshold. A ratio of 3/7 and W/L of 1/333 keep it in
* moderate inversion at the trip, where the corners move it about 0.35 V against
* 0.54 V for a 1/3 tap in weak inversion. Ten separate devices give 120 um2 of area.
xin0 X TAP in1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin1 in1 TAP in2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin2 in2 TAP in3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin3 in3 TAP in4 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin4 in4 TAP in5 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin5 in5 TAP in6 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin6 in6 TAP in7 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin7 in7 TAP in8 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin8 in8 TAP in9 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xin9 in9 TAP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* Input cascode
* Holds the stack's drain about one threshold below VOUT, so A's swing leaves the
* input's gate charge and the tap alone.
xincas A VOUT X VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Load
* Sixty devices with gates at VSS make about 10 nA at the trip in strong inversion,
* nearly independent of temperature, and far stronger than the input below 2 V.
* The cascode holds the stack's foot S near one threshold, so A swings without
* moving the stack's channel charge, and the long clamp takes the load current
* while the input is off. The clamp stays weak because it also drains S after a
* fast ramp, when the stack lags.
xst0 st1 VSS VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst1 st2 VSS st1 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst2 st3 VSS st2 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst3 st4 VSS st3 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst4 st5 VSS st4 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst5 st6 VSS st5 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst6 st7 VSS st6 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst7 st8 VSS st7 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst8 st9 VSS st8 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst9 st10 VSS st9 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst10 st11 VSS st10 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst11 st12 VSS st11 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst12 st13 VSS st12 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst13 st14 VSS st13 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst14 st15 VSS st14 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst15 st16 VSS st15 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst16 st17 VSS st16 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst17 st18 VSS st17 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst18 st19 VSS st18 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst19 st20 VSS st19 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst20 st21 VSS st20 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst21 st22 VSS st21 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst22 st23 VSS st22 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst23 st24 VSS st23 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst24 st25 VSS st24 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst25 st26 VSS st25 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst26 st27 VSS st26 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst27 st28 VSS st27 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst28 st29 VSS st28 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst29 st30 VSS st29 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst30 st31 VSS st30 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst31 st32 VSS st31 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst32 st33 VSS st32 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst33 st34 VSS st33 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst34 st35 VSS st34 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst35 st36 VSS st35 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst36 st37 VSS st36 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst37 st38 VSS st37 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst38 st39 VSS st38 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst39 st40 VSS st39 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst40 st41 VSS st40 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst41 st42 VSS st41 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst42 st43 VSS st42 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst43 st44 VSS st43 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst44 st45 VSS st44 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst45 st46 VSS st45 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst46 st47 VSS st46 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst47 st48 VSS st47 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst48 st49 VSS st48 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst49 st50 VSS st49 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst50 st51 VSS st50 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst51 st52 VSS st51 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst52 st53 VSS st52 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst53 st54 VSS st53 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst54 st55 VSS st54 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst55 st56 VSS st55 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst56 st57 VSS st56 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst57 st58 VSS st57 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst58 st59 VSS st58 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xst59 S VSS st59 VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcas A VSS S VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xclamp VSS VSS S VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Hysteresis
* With PG high, C turns this device on beside the cascode, and it steers 0.36 of the
* load to VSS, which puts the falling trip about 0.2 V lower. Both are large so that
* their split matches, and steering leaves the stack and the tap alone.
xhys VSS C S VOUT sky130_fd_pr__pfet_g5v0d10v5 w=4 l=18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Second stage
* A swings only between 0 and S, so a long PMOS against a short NMOS puts the
* threshold near 0.5 V and limits the current while A is high.
xp2 B A VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 B A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Third stage
xp3 C B VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 C B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output buffer
xp4 PG C VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4 PG C VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Reset after a fall
* A fast fall of VOUT drags A, X and C below VSS through the input's channel charge and xp2's
* gate, and the stages would then restart in the PG-high state. K holds one NMOS threshold below
* the highest VOUT. Once VOUT falls a PMOS threshold below K, the kick device dumps K onto G, and
* G ties A, X and C to VOUT and grounds B and PG, which is the below-trip state, until VOUT is back
* near 0.9 V. K is only ever charged, so the regulation ripple and any dip smaller than the two
* thresholds together, about 1.9 V, never reach G, and from cold G stays at VSS.
xkch VOUT VOUT K VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ charges K only
xck K VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 0.2 pF, so that G gets 75 to 94 % of K
xkick G VOUT K K sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well on K, since a well on VOUT would drain K as VOUT falls
xgdn G VOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds G low in use, long so that the kick wins
xpgclr PG G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties PG's load within the fall, L 2 to keep its leak small at fast
xbclr B G VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ far stronger than xp2 while A is low
xalift VOUT G A VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ A follows VOUT, so the load holds it high once G releases
xxlift VOUT G X VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ else the input cascode pulls A down to X as VOUT returns
xclift VOUT G C VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeps the steering device and xp4 off

.ends kindle_detector
