* Pump block bench, ideal two-phase clock
.include ../spice/kindle_pump.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vhold=2.8 vpreset=0.45 edge=5n

* Clock at 1 MHz, or 0.7 MHz below 10 C, the oscillator's rate at the slow corner
bfrequency frequency 0 v='temper < 10 ? 0.7e6 : 1e6'
bphase1 clock1 0 v='vdd * max(0, min(1, min((time*v(frequency) - floor(time*v(frequency)) - 0.05), (0.45 - time*v(frequency) + floor(time*v(frequency)))) / (edge*v(frequency))))'
bphase2 clock2 0 v='vdd * max(0, min(1, min((time*v(frequency) - floor(time*v(frequency)) - 0.55), (0.95 - time*v(frequency) + floor(time*v(frequency)))) / (edge*v(frequency))))'
rphase1 clock1 ph1 100
rphase2 clock2 ph2 100

* Cell
xcell cell 0 pv_cell voc={vdd} tramp=10n
vcell cell vin 0

* Pump
xpump vin 0 ph1 ph2 vout kindle_pump

* Output held by a source, or left on 10 Mohm when vhold is negative
vsense vout held 0
bhold held 0 i='vhold < 0 ? v(held)/10e6 : v(held) - vhold'

* Stage nodes preset on a straight line from the loaded VIN
.ic v(vin)={vpreset} v(cell)={vpreset}
+ v(xpump.n1)={max(vpreset, vpreset + 1*(abs(vhold) - vpreset)/13)} v(xpump.n2)={max(vpreset, vpreset + 2*(abs(vhold) - vpreset)/13)}
+ v(xpump.n3)={max(vpreset, vpreset + 3*(abs(vhold) - vpreset)/13)} v(xpump.n4)={max(vpreset, vpreset + 4*(abs(vhold) - vpreset)/13)}
+ v(xpump.n5)={max(vpreset, vpreset + 5*(abs(vhold) - vpreset)/13)} v(xpump.n6)={max(vpreset, vpreset + 6*(abs(vhold) - vpreset)/13)}
+ v(xpump.n7)={max(vpreset, vpreset + 7*(abs(vhold) - vpreset)/13)} v(xpump.n8)={max(vpreset, vpreset + 8*(abs(vhold) - vpreset)/13)}
+ v(xpump.n9)={max(vpreset, vpreset + 9*(abs(vhold) - vpreset)/13)} v(xpump.n10)={max(vpreset, vpreset + 10*(abs(vhold) - vpreset)/13)}
+ v(xpump.n11)={max(vpreset, vpreset + 11*(abs(vhold) - vpreset)/13)} v(xpump.n12)={max(vpreset, vpreset + 12*(abs(vhold) - vpreset)/13)}
+ v(vout)={abs(vhold)}

.save v(vin) v(vout) v(frequency) i(vcell) i(vsense) v(xpump.n1) v(xpump.n2) v(xpump.n3) v(xpump.n4) v(xpump.n5) v(xpump.n6)
+ v(xpump.n7) v(xpump.n8) v(xpump.n9) v(xpump.n10) v(xpump.n11) v(xpump.n12)

.control
set num_threads=1

* Read the clock rate of this corner
tran 1n 2n
let f = v(frequency)[0]
let period = 1/f
let stop = 150*period
let start = 130*period
let early = 110*period
let step = period/300
set tstop = $&stop
set tstart = $&start
set tearly = $&early
set tmax = $&step
let f_mhz = f/1e6
print f_mhz

* Run each held output voltage for 150 periods and average the last 20
set labels = ( _0v0 _0v5 _1v0 _2v0 _2v8 )
set index = 1
foreach point 0.0 0.5 1.0 2.0 2.8
  set label = $labels[$index]
  alterparam vhold=$point
  reset
  tran $tmax $tstop uic
  meas tran iout avg i(vsense) from=$tstart to=$tstop
  meas tran iearly avg i(vsense) from=$tearly to=$tstart
  meas tran vin_mean avg v(vin) from=$tstart to=$tstop
  meas tran vin_low min v(vin) from=$tstart to=$tstop
  meas tran vin_high max v(vin) from=$tstart to=$tstop
  meas tran icell avg i(vcell) from=$tstart to=$tstop
  let i_out = iout*1e9
  let drift = (iout - iearly)*1e9
  let ripple = (vin_high - vin_low)*1e3
  let i_cell = icell*1e6
  echo "i_out{$label}_na = $&i_out"
  echo "drift{$label}_na = $&drift"
  echo "vin{$label}_v = $&vin_mean"
  echo "vin_ripple{$label}_mv = $&ripple"
  echo "i_cell{$label}_ua = $&i_cell"
  if $index = 4
    set i2v0 = $&i_out
    let i_net_2v0_na = i_out - 200 - 20
    print i_net_2v0_na
  end
  if $index = 5
    set i2v8 = $&i_out
    let i_net_2v8_na = i_out - 280 - 20
    print i_net_2v8_na
    let k = 1
    while k <= 12
      meas tran stage avg v(xpump.n$&k) from=$tstart to=$tstop
      echo "v_n$&k = $&stage"
      let k = k + 1
    end
  end
  let next = $index + 1
  set index = $&next
end

* Open-circuit voltage from the line through 2.0 and 2.8 V
let voc_v = 2.0 + 0.8*$i2v0/($i2v0 - $i2v8)
print voc_v

* Output on 10 Mohm alone, stages preset near the open-circuit line
alterparam vhold=-2.9
reset
tran $tmax $tstop uic
meas tran v10 avg v(vout) from=$tstart to=$tstop
meas tran vin10 avg v(vin) from=$tstart to=$tstop
let v_10meg_v = v10
print v_10meg_v vin10
let sim_time_us = $tstop*1e6
print sim_time_us
.endc
.end
