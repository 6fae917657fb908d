* Pump with its doubler, clock and detector, output held

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=10n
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

* Detector and PG loads
vdetector vout vout_detector 0
xdetector vout_detector 0 pg kindle_detector
cpin pg 0 1p

* Output held, with the 10 Mohm load
vhold vout 0 {vhold}
rout vout 0 10meg

* Stage nodes preset on the settled profile, VB near its loaded level
* The boosted stages 9 to 12 take steps 1.6 times those below them, and node 12 sits about 0.1 V above
* the held output, as in the settled runs, so that little charge has to move up the chain.
.ic v(vin)={vpreset} v(cell)={vpreset} v(vb)={vbpreset}
+ v(xpump.n1)={max(vpreset, vpreset + 1*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n2)={max(vpreset, vpreset + 2*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n3)={max(vpreset, vpreset + 3*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n4)={max(vpreset, vpreset + 4*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n5)={max(vpreset, vpreset + 5*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n6)={max(vpreset, vpreset + 6*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n7)={max(vpreset, vpreset + 7*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n8)={max(vpreset, vpreset + 8*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n9)={max(vpreset, vpreset + 9.6*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n10)={max(vpreset, vpreset + 11.2*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n11)={max(vpreset, vpreset + 12.8*(vhold + 0.1 - vpreset)/14.4)}
+ v(xpump.n12)={max(vpreset, vpreset + 14.4*(vhold + 0.1 - vpreset)/14.4)}
