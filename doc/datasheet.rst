LIGHT-KINDLE datasheet
======================

LIGHT-KINDLE is a cold-start charge-pump hard macro in SKY130 for a light-harvesting sensor node. It runs from a
miniature photovoltaic cell of 0.5 V to 1.0 V open-circuit with no other supply, lifts the storage node VOUT past
2.0 V, asserts power-good (PG) and then regulates VOUT between the detector's two trips. A test controller on the
tester's supply lets a production tester time the start-up into an on-die 100 pF load in a few hundred
microseconds.

The core is a twelve-stage Dickson pump of diode-connected native NMOS and 16 pF MIM capacitors. Its lower eight
plates swing the cell voltage VIN and its top four swing VB, a rail about 1.7 times VIN made by an on-die
doubler, which gives the upper stages, whose native diodes carry the largest body effect, the gain they need.
A current-starved ring oscillator and a two-phase clock generator run from VIN down to 0.35 V. A detector powered
from VOUT alone stops the clock above the rising trip.

::

    PV cell --> VIN --+--> kindle_osc --> kindle_clkgen --PH1/PH2--> kindle_pump ----------+--> VOUT
                      |        ^  ^            |                       ^                   |
                      |        |  HOLD         +--DB1/DB2--> kindle_boost --VB--+          |
                      |        PG                                                          |
                      |        +---------------- kindle_detector <------------------------+--> kindle_load
                      |        |                                                               (100 pF)
                      |        +--> PG pin
                      |        +--> kindle_pgrx --PG_LV--> kindle_test <-- TCK, TRST_N, TEST_EN, SHIFT_EN,
                      |                                      |             WIN_LO, WIN_HI (tester)
                      |                                      +--> HOLD, CLEAR, LOAD_EN, SO

Pins
----

==========================  =========  ======================  ==============================================
Pin                         Direction  Level                   Function
==========================  =========  ======================  ==============================================
VIN                         supply     0.44 to 1.0 V           Photovoltaic cell, open-circuit voltage
VSS                         ground     0 V                     Ground and substrate
VOUT                        output     0 to 3.6 V              Storage node
PG                          output     VOUT                    Power-good, high above the rising trip
VDD_TEST                    supply     0 V, or 1.60 to 1.95 V  Tester supply; tie to VSS in the field
TCK                         input      VDD_TEST                Tester clock, 1 MHz recommended
TRST_N                      input      VDD_TEST                Asynchronous reset of the test controller, low
TEST_EN                     input      VDD_TEST                Test mode
SHIFT_EN                    input      VDD_TEST                Shifts the result out on SO
WIN_LO[11:0], WIN_HI[11:0]  input      VDD_TEST                Pass window in tester clocks
SO                          output     VDD_TEST                Overflow flag, PASS and count, serial
==========================  =========  ======================  ==============================================

With VDD_TEST at 0 V or TEST_EN low, the controller holds its outputs low, so the pump runs and is regulated by
PG alone.

Operating conditions
--------------------

=================================  ======================  =====================================================
Parameter                          Range                   Note
=================================  ======================  =====================================================
Cell open-circuit voltage          0.5 to 1.0 V            0.44 V at 0 C and slow is a stretch goal, not met
Cell                               50 uA photocurrent      1 Mohm shunt and 1 kohm series, as in the benches
Temperature                        0 to 70 C
Storage capacitance on VOUT        100 pF or more          in parallel with the load
Tester supply VDD_TEST             1.60 to 1.95 V          only during test
Tester clock TCK                   1 MHz                   at most 1.2 MHz during entry and exit
Silicon                            tt, ss and ff corners   the pump does not start from cold at the skewed sf and
                                                           fs corners (Crossings)
=================================  ======================  =====================================================

Electrical characteristics
--------------------------

Corners are tt (typical, 27 C), slow (ss, 0 C, resistors and capacitors high) and fast (ff, 70 C, resistors and
capacitors low), with a 0.5 V cell unless a row names 1.0 V. The source column says whether a figure comes from
the transistor schematic with the drawn pump's extraction (extracted), from the real-number model (model) or
from the test controller's own benches (logic). Every figure comes from the clean-clone CI run of ``signoff run`` on
``signoff/light_kindle.toml`` and ``signoff/kindle_pump.toml`` at ebaeb74, except the model's time at slow, which
comes from the clean-clone CI run at 22bfb98, and the test-mode rows, which come from the clean-clone CI run at
f07e03f.

===========================================  ==============  =============  =============  ====================  =========
Parameter                                    tt              slow           fast           Limit                 Source
===========================================  ==============  =============  =============  ====================  =========
Time to 2.0 V from cold, 100 pF and 10 Mohm  173.4 us        222.1 us       no fit         400 us at tt, 1.5 ms  model
Time to 2.0 V from cold, 100 pF and 10 Mohm  165 us          207 us         560 us         3 ms                  extracted
Model error on VOUT 100 us after the start   5.35 %                                        15 %                  model
Net charging current at 2.0 V                1675 nA         988 nA         not settled    200 nA                extracted
Net charging current at 2.8 V                854 nA          512 nA         407 nA         50 nA                 extracted
Pump open-circuit voltage                    4.06 V          4.48 V                                              extracted
Pump output resistance                       1.09 Mohm       2.07 Mohm                                           extracted
VB at VOUT 2.8 V                             0.716 V         0.797 V        0.564 V                              extracted
VIN at VOUT 2.0 V                            0.381 V         0.443 V        0.374 V                              extracted
Cell current at VOUT 2.0 V                   43.9 uA         28.8 uA        43.4 uA                              extracted
Clock frequency at start-up                  0.73 MHz        0.46 MHz       0.62 MHz                             extracted
Power-good rising trip, static               2.498 V         2.635 V        2.299 V        2.1 to 2.8 V          extracted
Rising trip over 30 mismatch samples         2.477-2.520 V   2.613-2.659 V  2.280-2.319 V  2.1 to 2.8 V          extracted
Power-good falling trip, static              2.298 V         2.444 V        2.085 V        2.0 V                 extracted
First PG rise after a fast clear             2.387 V         2.558 V        2.283 V        2.1 to 2.8 V          extracted
The same, restart at half the rate           2.504 V         2.643 V        2.314 V        2.1 to 2.8 V          extracted
First PG rise after a dump in regulation                     2.650 V                       2.0 V                 extracted
Peak VOUT in regulation, 1.0 V cell          2.578 V         2.731 V        2.327 V        3.6 V                 extracted
Trip-to-PG delay in regulation, 1.0 V cell   4.30 us         4.26 us        2.02 us        2 us                  extracted
Cell current, clock gated, VOUT 3.0 V        0.296 uA        0.140 uA       3.99 uA        1 uA at tt            extracted
Highest VB, 1.0 V cell                       1.28 V          1.33 V         1.22 V         1.95 V                extracted
PG while VOUT rises 0 to 2.0 V at 1 V/ms     6 mV            5 mV           7 mV           0.3 V                 extracted
Test counts of two runs back to back         193, 193        342, 343       no count       within 1              extracted
Lowest stage node through two test runs      -0.226 V        -0.206 V       -0.125 V       -0.3 V                extracted
Controller setup slack, 1.60 / 1.95 V        35.9 / 39.0 ns                                0 ns                  logic
Controller hold slack, 1.60 / 1.95 V         0.16 / 0.12 ns                                0 ns                  logic
Pump core area (801 x 230 um)                0.184 mm2                                                           layout
===========================================  ==============  =============  =============  ====================  =========

The fast clear falls from 2.8 V with PG high to 0 V in 2 us through 10 kohm onto 100 pF, rests 20 us and
restarts at 10 V/ms (5 V/ms at fast). The dump empties the regulating macro through 1 kohm for 2 us, and PG
never stands above half of VOUT until VOUT is back at 2.0 V.

Four figures miss their limits and stand in the project's pending list with their reasons: the trip-to-PG delay
at every corner (the peak in regulation stays far under 3.6 V), the model's start time at fast, where its fit
does not settle, the net charging current at 2.0 V at fast, which does not settle, and the test counts at
fast, where the pump does not reach the trip within the bench's 400 clocks.

At fast the pump runs in bursts. Its clock generator parks the plates every few periods, when VB sags to the
ready check's release under the pump's load, so the fast charging currents are means over those bursts. At
2.8 V the last window agrees with the one before within 5 %, and at 2.0 V it does not. Both currents are far
above their limits, but they are less certain than the figures at tt and slow.

Operation
---------

From cold every node is at 0 V and PG is low, which enables the oscillator. The doubler runs first on its own
drivers while the pump's plates stay parked high, until a ready check sees VB at least about 0.25 V above VIN.
Then the pump's two phases run, and VOUT rises at a rate set by the cell: below about 2.0 V the pump asks for
more than the cell gives, and VIN settles near 0.38 V at tt.

When VOUT crosses the rising trip, PG rises, the clock stops and the plates park high, so the cell current falls
to a fraction of a microampere at tt. VOUT droops through its load to the falling trip, PG falls and the clock
restarts. The loop is hysteretic and needs no compensation. The doubler parks so that VB keeps its charge through
the pause, however long it is.

VOUT can also be emptied within a few microseconds, by CLEAR, by the on-die load switching in or by a heavy load
on the storage capacitor. Once VOUT has fallen about 1.9 V below its highest level, the detector resets itself to
its below-trip state, so PG stays low and the pump restarts as it does from cold. On a restart at 10 V/ms (5 V/ms
at fast) PG rises again at 2.28 to 2.56 V.

Test mode
---------

Raise TEST_EN with TCK running. The controller parks the pump with HOLD, switches in the on-die 100 pF with
LOAD_EN, drains VOUT and the stages with CLEAR, and then releases HOLD and counts TCK cycles until the
synchronised PG_LV rises. The count saturates at 4095 with an overflow flag, which forces PASS low. PASS is set
when WIN_LO <= count <= WIN_HI.

=============  ======================  ===========
Step           HOLD, LOAD_EN, CLEAR    TCK cycles
=============  ======================  ===========
Park           1, 0, 0                 2
Load           1, 1, 0                 3
Drain          1, 1, 1                 24
Settle         1, 1, 0                 5
Count          0, 1, 0                 to PG, at most 4096
Exit park      1, 1, 0                 2
Exit drain     1, 1, 1                 24
Exit settle    1, 1, 0                 5
=============  ======================  ===========

A start-up of t reads as ceil(t/T) + 1 counts at a TCK period T, one cycle being the synchroniser's. Raise
SHIFT_EN and read SO before the next rising edge and after each of the 13 edges that follow: the overflow flag,
PASS, then the count from bit 11. Lowering TEST_EN drains VOUT again with the load still switched in, then
releases all three controls. A running die at tt counts 193 in the test-mode bench (1 MHz TCK, cell at 0.5 V)
and a slow die 342 or 343, so a window of 64 to 383 leaves room for the slow corner. A fast die gives no count
within the test-mode bench's 400 clocks, so it fails that window. The test controller's guide gives the full sequence and read-out.

Application notes
-----------------

Storage capacitor
   The start time grows with the capacitance on VOUT, because below 2.0 V the cell limits the pump's current.
   The table below comes from the model fitted at each corner and cell voltage (``make sweep``), into the
   capacitance in parallel with 10 Mohm. A figure marked "no fit" means the model's fit did not settle at
   that corner and cell voltage. The table was made with ``python3 -m model.sweep --corners tt,slow`` on the
   fits of ``signoff sim signoff/light_kindle.toml cold_start --corner C --at vdd=0.44,0.5,0.75,1`` at tt and
   slow. The fast corner was left out, because its fit does not settle at 0.5 V (cold_start_all in the
   pending list).

   .. include:: start_time_sweep.rst

Cell
   The benches model a cell of 50 uA photocurrent with a 1 Mohm shunt and 1 kohm series resistance. A cell with
   less photocurrent lowers VIN under the pump's load. The oscillator, the clock generator and the plate drivers
   run down to a VIN of 0.35 V. At 0.44 V open-circuit and 0 C on slow silicon the pump does not start
   (crossings), so choose a cell whose open-circuit voltage stays at 0.5 V or more over your light range.

Loads on VOUT
   The pump delivers about 0.85 uA net at 2.8 V at tt beyond 10 Mohm and the detector, so a load that draws more
   than that keeps VOUT from reaching the trip.

Curves
------

.. figure:: cold_start.png

   Cold start into 100 pF and 10 Mohm at each corner, transistors with the extracted pump, and the model at tt and
   slow. The model's fit at fast does not settle.

.. figure:: pump_current.png

   Net charging current against VOUT at the model fit's held points, with the oscillator forced on. At fast the
   2.8 V point does not settle and is left out.

.. figure:: trip_loop.png

   Static trip loop of the detector at each corner.

.. figure:: kindle_pump_layout.png

   The drawn pump core, 801 x 230 um.

doc/plots.py (``make plots``) drew the curves from the clean-clone CI run at f07e03f.
