Crossings
=========

Before the corners count as closed, each block's shortest bench runs once at the crossings of the
specification's ranges that the sign-off corners leave out. You run them with ``make crossings``, which calls
``signoff sim signoff/crossings/crossings.toml`` on the crossing corners below. Nothing here gates CI.

========================  =======  ======  =========  ==================  ==================
Corner                    Process  Cell    Temp       Resistors and caps  Tester supply
========================  =======  ======  =========  ==================  ==================
slow_cold_044             ss       0.44 V  0 C        high                1.60 V
slow_cold_050             ss       0.50 V  0 C        high                1.60 V
fast_hot_044              ff       0.44 V  70 C       low                 1.95 V
sf                        sf       0.50 V  27 C       typical             1.8 V
fs                        fs       0.50 V  27 C       typical             1.8 V
ss_passives_low           ss       0.50 V  27 C       low                 1.8 V
ff_passives_high          ff       0.50 V  27 C       high                1.8 V
========================  =======  ======  =========  ==================  ==================

Results
-------

The run below is ``make crossings JOBS=2 CROSSING_BENCHES="osc_startup pg_powerup"`` at the second revision
(the commit that adds this file), on the schematic of every block. osc_startup counts ten edges of each pump
phase, so it fails wherever the plates stay parked, and pg_powerup counts edges of the oscillator's own clock.

================  =============================  ===============================
Corner            osc_startup (started, MHz)     pg_powerup (PG max, clock runs)
================  =============================  ===============================
slow_cold_044     0, VIN 0.418 V                 1.7 mV, 0
slow_cold_050     1, 0.485 MHz                   1.7 mV, 1
fast_hot_044      0, VIN 0.410 V                 1.2 mV, 1
sf                0, VIN 0.459 V                 1.3 mV, 1
fs                0, VIN 0.488 V                 1.6 mV, 1
ss_passives_low   1, 0.573 MHz                   1.6 mV, 1
ff_passives_high  1, 0.793 MHz                   1.4 mV, 1
================  =============================  ===============================

The detector holds PG below 2 mV at every crossing. The pump's phases stay parked at four crossings. At sf the
VB-ready check does not trip for VB up to 0.53 V above VIN, because it rests on an lvt PMOS threshold against a
native sink, and the unloaded VB stays below that. At slow and cold with a 0.44 V cell the ring itself does not
keep running in pg_powerup. At fs and at fast and hot with a 0.44 V cell the oscillator runs but the plates do
not toggle within the bench's 100 us. These cases are listed in ``signoff/pending`` under ``crossings``; a
ready check set by a ratio of like devices is the fix to try first.

Not run
-------

The boost, pump_iv_short, test_sequence and cold_start_tr benches were not run at the crossings, because the
corner runs of the second revision filled the machine's cores for the time that was left. They stay listed
under ``crossings`` in ``signoff/pending``.

The third pass of the boosted rail changed the clock generator's static gates, its ready hold and clear, the
doubler's flying capacitors and the pump's VB-plate pull-ups. The crossings were not run again on that
version, so the table above describes the second revision only.
