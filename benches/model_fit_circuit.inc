* Blocks of the model's fit: oscillator, clock generator, doubler, pump, detector and on-die load
.param vhold=0 hold_res=1e12 cfit=47p preset=0 vpreset=0.42 vbpreset=0.70

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=1u
vcell cell vin 0

* Oscillator with its stop inputs held low, clock generator, doubler and pump
vstop stop_low 0 0
rstop stop_low stop 1k
xosc vin 0 stop stop clk run kindle_osc
xclkgen vin 0 clk run stop vb ph1 ph2 db1 db2 rdy kindle_clkgen
xboost vin 0 db1 db2 vb kindle_boost
xpump vin 0 vb ph1 ph2 vout kindle_pump
cwire_clk clk 0 5f
cwire_vb vb 0 50f

* Detector, on-die load switched out, and the PG pin
vdetector vout vout_detector 0
xdetector vout_detector 0 pg kindle_detector
cpin pg 0 1p
vtester tester_low 0 0
rload tester_low load_en 1k
rclear tester_low clear 1k
xload vout 0 load_en clear kindle_load

* Output: 10 Mohm always, the fit capacitor, and the hold source behind hold_res
* The hold source is open (1e12 ohm) in the cold run and holds the output through 1 ohm in the current runs.
rout vout 0 10meg
cout vout 0 {cfit}
vhold hold_node 0 {vhold}
rhold hold_node vout {hold_res}

* Stage presets on the settled profile, scaled by preset: all 0 V in the cold run
.ic v(vin)={preset*vpreset} v(cell)={preset*vpreset} v(vb)={preset*vbpreset} v(vout)={preset*vhold}
+ v(xpump.n1)={preset*max(vpreset, vpreset + 1*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n2)={preset*max(vpreset, vpreset + 2*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n3)={preset*max(vpreset, vpreset + 3*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n4)={preset*max(vpreset, vpreset + 4*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n5)={preset*max(vpreset, vpreset + 5*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n6)={preset*max(vpreset, vpreset + 6*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n7)={preset*max(vpreset, vpreset + 7*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n8)={preset*max(vpreset, vpreset + 8*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n9)={preset*max(vpreset, vpreset + 9.6*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n10)={preset*max(vpreset, vpreset + 11.2*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n11)={preset*max(vpreset, vpreset + 12.8*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n12)={preset*max(vpreset, vpreset + 14.4*(vhold + 0.1 - vpreset)/14.4)}
