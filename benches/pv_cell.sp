* Photovoltaic cell model

* The shunt diode is written as its equation so that its saturation current follows the bench
* temperature: it is set for exactly voc at full light at whatever .temp the run uses. Above voc + 0.2 V
* the exponential continues as its tangent, so that a wild Newton step can't overflow it.
.subckt pv_cell P N params: voc=0.5 iph=50u rsh=1meg rs=1k ideality=1.3 tramp=1u
.param thermal='1.380649e-23/1.602176634e-19'
.param dark='iph - voc/rsh'
.param knee='voc + 0.2'

* Light, ramped over tramp
ilight N junction pwl(0 0 {tramp} {iph})

* Shunt diode and leakage
bdiode junction N i='dark*(exp(min(v(junction,N), knee)/(ideality*thermal*(temper+273.15)))
+ *(1 + max(v(junction,N) - knee, 0)/(ideality*thermal*(temper+273.15))) - 1)/(exp(voc/(ideality*thermal*(temper+273.15))) - 1)'
rshunt junction N {rsh}

* Series resistance
rseries junction P {rs}
.ends pv_cell
