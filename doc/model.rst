Real-number model
=================

``model/kindle_model.sv`` models the macro's cold start and regulation in real numbers, so that a logic bench can
run the test controller against a start-up of the right length, and so that the cold-start rows can be read at
every corner without a whole-macro transistor run. It runs in Icarus Verilog 13 (``iverilog -g2012``).

Ports
-----

==========  =========  ==========================================================
Port        Direction  Function
==========  =========  ==========================================================
light       input      The cell is lit
hold        input      HOLD: stops the clock, so the pump does not pump
clear       input      CLEAR: drains VOUT and the stages through the clear device
load_en     input      LOAD_EN: switches in the on-die 100 pF
pg          output     Power-good
==========  =========  ==========================================================

The output voltage is the real variable ``vout``, which you read hierarchically. ``vin``, ``vb`` and ``i_pump``
are readable the same way.

Equations
---------

Each step of 10 ns the model does the following.

1. The oscillator starts ``START_DELAY`` after the light, and runs while PG and HOLD are low.
2. VB rises above VIN towards ``VB_BOOST`` with the time constant ``VB_RISE`` while the clock runs, and keeps
   its charge while the clock is stopped. The pump pumps once VB is ``READY_MARGIN`` above VIN, and one clock
   period after any stop.
3. The pump delivers (Voc - VOUT)/R with R = N/(fC), from ``OPEN_CIRCUIT``, ``STAGES``, ``FREQUENCY`` and
   ``PUMP_CAP``. It never delivers more than the cell allows, (I_cell - ``OVERHEAD``)/(N + 1), where I_cell
   is the cell's current at ``VIN_LOADED`` from the cell's equation (50 uA photocurrent, shunt diode scaled to
   the open-circuit voltage at the temperature, 1 Mohm shunt, 1 kohm series).
4. VOUT integrates the pump current less the external load, the detector (as ``DETECTOR_RES``) and the clear
   device, on ``STAGE_CHARGE_CAP`` plus ``LOAD_CAP`` plus the on-die 100 pF when LOAD_EN is high.
5. PG rises at ``RISE_TRIP`` and falls at ``FALL_TRIP``, the detector's static trips.

VIN is also solved from the cell's equation at the current drawn, for display only.

Parameters
----------

The defaults are the fit at tt. Override them with ``defparam`` lines or ``-P`` on a top-level instance.

==================  ===========  ======================================================================
Parameter           Default      Meaning
==================  ===========  ======================================================================
STAGES              12           Pump stages N
FREQUENCY           see file     Clock frequency f, mean over the held points
PUMP_CAP            see file     C of R = N/(fC), from the fitted R
OPEN_CIRCUIT        see file     Pump open-circuit voltage
STAGE_CHARGE_CAP    see file     Stage charge as a capacitance beside the output
VIN_LOADED          see file     VIN with the output held at 1.0 V
OVERHEAD            see file     Cell current that does not reach the stages at 1.0 V
START_DELAY         see file     Light to the first regular clock edge
VB_BOOST, VB_RISE   see file     VB's rise above VIN
READY_MARGIN        see file     VB above VIN when the pump's plates first move
DETECTOR_RES        see file     Detector current at 2.8 V, as a resistor
RISE_TRIP           2.498 V      Static rising trip at tt (pg_trip)
FALL_TRIP           2.299 V      Static falling trip at tt (pg_trip)
LOAD_CAP, LOAD_RES  0, none      External load on VOUT
ON_DIE_CAP          100 pF       On-die load behind LOAD_EN
CLEAR_RES           9 kohm       Clear device, from its sizing (300 pF from 3.6 V to 0.1 V in 10 us)
==================  ===========  ======================================================================

Fit
---

``model/fit.py`` fits the model at one corner from two block runs of the oscillator, clock generator, doubler,
pump, detector and on-die load (switched out) on the cell, with 10 Mohm on the output.

- ``benches/model_fit_timing.sp`` holds the output at 0 V with the stage nodes preset on the settled profile,
  VIN at 0.42 V and VB at 0.70 V, and times the clock over 100 us. The 0 V point then runs 70 clock periods
  and the 1.0, 2.0 and 2.8 V points 110, but never less than 160 us and 240 us. At the fast corner the plates
  move on only some of the ring's edges, so a run sized in ring periods alone holds too few plate edges for
  the settled check.
- ``benches/model_fit_point.sp`` runs one held point from that preset start for the span that it is given.
  ``model/bench.py`` runs the four points and the cold run side by side, each in one ngspice in its own
  folder, so the bench takes as long as its longest run. Each current is the mean of the last 30 plate
  periods, and a point is settled when the two last 30-period means agree within 5 % or 10 nA.
- A point that has not settled runs again from the same start for twice its span. ``model/bench.py`` does
  this once at most for a fit, and the fit fails if a point is then still not settled. The shorter run's
  data stays in the run folder as ``iv_LABEL.SPANus.txt``, and the bench prints ``reruns`` and each point's
  ``span_LABEL_us``. At slow the 0 V point runs again for 320 us, because its current is still swinging over
  the first 160 us (design notes, model fit and test sequence after the reset).
- The pump's own current (held current plus the 10 Mohm and the detector) gives Voc and R as a least-squares
  line through all four points, and the fit prints the rms residual. The cell limit comes from the 1.0 V
  point, where VIN sags as far as at 0 V. At 0 V the chain also conducts forward from VIN without pumping, so
  that point overstates what the pump gives once the output is up.
- ``benches/model_fit_cold.sp`` charges 47 pF and 10 Mohm from cold. The first regular clock edge gives the
  start delay and the first regular plate edge the ready time. The stage-charge capacitance is the
  capacitance with which the model's own output equation crosses 0.5 V to 2.0 V in the run's time, less the
  47 pF. The run stops when the output passes 2.1 V, and at 3 ms at the latest.

Benches
-------

``cold_start`` runs the block decks at the corner, fits, and runs the model from cold into 100 pF and
10 Mohm. It prints ``t_2v0_us`` with the fitted figures and the wall time, and exits non-zero when a
simulation or the fit fails. ``model_check`` does the same at tt and also runs the whole macro on
transistors, with the drawn pump's extraction, from cold into 100 pF and 10 Mohm. Both the macro and the
model are lit at time 0 from every node at 0 V, and the cell's light ramps over 1 us in the macro and in the
block runs that give the model its start delay, so the two share their start. ``v100_error_pct`` is the size
of the model's error on VOUT at 100 us, in percent of the macro's.

Results
-------

The tt column comes from ``signoff sim signoff/light_kindle.toml cold_start --corner tt -j 1`` and
``signoff sim signoff/light_kindle.toml model_check --corner tt -j 1`` before the detector's reset, and the slow
and fast columns from the clean-clone CI run at 22bfb98, with the reset. All have the drawn pump's extraction
and the other blocks on their schematics, on the boosted rail of the fifth pass. Wall times are for one core on
a shared machine; at fast the bench printed none, and the figure is the sum of its two ngspice runs.

==========================  ================  ================  ==========================================
Figure                      tt                slow              fast
==========================  ================  ================  ==========================================
f                           0.748 MHz         0.477 MHz         not fitted
Voc, R                      4.52 V, 1.47 M    3.99 V, 1.58 M
Residual of the line        178 nA rms        87 nA rms
Stage-charge capacitance    52.3 pF           53.2 pF
Start delay, ready time     6.22, 8.44 us     17.4, 23.2 us
Cell limit, overhead        2134 nA, 17.1 uA  1798 nA, 6.8 uA
Held point run again        none              0 V, for 320 us   2.8 V, for 480 us, still not settled
t_2v0_us                    164.9             222.1             failed fit, no time printed
v100_error_pct              0.71              (tt only)
Wall time                   611 s             1544 s            2133 s
==========================  ================  ================  ==========================================

At tt the macro on transistors reaches 1.235 V at 100 us and the model 1.243 V, and cold_start_tr on transistors
reaches 2.0 V in 165 us against the model's 164.9 us. At fast the plates move only on some of the ring's edges,
and in that run the 2.8 V held current gives 385.7 and 309.5 nA in the last two 30-period windows of its 480 us
rerun, so the fit fails.

With the detector's reset after a fall, the clean-clone CI run at 22bfb98 fits the same line at tt (0.748 MHz,
4.52 V, 1.47 M) but a stage-charge capacitance of 60.6 pF, so the model reaches 2.0 V in 173.4 us and reads
1.181 V at 100 us against 1.248 V on transistors (5.35 %). The fit's cold run crosses 0.5 to 2.0 V in 85.0 us
against 78.5 us without the reset (``signoff sim ... cold_start --corner tt`` on each), with VB 0.034 V lower
from 20 to 45 us, while cold_start_tr on transistors still takes 165 us. What moves the cold run's start has not
been mapped. At slow the 0 V held point swings over its first 160 us, and settles in its 320 us rerun at
2616 nA, with VB between 0.69 and 0.70 V, which gives 222.1 us against 221.7 us before the reset (design
notes, model fit and test sequence after the reset).

Settled check of the held points
   Each held current is the mean of the last 30 plate periods, and the fit fails unless the 30 periods before
   agree within 5 % or 10 nA. With 20-period windows the fit failed at tt: at 1.0 V the current repeats exactly
   every 15 plate periods (5-period means of 1650, 2440 and 1930 nA over and over, plate edges spaced 1.58,
   1.34 and 1.34 us in turn), so a 20-period window holds one and a third patterns and its mean depends on where
   the run ends. Two 60-period means agreed within 0.01 % (2007.9 and 2008.1 nA). A 30-period window holds two
   whole patterns. The pattern comes from the doubler's ready check, whose release and trip the pump's load
   crosses every few periods.

Fault
-----

The planted fault (``tests/faults/ring_length.patch``) draws the starving PMOS of every ring stage 1 um long
instead of 0.35 um. ``signoff sim signoff/light_kindle.toml cold_start --corner tt -j 1`` on a copy with the patch
ran the ring at 0.104 MHz, and its held pump current at 2.0 V was 556 nA against 1881 nA without it. Refitted
with the change below, the same run's files give an open-circuit voltage of 2.84 V behind 1.29 Mohm, a
stage-charge capacitance of 94 pF and a model time of 578.8 us to 2.0 V against 164.9 us. The fault check of
``signoff run signoff/light_kindle.toml --only faults``, stopped once the planted run had ended, printed the same
578.78 us there, past the 400 us of cold_start_typ, after 830 s of block runs on one core. The unpatched design's
block runs take 496 s and 48 s.

The first run of this fault stopped in the fit with "the pump's plates move at 2.00 us, before the clock starts
at 5.56 us". PH1 dips to VSS for about 0.8 us near 2 us at power-up while the clock generator's low-park latch
settles, in the clean design too. With a 10 us clock period that dip sat within twice the typical spacing of
the first real plate edge at 19.2 us, so it was taken for the start of pumping. The fit now looks for the first
regular run of PH1 falls only after the clock has started. On the clean tt run the fitted figures are unchanged
(clock start 6.22 us, pumping from 8.44 us).

Attempts that were not kept, each with ``signoff sim ... cold_start --corner tt`` on a patched copy:

=====================================================  =========================================================
Slip                                                   Result
=====================================================  =========================================================
Reference resistor devices 1.4 um long (before the     Ring at 1.3 to 1.46 MHz, held currents did not settle,
fifth pass)                                            no figure
Reference resistor devices 7.9 um long (before the     Ring at 0.31 MHz, model time 180 to 199 us
fifth pass)
Reference resistor devices 1.5 um wide                 Ring at 1.0 to 2.3 MHz under load, 48 nA at 2.0 V, cold
                                                       run past the bench's 20-minute bound, no figure
Reference resistor devices 1.9 um long                 Held current at 1.0 V not settled (2101 and 2384 nA),
                                                       no figure
Starving PMOS 0.5 um long                              Ring at 0.37 MHz, model time 176.9 us
Pump capacitor unit drawn 80 x 50 um, or its capm      Extraction stops on LVS (shorted ports, or MIM units
drawn over half the unit                               lost where via3 lands on metal3)
=====================================================  =========================================================

At tt the cell, not the clock, sets the cold start, so a slip moves the model only once the clock falls to
about a seventh of its rate, or stops the fit once the clock runs much faster than the plates can follow.
