* kindle_load switch resistance, clear time and leakage

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/kindle_load.sp
.param vdd_test=1.8

* Switch resistance
vo1 vo1 0 0
ven1 en1 0 {vdd_test}
xron vo1 0 en1 0 kindle_load
iprobe 0 xron.bot 10u

* Clear of 100 pF in the block and 200 pF of stage charge
vramp clr 0 pwl(0 0 1u 0 1.01u {vdd_test})
ven2 en2 0 {vdd_test}
xclr vo2 0 en2 clr kindle_load
cstage vo2 0 200p

* Leakage with both gates low at 3.0 V
vo3 vo3 0 3.0
xleak vo3 0 0 0 kindle_load

.ic v(vo2)=3.6 v(xclr.bot)=0
.control
set num_threads=1
tran 20n 60u uic

* Print resistance, clear time and leakage
let ron_k = v(xron.bot)/10u/1000
meas tran ron_kohm find ron_k at=59u
meas tran t_clear trig at=1u targ v(vo2) val=0.1 fall=1
let t_clear_us = t_clear*1e6
echo "t_clear_us = $&t_clear_us"
let ileak = -i(vo3)*1e12
meas tran i_leak_pa avg ileak from=40u to=60u
.endc
.end
