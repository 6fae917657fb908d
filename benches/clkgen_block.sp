* Clock generator dead time
.include ../spice/kindle_osc.sp
.include ../spice/kindle_clkgen.sp
.include ../spice/kindle_boost.sp
.param vdd=0.5

* Supply through the cell resistance
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vin 1k
cdecouple vin 0 100p

* Ring drives the clock generator, loaded as by the pump's first inverters
vstop stop 0 0
xosc vin 0 stop stop clk run kindle_osc
xclkgen vin 0 clk run stop vb ph1 ph2 db1 db2 rdy kindle_clkgen
xboost vin 0 db1 db2 vb kindle_boost
cph1 ph1 0 15f
cph2 ph2 0 15f

.control
set num_threads=1
tran 1n 40u
meas tran vin_v avg v(vin) from=30u to=40u

* Measure phases against half of VIN
let ph1r = v(ph1)/v(vin)
let ph2r = v(ph2)/v(vin)
meas tran t_rise1 when ph1r=0.5 rise=last
let before = t_rise1 - 1n
meas tran t_rise1_prev when ph1r=0.5 rise=last from=30u to=$&before
meas tran t_fall2 when ph2r=0.5 fall=last to=$&t_rise1
meas tran t_fall1 when ph1r=0.5 fall=last to=$&t_rise1
meas tran t_rise2 when ph2r=0.5 rise=last to=$&t_rise1
meas tran i_supply avg i(vsupply) from=$&t_rise1_prev to=$&t_rise1
let period = t_rise1 - t_rise1_prev
let f_mhz = 1e-6/period
let dead_2to1_pct = 100*(t_rise1 - t_fall2)/period
let dead_1to2_pct = 100*(t_rise2 - t_fall1)/period
let iin_ua = -1e6*i_supply
print f_mhz dead_2to1_pct dead_1to2_pct iin_ua vin_v
.endc
