Design review
=============

The architecture of LIGHT-KINDLE was reviewed before design work started, by working concrete cases through it by hand. A
second reading of the architecture and the specification added the cases numbered C1 onwards. The table keeps each
finding, the fix that the design carries, and the run that covers it. The results come from ``signoff run signoff/light_kindle.toml`` in ``.ci/run`` on a clean clone, on the
schematic, and from the block benches where one is named; "not built" means the part that the finding concerns does not exist yet and stands in the pending list.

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
     - Met at tt and slow: PG at most 6 mV up to 2.0 V on both ramps, falling trip 2.22 V at tt. At fast PG rises while VOUT is held at 2.0 V (pg_powerup), because the static trip there is below 2.0 V. Listed as open.
   * - DR2
     - serious
     - At slow, a 0.4 MHz clock and 3.2 V open-circuit give -87 nA of net current at 2.8 V.
     - The oscillator's starving currents come from one NMOS-defined reference mirrored to both edges, holding
       0.7 MHz or more at slow.
     - pump_iv and osc_startup at every corner
     - The oscillator gives 0.95 MHz at tt and 0.59 MHz at slow on the loaded cell (osc_startup), 0.57 to 0.68 MHz in pump_iv at slow. Net current at 2.0 V is met at tt and slow, not at 2.8 V.
   * - DR3
     - serious
     - With a bottom-plate swing of VIN the native diodes' thresholds at 2.0 and 2.8 V leave the chain near 2.4 V
       open-circuit at tt, short of 2.8 V.
     - The first cut measures the pump's current from 0 to 2.8 V and every stage's voltage at tt and slow. A
       boosted swing on the upper stages is decided from these figures, and the architecture is revised first.
     - pump_iv (currents at 0, 0.5, 1.0, 2.0 and 2.8 V, stage voltages)
     - Measured. At 2.8 V the pump's net current is -144 nA at tt and -291 nA at slow, and its open-circuit voltage through the 2.0 V and 2.8 V points is 2.90 V at tt and 2.80 V at slow, so the larger swing is needed. Open.
   * - DR4
     - serious
     - Near VOUT = 0 the pump asks the cell for more than 50 uA, so VIN sags to about 0.39 V.
     - The oscillator and clock generator run down to VIN = 0.35 V at slow. Benches print VIN, and the
       decoupling is sized for 6.5 pC a phase edge.
     - pump_iv, osc_startup, cold_start_tr (vin_min_v)
     - VIN falls to 0.383 V at tt and 0.423 V at slow in cold_start_tr, and the oscillator runs there. Ripple at the drivers is 14 mV at 2.0 V (pump_block). At fast the drivers' leakage holds VIN near 0.34 V; see F1.
   * - DR5
     - serious
     - A trip resting on both g5v0d10v5 thresholds falls to 2.07 V at fast with mismatch.
     - The trip rests on an NMOS threshold through a divide-by-three tap, centred at 2.45 V, with large separate
       input devices.
     - pg_trip at every corner, pg_trip_mismatch with 30 samples at each of three corners
     - Rising trip 2.51 V at tt, 2.70 V at slow and 2.19 V at fast (pg_trip at 1 V/ms); 30 samples a corner span 2.490 to 2.521 V at tt, 2.681 to 2.708 V at slow and 2.176 to 2.205 V at fast.
   * - DR6
     - serious
     - With VIN missing the count saturates at 4095 and a window ending at 4095 reads PASS.
     - An overflow flag forces PASS low and is shifted out first.
     - logic_bench case with PG held low
     - not built: the test controller is pending
   * - DR7
     - serious
     - A second test on one die starts from a bottom plate driven below ground, about 0.6 V high.
     - Entry and exit sequences keep the load switched in while VOUT is cleared.
     - test_mode, two sequences back to back
     - not built: the test controller is pending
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
     - Every bench has a simulated-time bound. macro_pump at slow ends at 3 ms with VOUT at 2.49 V and fails its row instead of running on.
   * - DR10
     - minor
     - A 5 MHz clock at 1.0 V fast draws 87 uA of parasitic drive, more than the cell gives.
     - Oscillator frequency at 1.0 V at most 2.5 MHz, from the NMOS-defined reference.
     - osc_startup at fast, regulation
     - FIXDR10
   * - C1
     - serious
     - The regulation row passes when the output is never regulated. Precharged to 2.0 V, inside the hysteresis
       band at fast, PG can start high. If the oscillator never restarts at the falling trip, VOUT decays and
       peak_v still reads 2.0 V.
     - The regulation bench's peak_v is a failed measurement unless PG rises, falls and rises again, with the
       clock gated after the first rise and running again before the second. The project's row reg_restart holds
       the same sequence at 0.5 V and 1.0 V at every corner.
     - regulation (cycled, peak_v), tests/test_post.py cases without a restart and with an ungated clock
     - Fixed. At tt the regulation cycles at 0.5 V and 1.0 V (peak 2.52 V and 2.67 V); at slow it cycles at 1.0 V (peak 3.00 V) and fails reg_restart at 0.5 V, where the pump does not reach the trip. Listed as open.
   * - F1
     - serious
     - Found in the first whole-macro runs at fast (ff, 70 C). The pfet_01v8_lvt pull-ups of the plate drivers leak
       about 54 uA each with their plates low, more than the cell gives, so VIN settles near 0.34 V and the ring
       stalls there. The macro neither starts nor regulates at fast.
     - Open. A plain lvt pull-up sized for slow can't meet fast at any length; the driver needs an off gate above
       VIN or a strength that follows the corner, and the ring must run at 0.30 V at fast.
     - osc_startup, cold_start_tr, regulation, macro_pump, pump_iv at fast
     - Fails at fast; listed as open
