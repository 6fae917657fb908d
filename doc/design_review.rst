Design review
=============

The architecture of LIGHT-KINDLE was reviewed before design work started, by working concrete cases through it by hand. A
second reading of the architecture and the specification added the cases numbered C1 onwards. The table keeps each
finding, the fix that the design carries, and the run that covers it. The second revision of the architecture
(the boosted upper stages, the parked plates and the quasi-static trips) was reviewed in the same way, which gave
DR11 to DR21. The results come from ``signoff run`` and ``signoff sim`` on ``signoff/light_kindle.toml`` and
``signoff/kindle_pump.toml`` at the second revision after the fifth pass of its boosted rail and the detector's reset after a fall (CI run at ebaeb74), with the drawn
pump extracted and every other block on its schematic; "not built" means the part that the finding concerns does not exist yet and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 15 12

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
     - Result
   * - DR1
     - serious
     - From cold, a ratio tap into a six-transistor Schmitt trigger pulls its first stage low near VOUT = 1 V,
       because the PMOS is further below threshold than the NMOS. PG rises, the oscillator stops, and VOUT
       hiccups near 1 V with no real falling trip.
     - The detector's first stage is an NMOS against a current-limited load, so it reads "below trip" whenever its
       inputs are below threshold. PG stays under 0.3 V up to the trip and the falling trip is real.
     - pg_trip from 0 V (fall_v, pg_max_below_2v0_v), pg_powerup at 1 V/us, cold_start_tr at every corner
     - Met at every corner: PG at most 7 mV up to 2.0 V at 1 V/ms (pg_ramp) and 2 mV at 1 V/us (pg_powerup), static falling trip 2.30, 2.44 and 2.09 V at tt, slow and fast (pg_trip), and cold_start_tr reaches 2.0 V in 165 us at tt, 207 us at slow and 560 us at fast.
   * - DR2
     - serious
     - At slow, a 0.4 MHz clock and 3.2 V open-circuit give -87 nA of net current at 2.8 V.
     - The oscillator's starving currents come from one NMOS-defined reference mirrored to both edges, holding
       0.7 MHz or more at slow.
     - pump_iv and osc_startup at every corner
     - The oscillator runs at 0.73 MHz at tt and 0.47 MHz at slow on the loaded cell (osc_startup). The boosted upper stages carry the pump: at 2.8 V it gives 880 nA at tt and 450 nA at slow on the extracted pump.
   * - DR3
     - serious
     - With a bottom-plate swing of VIN the native diodes' thresholds at 2.0 and 2.8 V leave the chain near 2.4 V
       open-circuit at tt, short of 2.8 V.
     - The first cut measures the pump's current from 0 to 2.8 V and every stage's voltage at tt and slow. A
       boosted swing on the upper stages is decided from these figures, and the architecture is revised first.
     - pump_iv (currents at 0, 0.5, 1.0, 2.0 and 2.8 V, stage voltages)
     - Resolved by the boosted upper stages (DR13). pump_iv at tt gives 1648 nA at 2.0 V and 854 nA at 2.8 V, and an open-circuit voltage of 4.10 V through 1.14 Mohm.
   * - DR4
     - serious
     - Near VOUT = 0 the pump asks the cell for more than 50 uA, so VIN sags to about 0.39 V.
     - The oscillator and clock generator run down to VIN = 0.35 V at slow. Benches print VIN, and the
       decoupling is sized for 6.5 pC a phase edge.
     - pump_iv, osc_startup, cold_start_tr (vin_min_v)
     - VIN falls to 0.351 V at tt and 0.415 V at slow in cold_start_tr, and the oscillator runs there. pump_iv prints VIN at every point: 0.379 V at tt with VOUT at 0.
   * - DR5
     - serious
     - A trip resting on both g5v0d10v5 thresholds falls to 2.07 V at fast with mismatch.
     - The trip rests on an NMOS threshold through a divide-by-three tap, centred at 2.45 V, with large separate
       input devices.
     - pg_trip at every corner, pg_trip_mismatch with 30 samples at each of three corners
     - Static rising trip 2.50, 2.64 and 2.30 V at tt, slow and fast; 30 samples a corner span 2.476 to 2.520, 2.613 to 2.659 and 2.280 to 2.319 V, with a sigma of 10 to 11 mV (pg_trip).
   * - DR6
     - serious
     - With VIN missing the count saturates at 4095 and a window ending at 4095 reads PASS.
     - An overflow flag forces PASS low and is shifted out first.
     - logic_bench case with PG held low
     - Met: with the cell dark the count saturates at 4095, the flag is set and PASS reads low whatever the window (logic_bench, 0 failures).
   * - DR7
     - serious
     - A second test on one die starts from a bottom plate driven below ground, about 0.6 V high.
     - Entry and exit sequences keep the load switched in while VOUT is cleared.
     - test_mode, two sequences back to back
     - Met at tt: counts 193 and 193 with the controller in d_cosim, lowest node -0.226 V (test_mode). At slow both sequences count a true start-up, 339 and 342, which differ by more than the one clock allowed, and at fast PG does not rise within the bench's 400 clocks (test_mode_repeat, pending); no node goes below -0.226 V.
   * - DR8
     - minor
     - At 1.98 V the tester supply overstresses 1.8 V gates that HOLD drives.
     - VDD_TEST range 1.60 to 1.95 V; HOLD enters through an nfet_g5v0d10v5; kindle_pgrx's restoring stage is
       thick oxide.
     - the specification's corners; the netlists of kindle_osc and kindle_pgrx
     - HOLD and PG reach the ring only through nfet_g5v0d10v5 gates, and kindle_pgrx is g5v0d10v5 throughout.
   * - DR9
     - minor
     - At slow a bench run "to the trip" could take tens of milliseconds.
     - Every bench bounds its simulated time, and a weak circuit fails its row.
     - macro_pump (3 ms), cold_start_tr (3 ms), regulation (2 ms)
     - Every bench has a simulated-time bound: macro_pump and cold_start_tr 3 ms, regulation 1 ms, pump_iv 160 or 240 us a point.
   * - DR10
     - minor
     - A 5 MHz clock at 1.0 V fast draws 87 uA of parasitic drive, more than the cell gives.
     - Oscillator frequency at 1.0 V at most 2.5 MHz, from the NMOS-defined reference.
     - osc_startup at fast, regulation
     - Not measured on its own at the second revision. At fast with a 1.0 V cell macro_pump trips at 2.32 V with VIN at 0.80 V on average, so the parasitic drive does not collapse the cell.
   * - C1
     - serious
     - The regulation row passes when the output is never regulated. Precharged to 2.0 V, inside the hysteresis
       band at fast, PG can start high. If the oscillator never restarts at the falling trip, VOUT decays and
       peak_v still reads 2.0 V.
     - The regulation bench's peak_v is a failed measurement unless PG rises, falls and rises again, with the
       clock gated after the first rise and running again before the second. The project's row reg_restart holds
       the same sequence at 0.5 V and 1.0 V at every corner.
     - regulation (cycled, peak_v), tests/test_post.py cases without a restart and with an ungated clock
     - Kept. reg_restart holds the full sequence at 0.5 V and 1.0 V at every corner. It cycles at both cell voltages at every corner.
   * - F1
     - serious
     - Found in the first whole-macro runs at fast (ff, 70 C). The pfet_01v8_lvt pull-ups of the plate drivers leak
       about 54 uA each with their plates low, more than the cell gives, so VIN settles near 0.34 V and the ring
       stalls there. The macro neither starts nor regulates at fast.
     - Open. A plain lvt pull-up sized for slow can't meet fast at any length; the driver needs an off gate above
       VIN or a strength that follows the corner, and the ring must run at 0.30 V at fast.
     - osc_startup, cold_start_tr, regulation, macro_pump, pump_iv at fast
     - Fixed by the VB-driven output gates of the second revision (DR12): at fast the clock starts (osc_startup), macro_pump trips at 2.33 V after 567 us, and iin_gated is 3.99 uA.
   * - F2
     - serious
     - After a fast fall of VOUT to 0 V the detector restarted with PG high (test_mode at slow).
     - A held-charge reset lifts A, X and C with VOUT and grounds B and PG.
     - pg_clear, dump_restart, test_mode
     - Met at every corner: first PG rise 2.39, 2.56 and 2.28 V.
   * - F3
     - minor
     - After F2's reset the model's fit at slow had no figure: its 0 V held point swings past 160 us.
     - An unsettled held point runs once more, twice as long.
     - cold_start at slow
     - Met: 222.1 us against 1.5 ms (CI run at 22bfb98).
   * - DR11
     - serious
     - pg_trip at 1 V/ms outruns the detector's nanoampere nodes, so the trips it printed were 0.1 V above the
       static ones, and the static rising trip at fast was 2.09 V.
     - Trips are read on a quasi-static ramp. Static rising trip 2.15 to 2.75 V at every corner and with
       mismatch, falling trip at least 2.0 V, hysteresis 0.15 to 0.35 V.
     - pg_trip at every corner and 30 samples at each of three corners; pg_ramp at 1 V/ms; pg_fall
     - Met. Static rising trip 2.30 to 2.64 V over the corners, 2.28 to 2.66 V with 30 samples each, falling trip 2.09 V or more, hysteresis 0.19 to 0.21 V (pg_trip at 5 V/s; halving the rate moved no trip by more than 2.4 mV). pg_ramp keeps PG at 7 mV or less.
   * - DR12
     - serious
     - At ff and 70 C the lvt PMOS pull-ups of the plate drivers leak the whole cell current and the clock
       never starts.
     - The output devices' gates swing to VB, so an off pull-up sits in super cut-off; pre-drivers and level
       shifters run on VB; plates park high when PG stops the clock.
     - osc_start and the charge rows at fast; iin_gated at every corner
     - Met at every corner. At fast the clock starts and the macro trips (macro_pump, osc_startup), pump_iv gives 407 nA at 2.8 V while its 2.0 V point does not settle (598.7 and 570.0 nA, charge_2v0 pending), and iin_gated is 0.30, 0.14 and 3.99 uA at tt, slow and fast. The doubler's lvt PMOS charge switches leaked about 20 uA at fast while boosted, so VB dipped under the ready check's release and the plates parked in bursts; native charge switches with a boosted gate (fifth pass, design notes) removed that leak.
   * - DR13
     - serious
     - With a VIN swing the chain's open-circuit voltage is 2.90 V at tt and 2.80 V at slow, and charge_2v8
       fails.
     - kindle_boost makes VB, and the top four plates swing VB.
     - pump_iv at every corner, printing VB
     - Met at every corner: 854, 512 and 407 nA at 2.8 V on the extracted pump at tt, slow and fast (pump_charge_2v8), with VB 0.716, 0.797 and 0.564 V.
   * - DR14
     - moderate
     - The 2.8 V current of pump_iv was still rising 10 nA a window when it was read.
     - A current is a failed measurement unless its last two 20-period means agree within 5 % or 10 nA.
     - pump_iv, with tests of a drifting and a settled current in tests/test_post.py
     - Met at tt and slow: with presets on the settled stage profile the 2.0 V point settles at 988 nA at slow (1032 nA in the window before the last). At fast it does not settle (598.7 and 570.0 nA), from the bursts of the ready check (charge_2v0, pending).
   * - DR15
     - moderate
     - The trip-to-PG delay was 3.3 to 4.2 us against 2 us, adding to the overshoot at 1.0 V.
     - Delay at most 2 us at every corner, printed by the regulation bench.
     - regulation at 1.0 V at every corner (pg_delay)
     - Missed: 4.17 us at tt, 4.07 us at slow and 2.16 us at fast (regulation at 1.0 V, pg_delay, pending). The peak in regulation at 1.0 V is 2.58, 2.73 and 2.33 V, well under 3.6 V.
   * - DR16
     - serious
     - At fs both phases stall near 0.4 V with 40 mV of swing, so the oscillator does not start.
     - The clock generator runs at sf and fs from 0.35 V; the crossings include sf and fs.
     - crossings run (osc_startup, boost, pump_iv_short and test_sequence at sf and fs)
     - Open. In the crossings run of the third pass (doc/crossings.rst) the pump's plates stay parked at sf (the ready check does not trip) and at fs (VB at or below VIN under the pump's load); the clock generator at 0.35 V at sf and fs was not run.
   * - DR17
     - serious
     - At ff and 70 C, with VB at 0 V, an off pull-up gated from VB leaks, VIN collapses and the clock that
       would build VB stalls.
     - The doubler runs first on its own drivers; the pump's plates stay parked high until VB is ready; the
       doubler parks so that restart needs no VB.
     - osc_startup and cold_start_tr at fast from VB = 0; boost (vb_after_pause_v); reg_restart
     - Met at fast: the plates park high, the doubler parks high, and the clock starts from VB = 0 (osc_startup, macro_pump). VB drains to VIN during a 200 us pause at tt (boost), and the pump stays parked until VB is ready again.
   * - DR18
     - serious
     - The boost's input current was budgeted too low; with twice the VB charge VIN falls to about 0.39 V at
       2.0 V and VB to about 0.66 V.
     - Budgets redone, with k and the flying capacitance chosen from the measured VIN.
     - pump_iv at tt and slow printing VIN, VB and the cell current; boost
     - Met: at 2.0 V VIN is 0.381 V and the cell gives 43.9 uA at tt, with VB 0.626 V; at 2.8 V VIN is 0.413 V and VB 0.717 V. With 2 x 51 pF and native charge switches VB over VIN is 1.732 at tt and 1.743 at slow (boost).
   * - DR19
     - serious
     - Parked high under HOLD, the stages drain during CLEAR and the first edge after HOLD falls, taking node 11
       or 12 to about -0.63 V.
     - HOLD parks the plates low while VB holds the pull-ups off, so the first edge after CLEAR rises. HOLD leaves the VB-ready check set, and a latch keeps the plates low after HOLD until the clock runs, so a ready pump goes from the low park straight into the two phases. A native clamp holds the load's bottom plate while the switch is open.
     - test_sequence (stage_node_min) and test_mode (test_mode_node_min), nodes 9 to 12 and the load's bottom plate, at every corner
     - Met. The lowest node is -0.184 V at tt, -0.256 V at slow and -0.162 V at fast in the sign-off run, and -0.198, -0.255 and -0.148 V in signoff sim before the third pass of the boosted rail, against -0.231, -0.353 and -0.429 V before the clamp (test_sequence). Stages 9 to 12 stay at -0.134 V or above at slow, where they reached -0.296 V through a high park after HOLD. Through two sequences of the controller in d_cosim the lowest node is -0.226, -0.208 and -0.154 V at tt, slow and fast (test_mode).
   * - DR20
     - minor
     - At 0.5 V, ss and 0 C the lvt NMOS is seven times weaker than the lvt PMOS, so the pull-downs set the
       driver size, and a VIN-input level shifter against a VB latch is far weaker still.
     - Output NMOS gates driven to VB; level shifters with latch pull-ups gated by the input.
     - pump_iv at slow; clock generator and pump block benches
     - Met at slow: the level shifters with input-gated latch pull-ups switch, and pump_iv at slow gives 2591 nA at 0 V and 515 nA at 2.8 V.
   * - DR21
     - minor
     - Parked high, the pre-driver before each output stage has its PMOS off, about 18 uA at fast for both
       phases.
     - Every off PMOS of the VIN domain counted against the 5 uA budget.
     - iin_gated at fast (iin_gated_fast)
     - Met: the off PMOS of the parked state are 0.5 um long, and iin_gated is 3.99 uA at fast against 5 uA.
