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

Every figure below is from the schematic with junction areas and estimated wire loads, measured by `signoff run
signoff/light_kindle.toml` in `.ci/run` on a clean clone (its `build/signoff/light_kindle/spec/values.csv` and each
run's `post.log`). That run ended SIGNOFF OPEN.
Corners: tt is tt, 0.5 V cell, 27 C; slow is ss, 0.5 V, 0 C; fast is ff, 1.0 V, 70 C, with rows at 0.5 V where the
specification says so. A miss stands in `signoff/pending` with its reason.

| Row | Bench | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| main_typ, main_corners | macro_pump.works | 1 | 1 (trip 2.48 V at 768 us) | 0 (2.49 V at 3 ms) | 0 |
| osc_start | osc_startup.started, 0.5 V | 1 | 1 (0.95 MHz) | 1 (0.59 MHz) | 0 |
| charge_2v0 | pump_iv.i_net_2v0_na, 0.5 V | at least 200 nA | 1127 | 290 | not measured, clock stalled |
| charge_2v8 | pump_iv.i_net_2v8_na, 0.5 V | at least 50 nA | -144 | -291 | not measured, clock stalled |
| pg_trip | pg_trip.rise_v | 2.1 to 2.8 V | 2.507 | 2.696 | 2.187 |
| pg_trip_mismatch | pg_trip.rise_v, 30 samples | 2.1 to 2.8 V | 2.490 to 2.521 | 2.681 to 2.708 | 2.176 to 2.205 |
| reg_peak | regulation.peak_v, 1.0 V | at most 3.6 V | 2.670 | 2.996 | not measured, no cycle |
| iin_gated | iin_gated.iin_ua, 0.5 V | at most 1 uA | 0.660 | | |
| cold_start_transistors | cold_start_tr.t_2v0_us, 0.5 V | at most 3000 us | 183 | 444 | not reached |
| reg_restart | regulation.cycled, 0.5 V and 1.0 V | 1 | 1, 1 | 0, 1 | 0, 0 |
| pg_low_trip_ramp | pg_trip.pg_max_below_2v0_v | at most 0.3 V | 0.006 | 0.005 | 0.007 |
| pg_powerup_low | pg_powerup.pg_max_below_2v0_v | at most 0.3 V | 0.001 | 0.002 | 2.0 |
| pg_powerup_osc | pg_powerup.osc_running, 0.5 V | 1 | 1 | 1 | 1 |
| pv_cell_voc | pv_cell.voc_error_mv, 0 C and 70 C, 0.5 V and 1.0 V | -1 to 1 mV | within 2e-6 | | |
| pg_fall (stretch) | pg_trip.fall_v | at least 2.0 V | 2.221 | 2.449 | 1.879 |
| osc_start_044 (stretch) | osc_startup.started, 0.44 V, 0 C | 1 | | 1 (0.44 MHz) | |

The pump's current at 2.8 V is short at every corner, as the architecture's budgets expected from a bottom-plate swing of VIN: the
open-circuit voltage through the 2.0 V and 2.8 V points of pump_iv is 2.90 V at tt and 2.80 V at slow. At fast the plate drivers'
PMOS leak the whole cell current, VIN settles at 0.34 V and the clock stalls there, so the macro does not start
at fast. The
model, the drawn pump and the test controller are not built yet, so their rows are pending.

## Tools

You need the `signoff` command, which is the project's sign-off: it runs every bench at every corner of the
specification and holds each figure to its limit. Its last line is the verdict, and only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. You also need
ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3.11 with `venv`.

## Set-up

```
make run     # the whole macro at typical, pumping a precharged 1 nF past the trip, with its figures
make test    # install, build the sizing tables, signoff run on each configuration, Python tests
```

`make test` is what `.ci/run` calls. It creates `build/venv` with the packages in `requirements.txt`.

## Blocks

| Cell | File | Function |
|---|---|---|
| kindle_osc | spice/kindle_osc.sp | Five-stage current-starved ring oscillator, its reference and the stop gate on PG and HOLD |
| kindle_clkgen | spice/kindle_clkgen.sp | Two-phase non-overlapping clock, the doubler's phases, the VB-ready check and the park states (high when PG stops the clock or VB is not ready, low under HOLD) |
| kindle_boost | spice/kindle_boost.sp | Doubler making VB from VIN, with its reservoir, hold path and limiter |
| kindle_pump | spice/kindle_pump.sp, layout/kindle_pump.py | Plate drivers with VB-driven output gates and level shifters, 13 native diodes, 12 MIM capacitors of 16 pF (the top four on VB), VIN decoupling; drawn and extracted |
| kindle_detector | spice/kindle_detector.sp | Capacitive and diode divider at 3/7 into a cascoded NMOS input against a cascoded stack load, hysteresis by steering the load, output buffer |
| kindle_load | spice/kindle_load.sp | On-die 100 pF with its LOAD_EN switch and CLEAR device |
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
