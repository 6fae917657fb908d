* Test-mode sequence from bench sources
.include ../spice/kindle.sp
.include pv_cell.sp
.param vdd=0.5 vdd_test=1.8
.param vstart=2.3 vpreset=0.45 vtop={vstart}

* Cell
xcell vin 0 pv_cell voc={vdd} tramp=10n

* Macro
xdut vin 0 vout pg vdd_test hold clear load_en pg_lv kindle

* Output load outside the macro
rout vout 0 10meg
cpin pg 0 1p

* Tester supply
vtest test_supply 0 {vdd_test}
rtest test_supply vdd_test 10
cpglv pg_lv 0 2f

* Entry: HOLD, LOAD_EN, CLEAR, release CLEAR, release HOLD and pump
* Exit: HOLD and CLEAR with the load still in, then release all three
vhold_src hold_src 0 pwl(0 0 10u 0 10.01u {vdd_test} 40u {vdd_test} 40.01u 0
+ 90u 0 90.01u {vdd_test} 115u {vdd_test} 115.01u 0)
vload_src load_src 0 pwl(0 0 12u 0 12.01u {vdd_test} 115u {vdd_test} 115.01u 0)
vclear_src clear_src 0 pwl(0 0 15u 0 15.01u {vdd_test} 35u {vdd_test} 35.01u 0
+ 92u 0 92.01u {vdd_test} 110u {vdd_test} 110.01u 0)
rhold hold_src hold 1k
rload load_src load_en 1k
rclear clear_src clear 1k

* Output and stage nodes preset, pumping toward the trip
.ic v(vin)={vpreset} v(vout)={vstart} v(xdut.vb)={1.6*vpreset}
.include stage_preset.inc

.save v(vin) v(vout) v(pg) v(xdut.xload.bot) v(xdut.xpump.n9) v(xdut.xpump.n10) v(xdut.xpump.n11) v(xdut.xpump.n12)
.control
set num_threads=1
tran 20n 130u

* Lowest stage and load nodes through the sequence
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

* Output after CLEAR and after the restart
meas tran vout_cleared_v find v(vout) at=35u
meas tran vout_restart_v find v(vout) at=90u
meas tran vout_exit_v find v(vout) at=130u
meas tran vin_v avg v(vin) from=40u to=90u
.endc
