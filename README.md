# LIGHT-KINDLE

LIGHT-KINDLE is a cold-start charge-pump hard macro in SKY130 for a light-harvesting sensor node. A miniature
photovoltaic cell at 0.5 V to 1.0 V open-circuit is its only supply. A twelve-stage Dickson pump of diode-connected
native NMOS (nfet_05v0_nvt) and 16 pF MIM capacitors lifts the storage node VOUT past 2.0 V. A detector powered from
VOUT asserts power-good (PG) and stops the pump clock, so the output regulates between the detector's two trips. A
test controller on the tester's 1.8 V supply will let a production tester time the start-up into an on-die 100 pF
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
                    |          (HOLD, CLEAR, LOAD_EN, count, PASS, serial out; not built yet)
```

## Results

The pump core is drawn (layout/kindle_pump.py, 801 x 230 um, 0.184 mm2) and passes Magic's and KLayout's DRC and
netgen's LVS. Every bench of both configurations simulates its extraction, with Magic's capacitance and the
fingers folded into the schematic's devices. Every other block is simulated on its schematic with junction areas.
The figures below come from `signoff run` on `signoff/light_kindle.toml` and `signoff/kindle_pump.toml` at the
integration commit of the boosted rail's third pass (`spec/values.csv` and each run's `post.log` under
`build/signoff/`). Corners: tt is tt, 0.5 V cell, 27 C; slow is ss, 0.5 V, 0 C; fast is ff, 1.0 V, 70 C, with rows
at 0.5 V where the specification says so. A miss stands in `signoff/pending` with its reason.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| main_typ, main_corners | macro_pump.works | 1 | 1 (trip 2.54 V at 462 us) | 1 (2.68 V at 904 us) | 1 (2.32 V at 1180 us) |
| osc_start | osc_startup.started, 0.5 V | 1 | 1 (0.73 MHz) | 1 (0.47 MHz) | 1 (0.44 MHz) |
| charge_2v0 | pump_iv.i_net_2v0_na, 0.5 V | at least 200 nA | 1673 | 928 | not settled (39 before) |
| charge_2v8 | pump_iv.i_net_2v8_na, 0.5 V | at least 50 nA | 880 | 450 | not settled (35 before) |
| pump_charge_2v8 (drawn pump) | pump_iv_short.i_net_2v8_na, 0.5 V | at least 50 nA | 880 | 450 | not settled (35 before) |
| pg_trip | pg_trip.rise_v | 2.1 to 2.8 V | 2.498 | 2.635 | 2.298 |
| pg_trip_mismatch | pg_trip.rise_v, 30 samples | 2.1 to 2.8 V | 2.476 to 2.520 | 2.613 to 2.659 | 2.280 to 2.319 |
| reg_peak | regulation.peak_v, 1.0 V | at most 3.6 V | 2.579 | 2.724 | 2.324 |
| iin_gated, iin_gated_slow, iin_gated_fast | iin_gated.iin_ua, 0.5 V | 1, 1 and 5 uA | 0.295 | 0.140 | 3.98 |
| pg_fall | pg_trip.fall_v | at least 2.0 V | 2.299 | 2.444 | 2.085 |
| pg_ramp | pg_ramp.pg_max_below_2v0_v | at most 0.3 V | 0.006 | 0.005 | 0.007 |
| pg_powerup_low | pg_powerup.pg_max_below_2v0_v | at most 0.3 V | 0.001 | 0.002 | 0.001 |
| pg_delay | regulation.delay_us, 1.0 V | at most 2 us | 4.27 | 3.93 | 17.98 |
| reg_restart | regulation.cycled, 0.5 V and 1.0 V | 1 | 1, 1 | 1, 1 | 0, 1 |
| cold_start_transistors | cold_start_tr.t_2v0_us, 0.5 V | at most 3000 us | 172 | 215 | not reached: the run stopped at its 60-minute time-out with VOUT at 0.82 V |
| boost_vb_max | boost.vb_max_v | at most 1.95 V | 1.27 | 1.38 | 1.18 |
| boost_vb_ratio | boost.vb_ratio, 0.5 V | at least 1.7 | 1.734 | 1.693 | |
| boost_vb_hold | boost.vb_before_run_margin_v, 0.5 V | at least -0.1 V | 0.008 | 0.011 | 0.008 |
| stage_node_min | test_sequence.node_min_v, 0.5 V | at least -0.3 V | -0.184 | -0.266 | -0.149 |
| pv_cell_voc | pv_cell.voc_error_mv | -1 to 1 mV | within 2e-6 | | |
| osc_start_044 (stretch) | osc_startup.started, 0.44 V, 0 C | 1 | | 0 | |

The boosted upper stages carry the pump at tt and slow: pump_iv at tt gives an open-circuit voltage of 4.14 V through
1.14 Mohm, with VB at 0.718 V and VIN at 0.414 V at 2.8 V. At fast VIN sits near 0.385 V with 41 to 42 uA drawn from
the cell, VB only about 0.15 V above it, and the pump runs in bursts as VB dips under the ready check's release, so
the charge currents there do not settle. The model and the test controller are not built yet, so their rows are
pending.

## Tools

You need the `signoff` command, which is the project's sign-off: it runs every bench at every corner of the
specification and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. You also need
ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.11 with `venv`.

## Set-up

```
make run     # the whole macro at typical, pumping a precharged 1 nF past the trip, with its figures
make test    # install, build the sizing tables, draw and extract the pump, signoff run on each configuration, Python tests
```

`make test` is what `.ci/run` calls. It creates `build/venv` with the packages in `requirements.txt`. Other
targets: `make layout` draws the pump into `build/layout/`, `make netlist` extracts it with `signoff extract` and
folds its fingers into the schematic's devices, `make layout-picture` redraws `doc/kindle_pump_layout.png`, and
`make crossings` runs each block's shortest bench at the crossings of the specification's ranges, outside CI
(results in `doc/crossings.rst`).

## Blocks

| Cell | File | Function |
|---|---|---|
| kindle_osc | spice/kindle_osc.sp | Five-stage current-starved ring oscillator, its reference and the stop gate on PG and HOLD |
| kindle_clkgen | spice/kindle_clkgen.sp | Two-phase non-overlapping clock, the doubler's phases, the VB-ready check and the park states (high when PG stops the clock or VB is not ready, low under HOLD and until the clock runs after it) |
| kindle_boost | spice/kindle_boost.sp | Doubler making VB from VIN, with its reservoir, hold path and limiter |
| kindle_pump | spice/kindle_pump.sp, layout/kindle_pump.py | Plate drivers with VB-driven output gates and level shifters, 13 native diodes, 12 MIM capacitors of 16 pF (the top four on VB), VIN decoupling; drawn and extracted |
| kindle_detector | spice/kindle_detector.sp | Capacitive and diode divider at 3/7 into a cascoded NMOS input against a cascoded stack load, hysteresis by steering the load, output buffer |
| kindle_load | spice/kindle_load.sp | On-die 100 pF with its LOAD_EN switch, a native clamp on its bottom plate and the CLEAR device |
| kindle_pgrx | spice/kindle_pgrx.sp | 5 V-tolerant PG receiver on VDD_TEST |
| kindle | spice/kindle.sp | Top level, connecting the leaves |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 0.44 to 1.0 V open-circuit | Photovoltaic cell |
| VSS | ground | 0 V | Ground and substrate |
| VOUT | output | 0 to 3.6 V | Storage node, 100 pF minimum load |
| PG | output | VOUT | Power-good, high above the rising trip |
| VDD_TEST | supply | 0 V, or 1.60 to 1.95 V | Tester supply, 0 V in the field |
| HOLD, CLEAR, LOAD_EN | input | VDD_TEST | Stop the oscillator, clear VOUT, switch in the on-die load |
| PG_LV | output | VDD_TEST | PG at the tester level |

Until the test controller exists, HOLD, CLEAR and LOAD_EN are ports of `kindle`, and the benches drive them from
sources at the tester supply through 1 kohm.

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
| pump_iv | Oscillator, clock generator, doubler and pump forced on, detector and 10 Mohm, VOUT held at 0 to 2.8 V; a current is a failed measurement unless its last two 20-period means agree within 5 % or 10 nA | i_net_2v0_na, i_net_2v8_na, VB, VIN, cell current, stage voltages, voc_v |
| pump_iv_short | The 2.0 V and 2.8 V points of pump_iv, for the drawn pump's configuration | i_net_2v0_na, i_net_2v8_na |
| boost | Oscillator, clock generator, doubler and pump from cold at the cell voltage and at 1.0 V, with a 200 us pause of PG high | vb_v, vb_ratio, vb_max_v, t_ready_us, vb_after_pause_v, vb_before_run_margin_v |
| pg_trip | Detector with its loads, VOUT to 1.95 V at 1 V/ms, then across both trips at 5 V/s | rise_v, fall_v, hysteresis_v, i_det_2v8_na |
| pg_ramp | Detector with its loads, VOUT from 0 to 2.0 V at 1 V/ms | pg_max_below_2v0_v |
| pg_powerup | Detector and oscillator, VOUT ramped 0 to 2.0 V at 1 V/us | pg_max_below_2v0_v, osc_running |
| cold_start_tr | Whole macro from cold into 100 pF and 10 Mohm, 3 ms bound | t_2v0_us, vin_min_v |
| regulation | Whole macro with the on-die load and 10 Mohm, VOUT from 2.0 V, 1 ms bound; a replica detector swept in DC gives the static trip | cycled, peak_v, delay_us, iin_ua |
| iin_gated | Whole macro with VOUT held at 3.0 V | iin_ua |
| test_sequence | Whole macro through HOLD, LOAD_EN, CLEAR, the restart and the exit, driven from bench sources | node_min_v (nodes 9 to 12 and the load's bottom plate) |
| macro_pump | Whole macro on 1 nF precharged to 1.8 V, 3 ms bound | works, trip_v, t_pg_us |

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
| measure/ | Waveform measurements used by the benches |
| signoff/ | Sign-off configuration, the specification's locked limits and the pending list |
| tests/ | Python tests, planted faults under tests/faults/ |
| doc/ | Design review, design notes, crossings and the layout picture |
