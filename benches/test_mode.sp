* Test mode, two sequences with the test controller in d_cosim
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8

* Schedule in TCK cycles of 1 us
* The tester changes its pins on the falling edge of TCK, half a cycle after each rising edge.
.param bringup=100 window=400
.param entry1={(bringup + 0.5)*1u}
.param shift1={entry1 + (35 + window)*1u}
.param exit1={shift1 + 15u}
.param entry2={exit1 + 40u}
.param shift2={entry2 + (35 + window)*1u}
.param exit2={shift2 + 15u}
.csparam entry_first={entry1}
.csparam entry_second={entry2}
.csparam shift_first={shift1}
.csparam shift_second={shift2}
.csparam run_end={exit2 + 40u}
.csparam threshold={vdd_test/2}

* Cell, lit at the start
xcell vin 0 pv_cell voc={vdd} tramp=1u

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output load outside the macro
rout vout 0 10meg
cpin pg 0 1p

* Tester supply
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10

* Tester clock and control pins
vtck tck_src 0 pulse(0 {vdd_test} 0 5n 5n 495n 1u)
vtrst trst_src 0 pwl(0 0 2.5u 0 2.505u {vdd_test})
vtest_en test_en_src 0 pwl(0 0 {entry1} 0 {entry1 + 5n} {vdd_test} {exit1} {vdd_test} {exit1 + 5n} 0
+ {entry2} 0 {entry2 + 5n} {vdd_test} {exit2} {vdd_test} {exit2 + 5n} 0)
vshift shift_src 0 pwl(0 0 {shift1} 0 {shift1 + 5n} {vdd_test} {shift1 + 14u} {vdd_test} {shift1 + 14.005u} 0
+ {shift2} 0 {shift2 + 5n} {vdd_test} {shift2 + 14u} {vdd_test} {shift2 + 14.005u} 0)
vwin win_src 0 {vdd_test}
rtck tck_src tck 50
rtrst trst_src trst_n 50
rtest_en test_en_src test_en 50
rshift shift_src shift_en 50
rwin win_src win_one 50
ctck tck 0 2p
ctrst trst_n 0 2p
ctest_en test_en 0 2p
cshift shift_en 0 2p
cwin win_one 0 2p
cpglv pg_lv 0 2f

* Controller inputs
* Both thresholds sit at half VDD_TEST. A level between them would read as X, and Verilog takes 0 to X
* and X to 1 as two rising edges of TCK.
ain [tck trst_n test_en shift_en win_one pg_lv] [tck_d trst_d test_en_d shift_d one_d pg_lv_d] tester_in
.model tester_in adc_bridge in_low={vdd_test/2} in_high={vdd_test/2} rise_delay=0.1n fall_delay=0.1n
ain_zero [0] [zero_d] tester_in

* Controller, compiled from the project's RTL into the run folder
* Pass window 64 to 383 tester clocks
acontroller [tck_d trst_d test_en_d shift_d
+ zero_d zero_d zero_d zero_d zero_d one_d zero_d zero_d zero_d zero_d zero_d zero_d
+ zero_d zero_d zero_d one_d zero_d one_d one_d one_d one_d one_d one_d one_d
+ pg_lv_d] [so_d hold_d clear_d load_en_d] kindle_test_cosim
.model kindle_test_cosim d_cosim simulation="ivlng" sim_args=["./kindle_test.vvp"]

* Controller outputs at VDD_TEST through the cells' output resistance
aout [so_d hold_d clear_d load_en_d] [so_drv hold_drv clear_drv load_en_drv] controller_out
.model controller_out dac_bridge out_low=0 out_high={vdd_test} out_undef={vdd_test/2} t_rise=0.2n t_fall=0.2n
rso so_drv so 1k
rhold hold_drv hold 1k
rclear clear_drv clear 1k
rload load_en_drv load_en 1k
cso so 0 2p

.save v(vin) v(vout) v(pg) v(pg_lv) v(hold) v(clear) v(load_en) v(so) v(xdut.vb)
+ v(xdut.xload.bot) v(xdut.xpump.n9) v(xdut.xpump.n10) v(xdut.xpump.n11) v(xdut.xpump.n12)
.control
set num_threads=1

* Keep the truncation-error tolerance of the other benches
* ngspice lowers trtol from 7 to 1 whenever the deck holds an XSPICE event instance. None of the
* controller's instances integrates, and at 1 the macro took 2.3 times the iterations.
set xtrtol=7

* Build the controller before the first step, which loads it
shell sh $ROOT/benches/test_mode_build.sh $ROOT
tran 20n $&run_end

* Lowest stage and load nodes through the whole run
meas tran n9_min_v min v(xdut.xpump.n9)
meas tran n10_min_v min v(xdut.xpump.n10)
meas tran n11_min_v min v(xdut.xpump.n11)
meas tran n12_min_v min v(xdut.xpump.n12)
meas tran bottom_min_v min v(xdut.xload.bot)
let node_min = n9_min_v
if n10_min_v < node_min
  let node_min = n10_min_v
end
if n11_min_v < node_min
  let node_min = n11_min_v
end
if n12_min_v < node_min
  let node_min = n12_min_v
end
if bottom_min_v < node_min
  let node_min = bottom_min_v
end
echo "node_min_v = $&node_min"

* Read each sequence back from SO, MSB first
let entries = vector(2)
let entries[0] = entry_first
let entries[1] = entry_second
let shifts = vector(2)
let shifts[0] = shift_first
let shifts[1] = shift_second
let counts = vector(2)
let flags = vector(2)
let passes = vector(2)
let valid = vector(2)
let sequence = 0
while sequence < 2
  let entry_at = entries[sequence]
  let shift_at = shifts[sequence]
  let word = 0
  let bit = 0
  while bit < 14
    let sample_at = shift_at + 0.25u + bit*1u
    meas tran so_bit find v(so) at=$&sample_at
    let level = so_bit gt threshold
    if bit = 0
      let flags[sequence] = level
    end
    if bit = 1
      let passes[sequence] = level
    end
    if bit > 1
      let word = 2*word + level
    end
    let bit = bit + 1
  end
  let counts[sequence] = word

* Check that HOLD was asserted and that PG_LV rose in time to be counted before the read
  let hold_from = entry_at + 1u
  let hold_to = entry_at + 30u
  meas tran hold_max_v max v(hold) from=$&hold_from to=$&hold_to
  let count_from = entry_at + 35u
  let count_to = shift_at - 4u
  meas tran pg_lv_max_v max v(pg_lv) from=$&count_from to=$&count_to
  meas tran vin_count_v avg v(vin) from=$&count_from to=$&count_to
  meas tran vb_entry_v find v(xdut.vb) at=$&entry_at
  meas tran vout_at_pg_v find v(vout) when v(pg_lv)=$&threshold rise=1 from=$&count_from to=$&count_to
  let valid[sequence] = (hold_max_v gt threshold) * (pg_lv_max_v gt threshold) * (flags[sequence] lt 0.5) * (word gt 0)
  let sequence = sequence + 1
end

* Print a count that never came as a failed figure
let first_count = counts[0]
let second_count = counts[1]
let first_pass = passes[0]
let second_pass = passes[1]
let difference = abs(first_count - second_count)
if valid[0] > 0.5
  set first_text = "$&first_count"
else
  set first_text = failed
end
if valid[1] > 0.5
  set second_text = "$&second_count"
else
  set second_text = failed
end
if valid[0]*valid[1] > 0.5
  set difference_text = "$&difference"
else
  set difference_text = failed
end
echo "count1 = $first_text"
echo "count2 = $second_text"
echo "count_diff = $difference_text"
echo "pass1 = $&first_pass"
echo "pass2 = $&second_pass"
.endc
