* kindle_osc block bench
.param vdd=0.5 tramp=10u twin=40u
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../spice/kindle_osc.sp

* Supply ramp through the cell resistance
vcell cell 0 PWL(0 0 {tramp} {vdd})
rcell cell VIN 1k

* Stop pulse on PG after the running window, held 20 us
.param tpg={tramp+10u+twin}
.csparam tramp={tramp}
.csparam twin={twin}
vpg PG 0 PWL(0 0 {tpg} 0 {tpg+0.1u} 3.0 {tpg+20u} 3.0 {tpg+20.1u} 0)
vhold HOLD 0 0

* Threshold for the edge measures
vhalf half 0 {vdd/2}

xosc VIN 0 PG HOLD CLK RUN kindle_osc
cload CLK 0 10f

.save v(clk) v(vin) v(half) i(vcell)
.control
set num_threads=1

* Run to 10 us after the restart
let t_pg = tramp + 10u + twin
let t_stop = t_pg + 30u
tran 2n $&t_stop

* Start-up from the cold ramp
meas tran t_first when v(clk)=v(half) rise=1
meas tran vin_first find v(vin) at=t_first

* Running figures over ten periods
let t_from = tramp + 10u
let t_to = t_pg
meas tran t_a when v(clk)=v(half) rise=2 from=$&t_from
meas tran t_b when v(clk)=v(half) rise=12 from=$&t_from to=$&t_to
meas tran i_run avg i(vcell) from=t_a to=t_b
meas tran vin_run avg v(vin) from=t_a to=t_b

* Halted figures over the last 10 us of the stop pulse
let h_from = t_pg + 10u
let h_to = t_pg + 20u
meas tran i_halt avg i(vcell) from=$&h_from to=$&h_to
meas tran clk_halt avg v(clk) from=$&h_from to=$&h_to

* Restart after PG falls
let r_from = t_pg + 20.1u
meas tran t_restart when v(clk)=v(half) fall=1 from=$&r_from

let f_mhz = 10/(t_b-t_a)/1e6
let iin_run_ua = -i_run*1e6
let iin_halt_ua = -i_halt*1e6
let restart_us = (t_restart-r_from)*1e6
let t_first_us = t_first*1e6
print f_mhz iin_run_ua iin_halt_ua clk_halt restart_us vin_run t_first_us vin_first
.endc
.end
