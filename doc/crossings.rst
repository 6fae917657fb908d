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

The run below is ``make crossings JOBS=3`` at the fifth pass of the boosted rail (native charge switches with
a boosted gate). It was made at a commit of an earlier session, 0b17978, whose work was committed again as
2cfc00b and the commits after it with the same circuits. The run uses the same five benches and the same
reading of each column as the third pass below.

================  ========================  ======================  ================================  ==============  ==============
Corner            osc_startup               boost VB/VIN (VIN)      pump_iv_short net at 2.0 / 2.8 V  pg_powerup      test_sequence
================  ========================  ======================  ================================  ==============  ==============
slow_cold_044     0, VIN 0.416 V            1.886 (0.431 V)         -205 / -296 nA                    1.7 mV, stops   -0.232 V
slow_cold_050     1, 0.472 MHz              1.760 (0.456 V)         not settled (1041 before) / 584   1.7 mV, runs    -0.230 V
fast_hot_044      0, VIN 0.373 V            1.471 (0.375 V)         238 / not settled (186 before)    1.2 mV, runs    -0.141 V
sf                0, VIN 0.449 V            1.498 (0.449 V)         no clock edges, no value          1.3 mV, runs    -0.140 V
fs                0, VIN 0.494 V            0.811 (0.494 V)         597 / 74 nA                       1.6 mV, runs    -0.142 V
ss_passives_low   1, 0.565 MHz              1.724 (0.444 V)         1403 / 677 nA                     1.6 mV, runs    -0.214 V
ff_passives_high  1, 1.077 MHz              1.745 (0.384 V)         1736 / 1139 nA                    1.4 mV, runs    -0.179 V
================  ========================  ======================  ================================  ==============  ==============

The native charge switches bring the pump up at fs and at fast and hot with a 0.44 V cell, where the third
pass stayed parked: with the stages preset, pump_iv_short gives 597 and 74 nA at fs and 238 nA at 2.0 V at
fast_hot_044. Four crossings still fail:

- fs from cold: VB stays below VIN (0.40 V at VIN 0.49 V in boost), so osc_startup never sees the plates move,
  although the pump runs once VB has been preset.
- sf: the ready check does not trip with VB 0.22 V above VIN, and PH1 never moves, as in the third pass.
- fast_hot_044 from cold: the plates do not toggle in osc_startup, and the 2.8 V point of pump_iv_short does not
  settle.
- slow_cold_044: the pump does not run (negative net current, 6 uA from the cell), and in pg_powerup the ring
  stopped.

The detector's pg_powerup and the test sequence pass at every crossing, and both passive crossings meet the charge rows'
limits and boost's 1.7. The four failing cases stay listed under ``crossings`` in ``signoff/pending``.

Detector with its reset after a fall
------------------------------------

After the detector gained its reset, pg_clear and pg_powerup ran again at the seven crossings (``signoff sim
signoff/crossings/crossings.toml pg_clear pg_powerup -j 4`` at a22aad5), and pg_trip without its mismatch
samples at sf and fs. pg_clear restarts at 10 V/ms on its first detector and at 5 V/ms on its second at every
crossing.

================  ======================  =================  ==================================
Corner            pg_clear 10 / 5 V/ms    pg_powerup         pg_trip rising / falling
================  ======================  =================  ==================================
slow_cold_044     2.558 / 2.643 V         1.7 mV, stops
slow_cold_050     2.558 / 2.643 V         1.7 mV, runs
fast_hot_044      2.096 / 2.285 V         1.3 mV, runs
sf                2.064 / 2.098 V         1.4 mV, runs       2.134 / 1.984 V
fs                2.782 V / no rise       1.7 mV, runs       no rise up to 2.85 V
ss_passives_low   2.434 / 2.567 V         1.7 mV, runs
ff_passives_high  2.333 / 2.438 V         1.5 mV, runs
================  ======================  =================  ==================================

The reset brings the detector back to its below-trip state at every crossing, and PG stays under 2 mV on the
1 V/us ramp. The trips themselves leave the specification's range at the skewed corners, where the input NMOS
and the load PMOS move apart: at sf the static falling trip is under 2.0 V and the rising trip is 2.134 V, so
a 10 V/ms restart trips at 2.064 V, and at fs PG does not rise on pg_trip's sweep up to 2.85 V or on the
second detector's 5 V/ms restart up to 2.8 V. At fast_hot_044 the 10 V/ms restart trips at 2.096 V, and the
5 V/ms restart, the fast corner's row rate, at 2.285 V. The pump does not start at sf and fs in any case
(above), and these trips are listed under ``crossings`` in ``signoff/pending``.

Third pass
----------

The run below is ``make crossings JOBS=5`` at the third pass of the boosted rail (main at 7f90c36), with osc_startup, boost, pump_iv_short, pg_powerup and test_sequence, on the
schematic of every block. osc_startup counts ten edges of each pump phase after the cell's ramp, so it fails
wherever the plates stay parked; pg_powerup counts edges of the oscillator's own clock. test_sequence has no
row here; its column gives the lowest of nodes 9 to 12 and the load's bottom plate against the project's
-0.3 V.

================  ========================  ======================  ================================  ==============  ==============
Corner            osc_startup               boost VB/VIN (VIN)      pump_iv_short net at 2.0 / 2.8 V  pg_powerup      test_sequence
================  ========================  ======================  ================================  ==============  ==============
slow_cold_044     0, VIN 0.417 V            1.866 (0.432 V)         -205 / -296 nA                    1.7 mV, runs    -0.237 V
slow_cold_050     1, 0.483 MHz              1.714 (0.459 V)         not settled (989 before) / 535    1.7 mV, runs    -0.238 V
fast_hot_044      0, VIN 0.410 V            0.963 (0.411 V)         3 and 33 clock edges, no value    1.2 mV, runs    -0.133 V
sf                0, VIN 0.459 V            1.411 (0.459 V)         no clock edges, no value          1.3 mV, runs    -0.194 V
fs                0, VIN 0.488 V            0.932 (0.488 V)         9 and 10 clock edges, no value    1.6 mV, runs    -0.194 V
ss_passives_low   1, 0.571 MHz              1.721 (0.445 V)         1413 / 697 nA                     1.6 mV, runs    -0.211 V
ff_passives_high  1, 1.415 MHz              1.720 (0.383 V)         1444 / 1038 nA                    1.4 mV, runs    -0.170 V
================  ========================  ======================  ================================  ==============  ==============

The detector holds PG below 2 mV and the ring runs at every crossing, and no stage node or the load's plate
goes below -0.3 V in the test sequence. With both sets of passives against the transistors the pump meets the
charge rows' limits (200 nA at 2.0 V, 50 nA at 2.8 V) and boost stays above 1.7.

The pump's plates stay parked at four crossings, as at the second revision:

- slow_cold_044: the ring runs at 0.33 MHz, VB reaches 0.81 V, but the plates do not toggle in
  osc_startup, and in pump_iv_short the net current is negative (-205 and -296 nA, the detector and
  10 Mohm alone) with 5 uA from the cell, so the pump does not run there.
- fast_hot_044 and fs: VB stays at or below VIN (0.96 and 0.93 times VIN) with the doubler loaded by the
  pump, the VB-ready check never releases the plates for long, and pump_iv_short counts only 3 to 33
  clock edges on PH1 in 240 us.
- sf: the ready check does not trip with VB 0.19 V above VIN (VB/VIN 1.41), because it rests on an lvt
  PMOS threshold against a native sink, and PH1 never moves.

These cases are listed in ``signoff/pending`` under ``crossings``. At fast and hot the cause is the one named
under the fast corner's charge rows (Design notes, Boosted rail, third and fourth passes): the cell
current holds VIN near 0.38 to 0.41 V and the doubler cannot lift VB the 0.25 V above VIN that the ready check
asks for. A ready check set by a ratio of like devices is the fix to try first at sf and fs.

Second revision
---------------

The first crossing run, ``make crossings JOBS=2 CROSSING_BENCHES="osc_startup pg_powerup"`` at the second
revision, gave the same pattern: osc_startup parked at slow_cold_044, fast_hot_044, sf and fs and started at
the other three crossings (0.485, 0.573 and 0.793 MHz), and PG below 2 mV everywhere; there the ring also stopped
in pg_powerup at slow_cold_044, which it no longer does.

Not run
-------

cold_start_tr was not run at the crossings. On the third pass it reached its 60-minute time-out at the fast corner
alone; on the fifth pass it reaches 2.0 V at fast in 550 us, but a run at every crossing was left out for time,
and the parked crossings would run to the bench's bound. It stays listed under ``crossings`` in
``signoff/pending``.
