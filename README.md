# LIGHT-KINDLE

LIGHT-KINDLE is a cold-start charge-pump hard macro in SKY130 for a light-harvesting sensor node. A miniature
photovoltaic cell at 0.5 V to 1.0 V open-circuit is its only supply. A twelve-stage Dickson pump of diode-connected
native NMOS (nfet_05v0_nvt) and 16 pF MIM capacitors lifts the storage node VOUT past 2.0 V. A detector powered from
VOUT asserts power-good (PG) and stops the pump clock, so the output regulates between the detector's two trips. A
test controller on the tester's 1.8 V supply lets a production tester time the start-up into an on-die 100 pF
load.

```
            +--------------------- VIN domain (0.35 to 1.0 V) ----------------------+
 PV cell -->| VIN --+--> kindle_osc --CLK/RUN--> kindle_clkgen --PH1/PH2--+          |
            |       |      ^   ^                  |      ^ RDY           v          |
            |       |      |   HOLD         DB1/DB2      |        kindle_pump       |--> VOUT
            |       |      |                      v      |       (drawn: drivers,   |     |
            |       |      |               kindle_boost --VB-->   diodes, caps,     |     |
            |       |      |               (doubler)              decoupling)       |     |
            +-------|------|----------------------------------------------------------+   |
                    |      PG                                                               |
                    |      |          VOUT domain: kindle_detector (divider, Schmitt) <-----+--> kindle_load (100 pF, switch, clear)
                    |      +--------------------------------+-------------------------------> PG pin
                    |                                       v
                    |      1.8 V domain: kindle_test <-- PG_LV -- kindle_pgrx (5 V-tolerant input)
                    |          (HOLD, CLEAR, LOAD_EN, count, PASS, serial out)
```

## Results

The pump core is drawn (layout/kindle_pump.py, 801 x 230 um, 0.184 mm2) and passes Magic's and KLayout's DRC and
netgen's LVS. Every transistor bench of both configurations simulates its extraction, with Magic's capacitance and
the fingers folded into the schematic's devices. Every other block is simulated on its schematic with junction
areas. Corners: tt is tt, 0.5 V cell, 27 C; slow is ss, 0.5 V, 0 C; fast is ff, 1.0 V, 70 C, with rows at 0.5 V
where the specification says so. A miss stands in `signoff/pending` with its reason.

The figures below come from the clean-clone CI run of `signoff run` on `signoff/light_kindle.toml` and
`signoff/kindle_pump.toml` at ebaeb74 (`spec/values.csv` and each run's `post.log`, `run.log` or `command.log`
under `build/signoff/`). It ended SIGNOFF OPEN for light_kindle and SIGNOFF PASS for kindle_pump, and `.ci/run`
took 78 minutes on 8 cores. The clean-clone CI run at f07e03f took 84.5 minutes on a machine whose cores are about
half as fast, against the 30 minutes that CI aims at (design notes, sign-off run time).

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| main_typ, main_corners | macro_pump.works | 1 | 1 (trip 2.54 V at 476 us) | 1 (2.68 V at 891 us) | 1 (2.32 V at 568 us) |
| osc_start | osc_startup.started, 0.5 V | 1 | 1 (0.73 MHz) | 1 (0.46 MHz) | 1 (0.62 MHz) |
| charge_2v0 | pump_iv.i_net_2v0_na, 0.5 V | at least 200 nA | 1675 | 988 | failed (598.7 and 570.0, not settled) |
| charge_2v8 | pump_iv.i_net_2v8_na, 0.5 V | at least 50 nA | 854 | 512 | 407 |
| pump_charge_2v8 (drawn pump) | pump_iv_short.i_net_2v8_na, 0.5 V | at least 50 nA | 854 | 512 | 407 |
| pg_trip | pg_trip.rise_v | 2.1 to 2.8 V | 2.498 | 2.635 | 2.299 |
| pg_trip_mismatch | pg_trip.rise_v, 30 samples | 2.1 to 2.8 V | 2.477 to 2.520 | 2.613 to 2.659 | 2.280 to 2.319 |
| reg_peak | regulation.peak_v, 1.0 V | at most 3.6 V | 2.578 | 2.731 | 2.327 |
| iin_gated, iin_gated_slow, iin_gated_fast | iin_gated.iin_ua, 0.5 V | 1, 1 and 5 uA | 0.296 | 0.140 | 3.99 |
| pg_fall | pg_trip.fall_v | at least 2.0 V | 2.298 | 2.444 | 2.085 |
| pg_ramp | pg_ramp.pg_max_below_2v0_v | at most 0.3 V | 0.006 | 0.005 | 0.007 |
| pg_powerup_low, pg_powerup_low_fast | pg_powerup.pg_max_below_2v0_v, 0.5 V at tt and slow | at most 0.3 V | 0.002 | 0.002 | 0.001 |
| pg_clear, pg_clear_fast | pg_clear.rise_v, restart at 10 V/ms, 5 V/ms at fast | 2.1 to 2.8 V | 2.387 | 2.558 | 2.283 |
| pg_clear_half, pg_clear_half_fast | pg_clear.rise_half_v, restart at half that rate | 2.1 to 2.8 V | 2.504 | 2.643 | 2.314 |
| dump_restart_pg | dump_restart.rise_v, 0.5 V | at least 2.0 V | | 2.650 | |
| dump_restart_pg_low | dump_restart.pg_high_below_2v0_us, 0.5 V | at most 0 us | | 0 | |
| pg_delay | regulation.delay_us, 1.0 V | at most 2 us | 4.30 | 4.26 | 2.02 |
| reg_restart | regulation.cycled, 0.5 V and 1.0 V | 1 | 1, 1 | 1, 1 | 1, 1 |
| cold_start_transistors | cold_start_tr.t_2v0_us, 0.5 V | at most 3000 us | 165 | 207 | 560 |
| boost_vb_max | boost.vb_max_v | at most 1.95 V | 1.28 | 1.33 | 1.22 |
| boost_vb_ratio | boost.vb_ratio, 0.5 V | at least 1.7 | 1.732 | 1.743 | |
| boost_vb_hold | boost.vb_before_run_margin_v, 0.5 V | at least -0.1 V | 0.009 | 0.011 | 0.009 |
| stage_node_min | test_sequence.node_min_v, 0.5 V | at least -0.3 V | -0.184 | -0.256 | -0.162 |
| pv_cell_voc | pv_cell.voc_error_mv | -1 to 1 mV | within 2e-6 | | |
| osc_start_044 (stretch) | osc_startup.started, 0.44 V, 0 C | 1 | | 0 | |

The model and the test controller come from the same run, except the model's time at slow, which comes from
the clean-clone CI run at 22bfb98, where the fit ran its 0 V held point again for 320 us. The test-mode rows come
from the clean-clone CI run at f07e03f, where the bench first kept ngspice's usual truncation-error tolerance.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| cold_start_typ, cold_start_all | cold_start.t_2v0_us (model), 0.5 V | 400 us at tt, 1500 us | 173.4 | 222.1 | no fit |
| cold_start_fast (stretch) | cold_start.t_2v0_us (model) | at most 200 us | 173.4 | | |
| model_agreement | model_check.v100_error_pct | at most 15 % | 5.35 | | |
| logic_bench | logic_bench.failures | 0 | 0 | | |
| logic_reset | logic_reset.unknown_outputs | 0 | 0 | | |
| logic_setup_slow, logic_hold_slow | logic_flow, ns | at least 0 | 35.948, 0.155 | | |
| logic_setup_fast, logic_hold_fast | logic_flow, ns | at least 0 | 38.954, 0.117 | | |
| logic_route | logic_flow.route_violations | 0 | 0 | | |
| test_mode_repeat | test_mode.count_diff, 0.5 V | at most 1 | 0 (193, 193) | 1 (342, 343) | no count |
| test_mode_node_min | test_mode.node_min_v, 0.5 V | at least -0.3 V | -0.226 | -0.206 | -0.125 |

The boosted upper stages carry the pump at every corner: pump_iv at tt gives an open-circuit voltage of 4.06 V
through 1.09 Mohm, with VB at 0.716 V and VIN at 0.413 V at 2.8 V. At fast the pump still runs in bursts of the
VB-ready check, so its settled checks pass or fail with where the bursts fall: in this run the 2.0 V point fails
and the 2.8 V point passes (design notes, bursts of the ready check at fast, and the pending rows charge_2v0 and
fast_pump_bursts). The model's fit at fast fails in the same way, at its 2.8 V held point. At slow the fit's 0 V
held point settles only in its 320 us rerun, as the clock generator there shortens or loses PH2 pulses. In
that run the planted faults were all caught (3 of 3 for light_kindle, 1 of 1 for kindle_pump).

## Planted faults

Each fault is a patch under `tests/faults/` that `signoff run` applies to a copy of the project. Its first lines say
that it is a deliberate test bug. The run fails unless the named check fails on the copy.

| Fault | Patch | Must fail |
|---|---|---|
| Detector input taken from the divider node at five sevenths instead of the MIM tap | detector_tap.patch | pg_trip (light_kindle) |
| Starving PMOS of every ring stage drawn 1 um long instead of 0.35 um, which moves the model | ring_length.patch | cold_start_typ (light_kindle) |
| Window compare with < for <= in the test controller | logic_window.patch | logic_bench (light_kindle) |
| Phase buses split one column early in the drawn pump | bus_split.patch | lvs (kindle_pump) |

## Tools

You need the `signoff` command, which is the project's sign-off: it runs every bench at every corner of the
specification and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. You also need
ngspice 45 with XSPICE's d_cosim, the sky130A PDK under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`),
Yosys, OpenROAD-flow-scripts under `$FLOW_HOME` for the test controller's flow, GNU make and Python 3.11 with
`venv`.

## Set-up

```
make run     # the whole macro at typical, pumping a precharged 1 nF past the trip, with its figures
make test    # install, draw and extract the pump, signoff run on each configuration with the sizing tables built beside it, Python tests
```

`make test` is what `.ci/run` calls. It creates `build/venv` with the packages in `requirements.txt`. Other
targets: `make layout` draws the pump into `build/layout/`, `make netlist` extracts it with `signoff extract` and
folds its fingers into the schematic's devices, `make layout-picture` redraws `doc/kindle_pump_layout.png`, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI
(results in `doc/crossings.rst`). `make sweep` fits the model at every corner and cell voltage and writes the
start times against the storage capacitance to `doc/start_time_sweep.rst`, and `make plots` draws the
datasheet's curves from a finished sign-off run. Neither runs in CI.

## Blocks

| Cell | File | Function |
|---|---|---|
| kindle_osc | spice/kindle_osc.sp | Five-stage current-starved ring oscillator, its reference and the stop gate on PG and HOLD |
| kindle_clkgen | spice/kindle_clkgen.sp | Two-phase non-overlapping clock, the doubler's phases, the VB-ready check and the park states (high when PG stops the clock or VB is not ready, low under HOLD and until the clock runs after it) |
| kindle_boost | spice/kindle_boost.sp | Doubler making VB from VIN, with its reservoir, hold path and limiter |
| kindle_pump | spice/kindle_pump.sp, layout/kindle_pump.py | Plate drivers with VB-driven output gates and level shifters, 13 native diodes, 12 MIM capacitors of 16 pF (the top four on VB), VIN decoupling; drawn and extracted |
| kindle_detector | spice/kindle_detector.sp | Capacitive and diode divider at 3/7 into a cascoded NMOS input against a cascoded stack load, hysteresis by steering the load, output buffer, and a reset to the below-trip state after a fast fall of VOUT |
| kindle_load | spice/kindle_load.sp | On-die 100 pF with its LOAD_EN switch, a native clamp on its bottom plate and the CLEAR device |
| kindle_pgrx | spice/kindle_pgrx.sp | 5 V-tolerant PG receiver on VDD_TEST |
| kindle | spice/kindle.sp | Top level, connecting the leaves |
| kindle_test | rtl/kindle_test.sv, flow/ | Test controller on sky130_fd_sc_hd: entry and exit sequence, 12-bit start-up count, window compare, serial read-out |
| kindle_model | model/kindle_model.sv, model/fit.py | Real-number model of the macro, fitted per corner from block runs (doc/model.rst) |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 0.44 to 1.0 V open-circuit | Photovoltaic cell |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 0 to 3.6 V | Storage node, 100 pF minimum load |
| PG | output | VOUT | Power-good, high above the rising trip |
| VDD_TEST | supply | 0 V, or 1.60 to 1.95 V | Tester supply, 0 V in the field |
| TCK, TRST_N, TEST_EN, SHIFT_EN | input | VDD_TEST | Tester clock, reset, test enable, shift enable |
| WIN_LO[11:0], WIN_HI[11:0] | input | VDD_TEST | Pass window in tester clocks |
| SO | output | VDD_TEST | Serial overflow flag, PASS and count |

The analog top level `kindle` (spice/kindle.sp) brings out HOLD, CLEAR, LOAD_EN and PG_LV, which the test
controller kindle_test (rtl/kindle_test.sv) drives and reads. The test_mode bench joins the two through d_cosim,
and the other benches drive HOLD, CLEAR and LOAD_EN from sources at the tester supply through 1 kohm. The
controller's sequence and read-out are in doc/test_controller.rst.

## Benches

Every bench is a plain ngspice deck in `benches/` that feeds the macro from the cell model in
`benches/pv_cell.sp`: 50 uA of photocurrent, a shunt diode set for the stated open-circuit voltage at the bench
temperature, 1 Mohm of shunt and 1 kohm in series. Waveform figures are measured by `measure/post.py`, which runs
after the deck. To run one bench at one corner while you work, use for example

```
signoff sim signoff/light_kindle.toml pump_iv --corner slow
```

| Bench | What runs | Main figures |
|---|---|---|
| pv_cell | The cell model alone at 0 C and 70 C | voc_error_mv |
| osc_startup | Whole macro from cold, cell light ramped over 100 us, 100 pF and 10 Mohm | started, t_start_us, f_mhz |
| pump_iv | Oscillator, clock generator, doubler and pump forced on, detector and 10 Mohm, VOUT held at 2.0 V and 2.8 V for 240 us each (benches/pump_iv_short.sp, in both configurations); a current is a failed measurement unless its last two 20-period means agree within 5 % or 10 nA | i_net_2v0_na, i_net_2v8_na, VB, VIN, cell current, stage voltages, voc_v |
| pump_iv_short | The same deck under its own name, in the crossings runs | i_net_2v0_na, i_net_2v8_na |
| boost | Oscillator, clock generator, doubler and pump from cold at the cell voltage and at 1.0 V, with a 200 us pause of PG high | vb_v, vb_ratio, vb_max_v, t_ready_us, vb_after_pause_v, vb_before_run_margin_v |
| pg_trip | Detector with its loads, VOUT to 1.95 V at 1 V/ms, then across both trips at 5 V/s | rise_v, fall_v, hysteresis_v, i_det_2v8_na |
| pg_ramp | Detector with its loads, VOUT from 0 to 2.0 V at 1 V/ms | pg_max_below_2v0_v |
| pg_powerup | Detector and oscillator, VOUT ramped 0 to 2.0 V at 1 V/us | pg_max_below_2v0_v, osc_running |
| pg_clear | Detector with its top-level loads, VOUT through 10 kohm onto 100 pF up to 2.8 V with PG high, emptied in 2 us, 20 us at 0 V, then raised at 10 V/ms (5 V/ms at fast) and, on a second detector, at half that rate | rise_v, rise_half_v (VOUT where PG first stands above half of VOUT and 0.3 V after the fall) |
| dump_restart | Whole macro at slow from a preset below the falling trip, regulating into 100 pF and 10 Mohm, VOUT emptied through 1 kohm for 2 us at 130 us | rise_v, pg_high_below_2v0_us, t_2v0_us |
| cold_start_tr | Whole macro from cold into 100 pF and 10 Mohm, 3 ms bound | t_2v0_us, vin_min_v |
| regulation | Whole macro with the on-die load and 10 Mohm, VOUT from 2.0 V, 1 ms bound; a replica detector swept in DC gives the static trip | cycled, peak_v, delay_us, iin_ua |
| iin_gated | Whole macro with VOUT held at 3.0 V | iin_ua |
| test_sequence | Whole macro through HOLD, LOAD_EN, CLEAR, the restart and the exit, driven from bench sources | node_min_v (nodes 9 to 12 and the load's bottom plate) |
| macro_pump | Whole macro on 1 nF precharged to 1.8 V, 3 ms bound | works, trip_v, t_pg_us |
| cold_start | Command bench: oscillator, doubler and pump block runs at the corner (the four held points and the cold run side by side, one ngspice each), the model's fit, then the model from cold into 100 pF and 10 Mohm in Icarus Verilog | t_2v0_us, the fitted parameters and each held point's net current |
| model_check | Command bench at tt: the same fit and model beside the whole macro on transistors from cold | v100_error_pct |
| logic_bench | Command bench: self-checking SystemVerilog bench of the controller around the model | failures |
| logic_reset | Command bench: reset test of the RTL and its sky130_fd_sc_hd netlist in Icarus Verilog | unknown_outputs |
| logic_flow | Command bench: the stock OpenROAD flow on the controller, timed at 1.60 V and 1.95 V with a 5 % derate | setup and hold slack, route_violations |
| test_mode | Whole macro from a lit cell with the test controller's RTL in d_cosim, brought up for 100 us, then two test sequences back to back, each read back on SO after a bound of 400 tester clocks | count1, count2, count_diff, pass1, pass2, node_min_v |

The test_mode bench compiles rtl/kindle_test.sv with Icarus Verilog into its own run folder before the transient
starts (benches/test_mode_build.sh), and d_cosim loads the result from there through the wrapper
benches/kindle_test_cosim.sv. A count
is printed as failed when HOLD never rose, when PG_LV did not rise within the bound, or when the overflow flag was
set.

The regulation bench reports `peak_v` only when PG rises, falls and rises again, with the clock stopped after the
first rise and running again before the second. A run in which the pump never restarts therefore fails its row
instead of reporting the precharge as the peak.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | One leaf block a file, and the top level |
| layout/ | The gdstk script that draws kindle_pump, its picture, and the script that folds the extracted fingers into the schematic's devices |
| benches/ | ngspice decks and the cell model |
| sizing/ | gm/ID and delay table generators, and the scripts that print each block's sizes |
| measure/ | Waveform measurements used by the benches, and the flow report's reader |
| rtl/ | The test controller |
| flow/ | The controller's flow settings, constraints and timing script |
| model/ | The real-number model, its fit, its command benches and the start-time sweep |
| signoff/ | Sign-off configuration, the specification's locked limits and the pending list |
| tests/ | Python tests, planted faults under tests/faults/ |
| doc/ | Datasheet, design review, design notes, crossings, model and test-controller guides, plots |
