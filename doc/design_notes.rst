Design notes
============

Each design failure met on LIGHT-KINDLE is kept here with its cause and fix, and each attempt at a row that is
still missed, with what was changed and what it gave. Figures come from the block benches named beside them, run
by hand in plain ngspice at the stated corner, unless a sign-off run is named.

Oscillator
----------

Ring stuck at a DC point at fast, 1.0 V
   With the PMOS starving current equal to or above the NMOS one, the input PMOS of each stage had under 0.1 V of
   drive, so the stage gain fell below what a five-stage ring needs. The NMOS starving current is now about three
   times the PMOS one, from its own bias branch (VBN2).

Reference crawling at slow
   A native injector with its gate at VSS cut off once VBN reached about 0.1 V, and the loop then grew from
   picoamperes on 0.7 pF for about 100 us. A second stable state with the native resistor off sat at the same
   point. The start-up now injects into VBN through a stacked long PMOS until a mirror of VBP out-pulls a native
   sink (W 1, L 0.9), which also covers the second state. A single lvt PMOS injector leaked over 100 nA at fast, so
   it is a stacked L = 1 pair.

RUN pull-up far weaker than expected
   An lvt PMOS at L = 1 is about 38 times weaker than at L = 0.35 at slow. The pull-up is now a mirror of about
   10 nA.

Frequency over corners
   The first cut ran at 1.20 MHz at tt, 0.33 MHz at slow and 6.34 MHz at fast, 1.0 V (osc_block). The lvt PMOS
   current at L = 0.35 grows 3.8 times from 0.1 to 1.0 V of Vds, so the reference's PMOS mirror was off by about 2
   at both ends. Attempts, as tt / slow / fast in MHz:

   - resistor gate on VIN, L 12: 0.97 / no start / 3.91
   - resistor gate on VBN, L 6: 0.62 / stalled / 2.20
   - mirror stacked 16:1: 1.45 / 0.62 / 3.02
   - ring PMOS stack 4:1: 1.22 / 0.64 / 1.61, and 2:1: 1.38 / 0.71 / 1.84
   - separate VBN2 branch for the ring's NMOS: 1.57 / 0.92 / 2.91, with resistor L 2.9: 1.13 / 0.715 / 2.34
   - bias diode 7 um (kept): 1.14 / 0.73 / 2.40

   The kept version meets 0.7 MHz at slow and 2.5 MHz at fast with thin margins (3.7 % and 4.2 %). At slow, 0.35 V
   it runs at about 0.1 MHz, which meets "runs" but leaves the pump weak while VIN sags.

Clock generator
---------------

Dead time too short
   With the cross-coupled NOR pair fed straight from the opposite phase, the dead time was 2.0 % of the period at
   tt (clkgen_block). A two-inverter delay in each feedback path gives 3.6 % at tt and 5.7 % at slow. At fast,
   1.0 V it is 0.55 % with the first oscillator at 6.6 MHz, so it stays short of the 2 % budget at fast.

Clock generator at fast and low VIN
   At fast the gates' 0.35 um lvt PMOS leak 68 nA/um with their inputs at VIN, more than the NMOS sinks at 0.3 V of
   drive, so with the cell pulled to 0.34 V both phases stuck near 0.30 V (clkgen_block at ff, 70 C). A variant with
   every PMOS at L = 0.5 and the NMOS four times wider ran rail to rail there, and osc_startup then started at fast.
   The same variant left the pump short at slow, where pump_iv gave -201 nA at 2.0 V against +290 nA before, and at
   fast pump_iv still gave -481 nA at 2.0 V because the plate drivers' leakage holds VIN at 0.32 V. The variant was
   not kept. With both versions one phase stays low at 0.35 V at tt and slow (clkgen_block), so the clock generator
   does not yet run at the lowest VIN that the oscillator reaches.

Pump
----

Collapse at fast
   With every diode at L = 0.9, the native devices at 70 C and low source voltage conducted backwards at Vgs = 0
   (about 15 nA/um). The plates then moved the full 16 pF times VIN on every edge, VIN fell to 0.32 V and the output
   current was about -3.4 uA at 2.0 V (pump_block). Stages 1 to 3 are now 300/4, 500/2 and 600/2 um, stages 4 and 5
   are 100/0.9 um, and sizing/pump.py limits each stage's reverse charge at fast. This cost 35 nA at 2.8 V, tt.

Overlapping plates at slow
   The first driver's skew delayed the falling plate past the dead time, so the two phases' plates overlapped by
   about 29 ns at slow. Each turn-off race is now between devices of one type, so it holds at every corner.

Model bins
   The kit bins the native device by its total width, so w=200 nf=20 has no model. Native diodes are repeated
   100 um instances.

Current at 2.8 V
   The net current at 2.8 V is -140 nA at tt, -296 nA at slow and +40 nA at fast (pump_block, ideal clock at 1 MHz,
   0.7 MHz at slow), against the 50 nA row. The open-circuit voltage through the 2.0 V and 2.8 V points is 2.90 V at
   tt and 2.81 V at slow, against budgets of 3.2 V and 3.3 V. This is the shortfall that the architecture's budgets expected from a
   bottom-plate swing of VIN, and it is the input to the decision on a larger swing for the upper stages.

Driver leakage at fast
   At fast (ff, 70 C) the pfet_01v8_lvt has a threshold near 0.1 V and leaks about 68 nA per um at Vgs = 0
   (sizing/gmid.py table at L = 0.35). Each phase's 800 um pull-up, sized for 1 kohm at slow, then leaks about
   54 uA while its plate is low, which is more than the cell gives. VIN settles near 0.34 V, the ring stalls
   there, and the macro neither starts nor regulates at fast (osc_startup, cold_start_tr and regulation at fast,
   run by signoff sim). The tables give the same ratio at any length: a pull-up sized for 0.25 mA at 0.45 V at
   slow leaks 75, 52, 39 and 32 uA at fast for L of 0.35, 0.5, 0.7 and 1.0 um. A plain lvt pull-up can't meet both
   corners, so the fix needs a different driver, for example a pull-up whose off gate is driven above VIN or one
   whose strength follows the corner. This is open.

Detector
--------

Ramp-rate lag
   Each long PFET load stack holds about 2 pF of channel charge and settles in hundreds of microseconds at
   nanoamperes. This added 0.1 to 0.2 V of hysteresis at 1 V/ms and delays PG by several microseconds.

Hysteresis too large
   The first cut gave 0.39 to 0.45 V (pg_trip). Most of it was static, from the ratio of the two load stacks
   (149 against 85 devices) and the first stage's low gain. A pre-trip stack of 120 devices with its gates at VSS,
   switched in by one small PFET, and an input device of W 1.5 give 0.275 to 0.288 V.

Delay from trip to PG
   Below the trip both stacks behave as resistors, so node A lags VOUT and must be pulled down against a rising
   stack current. PG rises 3.3 to 4.2 us after the trip on a 0.1 V/us ramp, against a 2 us budget. Attempts:

   - a PFET mirror load from an NMOS diode on an 85-device stack: PG rose at 1.56 V, because the reference branch
     cannot conduct below about 1.5 V and the mirror turned off
   - a PFET diode over a 10-device stack as reference: PG never fell at 1.8 V, 27 nA at 2.8 V
   - the first attempt with a 150-device stack and a 4:1 mirror: PG still rose below 2.0 V
   - pre-trip gates at VSS with a switch at the bottom: 4.2 us, no change
   - second inverter PFET at L = 1: 3.9 us, not kept

   A saturated load with a keeper for low VOUT is the next step. The overshoot that the delay adds is bounded by
   the regulation bench at 1.0 V.

Static trip at fast
   In pg_powerup at fast, PG rises 7 us after VOUT settles at 2.0 V, although the 1 V/ms ramp of pg_trip puts the
   rising trip at 2.19 V. The lag of the load stacks raises the trip on a ramp, so the static trip at fast is
   below 2.0 V (sizing/detector.py estimates 2.07 V). The fix is the same as for the delay: a saturated load on
   node A that does not lag. This is open.

Cascode on the tap
   A cascode with its gate on the tap cut the lag, but PG went high near 1.2 V at fast because the cascode cannot
   conduct until VOUT is about 1.5 V. It was removed.

Low-VOUT margin at fast
   An 8 fF bootstrap capacitor on node A let PG reach 1.43 V at VOUT of about 1.3 V on a cold ramp at fast. The
   capacitor is 32 fF, which keeps PG at 7 mV.

Integration
-----------

PG latched high from a preset output
   Started with ``uic`` and VOUT preset to 1.8 V, the detector's inner nodes began at 0 V, PG latched at VOUT and
   the oscillator never ran. The benches that preset VOUT and the stage nodes now compute the operating point with
   the presets held, and the oscillator starts from it.

Timestep capped by the print step
   A print step of 5 ns capped ngspice's largest step, so 20 us of the macro took as long as its edges would allow
   at 5 ns everywhere. The long benches use 50 ns.

Loose tolerance
   With reltol 3e-3, 100 us of macro_pump ended with VOUT at 2.02 V instead of 1.93 V. The default tolerance is
   kept.

Timestep too small
   macro_pump at tt stopped at 60.09 us with "timestep too small" on the body node of one decoupling MOS
   capacitor. With gear integration and a 1 Tohm shunt on every node it stopped at 213 us instead, where VIN jumped
   to 5.9 V in one step around the cell's shunt diode, and with trapezoidal integration at 149.6 us on a clock
   generator inverter. The cell's exponential now continues as its tangent above voc + 0.2 V, which a physical run
   never reaches. With it, 3 ms of macro_pump ran through in 430 s with trapezoidal integration and in 733 s with
   gear and the shunt, so the sign-off uses trapezoidal integration. The failures moved with small
   changes of the step history, so the whole-macro benches sit close to the simulator's limits.

Boosted rail and VB-driven drivers, first pass
----------------------------------------------

Doubler drivers from VIN
   With the flying capacitors' plates driven by lvt inverters on VIN, an nfet_01v8_lvt at 0.45 V, ss, 0 C gives
   34 nA/um at L = 0.35 and 8.5 nA/um at L = 0.15, so a 20 pF plate needs about 1,500 um of pull-down, and the
   matching pull-up leaks 39 nA/um at ff, 70 C. The doubler's plates now have the same VB-driven output stage as the
   pump's VIN plates, behind their own level shifters and pre-drivers.

Level shifter against a VB latch
   A plain cross-coupled shifter with lvt inputs at VIN stuck at mid-rail at ss with VIN 0.39 V and VB 0.65 V, and a
   long latch (L = 4 or 8) that fixed the contention rose in 0.3 to 1 us or not at all. Each latch pull-up is now in
   series with a PMOS gated by the VIN-level input, which is off at VB = VIN and has only VB - VIN of drive at
   VB = 2 VIN. It switches at tt, ss, ff, sf and fs at VIN/VB of 0.45/0.45, 0.45/0.65, 0.45/0.85, 0.5/1.0 and
   0.95/1.9 V (scratch shifter deck), and still sticks at ss with 0.39/0.65 V, where the input inverter is too slow.

Standard-threshold pre-drivers
   A pfet_01v8 gives 16 nA/um at 0.65 V, ss, 0 C, against 401 nA/um at 0.85 V, and an nfet_01v8 at VB = VIN left the
   doubler's gates at mid-rail (VB held at 0.34 V with VIN at 0.5 V). The pre-drivers on VB are lvt devices. Their off
   PMOS are counted in the fast-corner leakage: about 1.1 uA a pump phase and 0.6 uA a doubler phase at ff, 70 C.

NMOS charge switches
   Cross-coupled NMOS charge switches from VIN get only VB - VIN of gate drive, and the doubler settled at VB = 0.61 V
   from cold at tt with the top nodes falling to 0.13 V. The charge switches are lvt PMOS driven from the
   pre-driver, with a gate drive of VIN whatever VB is.

Hold path
   A native diode from VIN (W 10, L 4) left VB at VIN - 0.14 V with nanoamperes of load, short of VIN - 0.1 V. An lvt
   switch gated by RDY fought the doubler below the ready level and held VB at VIN + 0.12 V. The switch is now gated
   by its own sense PMOS, which opens it about a PMOS threshold above VIN.

Ready chatter
   With the release of the ready check only 40 mV below its trip, the pump's load pulled VB under it at the 0, 0.5
   and 1.0 V points of pump_iv at tt, the plates parked every few periods, and those currents did not settle.

Ready check at ff
   At ff, 70 C an lvt PMOS at Vsg = 0 out-leaks an lvt NMOS at 0.35 V, so the check's inverters on VB held RDY high
   with VB below VIN. The pump then ran with its pull-ups on, VB fell to 0.39 V with VIN at 0.46 V, and pump_iv at
   fast gave -296 nA at 2.8 V. The inverters on VB now have the NMOS five times wider. The check trips at VB - VIN of
   0.30 V at tt, 0.38 V at ss, 0.22 V at ff and 0.05 V at fs, and not below 0.6 V at sf (scratch ramp of VB).

Doubler strength
   With 2 x 12.8 pF the doubler gave VB = 0.70 V at VIN = 0.43 V with the pump at 2.8 V (1.62 times VIN) at tt, and
   with 2 x 45 pF about 0.73 V at 0.425 V (1.71 times, boost scratch run at tt). pump_iv at slow with that doubler
   and the RDY-gated hold switch gave VB 0.776 V at VIN 0.467 V (1.66 times).

Measured figures of the committed version
   pump_iv through signoff sim at 0.5 V. At tt the 2.0 V point gives 1414 nA net (settled, the window before gave
   1418 nA) and the 2.8 V point 816 nA (812 nA before), with a gross current of 1109 nA, an open-circuit voltage of
   4.55 V through 1.58 Mohm, VB 0.723 V at VIN 0.425 V (1.70 times) and 34.6 uA from the cell at 0.94 MHz. The run
   took 575 s. At slow the 2.0 V and 2.8 V currents do not settle (535 and 141 nA in the window before the last,
   with VB 0.77 and 0.79 V at VIN 0.469 V and 17 to 18 uA from the cell), because the ready check, which trips at
   VB - VIN of 0.38 V at ss, releases under the pump's load and the plates park every few periods; the clock counted
   on PH1 reads 0.36 and 0.51 MHz. The run took 391 s. At fast the 2.0 V point gives 114 nA and the 2.8 V point does
   not settle (-10 nA before), with VIN 0.374 V, VB 0.55 V and 43.6 uA from the cell. The run took 647 s.

   boost at tt in plain ngspice (light ramped over 20 us, pump at 2.8 V): VB 0.724 V at VIN 0.426 V (1.70 times),
   ready 14.9 us from cold, VB 0.499 V after a 200 us pause with PG high (VIN 0.499 V), highest VB at 1.0 V
   0.998 V (the macro draws the whole cell current there and VIN sits at 0.47 V), and VB down to 0.138 V below VIN
   on the ramp before the doubler's first edge. The run took about 150 s.

Open: leakage at fast
   The doubler's 300 um lvt charge switches sit at Vsg near 0 while off and leak about 20 uA at ff, 70 C
   (sizing/boost.py), and the pump's 600 um VIN pull-ups would leak 41 uA if their gates were ever below VB. The
   cell gives 43.6 uA at fast with VIN at 0.374 V. A split charge switch (60 um lvt PMOS for the start from VB =
   VIN, 300 um lvt NMOS driven from gate1 for VB - VIN of drive) was tried in a scratch run at ff and still drew
   43 uA with the ready check chattering, and at ss the hold switch it was paired with (W 2, L 1) left VB at 0.40 V
   with VIN at 0.5 V 80 us after the light came on. It was not kept.

Open: hold path against the doubler
   Three hold paths were tried: a native diode (VIN - 0.14 V), an lvt switch gated by RDY (fights the doubler below
   the ready level, and with a 10 ns light step VB lags VIN for 30 us while the reservoir charges), and an lvt
   switch opened by a sense PMOS about a threshold above VIN (kept; VB lags VIN by 0.14 V on a 20 us light ramp
   and drains back to VIN within about 100 us of a pause). The doubler's plate pull-ups, gated from VB, conduct
   whenever VB is below VIN at ff, so the hold path decides whether the doubler starts. A gate rail at the higher
   of VIN and VB for those pull-ups is the next step.

Open: ready check over corners
   The check trips at VB - VIN of 0.30 V at tt, 0.38 V at ss, 0.22 V at ff, 0.05 V at fs and above 0.6 V at sf,
   because it rests on an lvt PMOS threshold against a native sink. Its release lies under the loaded VB - VIN at
   slow, so the plates chatter there. A trip set by a ratio of two like devices would hold over corners.

Gated input current
   iin_gated (signoff sim, 0.5 V) gives 0.679 uA at tt (an 18 s run), 0.142 uA at slow and 27.9 uA at fast. At
   fast the doubler is parked with both plates low, VB has drained to VIN, and the 400 um lvt pull-ups of the flying
   plates sit at Vsg = 0 and leak about 27 uA (sizing/boost.py gives 68 nA/um). Parking them high instead would put
   the charge switches at Vsg = 0, about 20 uA. This is the same fault as the first cut's plate drivers, now in the
   doubler, and the gate rail at the higher of VIN and VB is again the fix to try.

Not measured
   The clock generator and oscillator at 0.35 V at sf and fs, the dead time, the boost
   bench at slow and fast and the stretch start at 0.44 V were not run on this version.

Boosted rail and VB-driven drivers, second pass
-----------------------------------------------

Doubler parked high
   The doubler's phases are now NANDs of the squared clock with RUN, so both plates park high when the
   clock stops. iin_gated at fast (signoff sim, 0.5 V) fell from 27.9 uA to 8.8 uA. A transient listing of
   drain currents at the end of that run put the rest in the PMOS that a parked-high plate leaves off at
   Vsg = 0 on VB: 1.14 uA in each doubler gate pull-up (32 um), 0.69 uA in each pump gate pull-up (20 um),
   0.22 uA in each doubler pre-driver (3 um), 0.20 uA in each pump VB-plate gate pull-up (4 um), and
   0.22 uA in each of the four VIN input inverters of the level shifters. VB itself sat at 0.45 V with
   VIN at 0.48 V, fed through the charge and output switches.

Long off PMOS
   At ff, 70 C and 0.45 V across it, an lvt PMOS at Vsg = 0 leaks 92 nA/um at L = 0.35, 16 nA/um at
   L = 0.5 and 1.9 nA/um at L = 1, while its drive at ss, 0 C and Vsg = 0.45 V falls from 0.30 to 0.079
   and 0.015 uA/um. The PMOS that are off while parked are now 0.5 um long and 1.5 times wider: gate
   pull-ups 48 um (doubler) and 30 um (pump), pump VB-plate gate pull-ups 6 um, pre-drivers 4 um
   (doubler) and 1.5 um (pump), and the VIN input inverters 4 um. iin_gated gives 0.297 uA at tt,
   0.140 uA at slow and 4.11 uA at fast.

Ready check held until VB nears VIN
   The hysteresis branch is now a long PMOS (0.42/4) with its gate at VSS, switched in once ready, and an
   lvt NMOS on RUNB clears the check while the clock is stopped. Ramping VB from 0.47 V to 1.0 V and back
   with VIN at 0.47 V (scratch clock generator deck), the check trips at VB - VIN of 0.31 V at tt, 0.38 V
   at ss, 0.25 V at ff and 0.08 V at fs, and releases at 0.015, 0.021, 0.108 and -0.02 V. At sf it still
   does not trip below 0.53 V. A loaded VB no longer releases it at slow; pump_iv at slow shows no parked
   gaps in the clock at 2.0 V.

Charge switch width
   A 120 um charge switch charged the top node by only 0.12 V in 0.8 us at ss, 0 C (about 7 uA into
   45 pF, 0.06 uA/um at Vsg = VIN and 0.2 V across it). In a 40 us scratch run of pump_iv's 2.0 V point
   VB was 0.639 V with 120 um, 0.673 V with 200 um and 0.693 V with 300 um at ss (VIN 0.45 V), and
   0.578, 0.574 and 0.561 V at ff (VIN 0.37 V). The 300 um switch was kept. An extra 200 um lvt NMOS
   charge switch driven from the plate gate changed nothing at ss, where body effect leaves it below
   threshold. A coupling capacitor (0.65 pF) on the charge switch's gate with a PMOS clamp to VB did not
   give a negative gate: the node swings down by VB from VB and lands near 0 V, so it was removed.

Charge-switch gate
   The charge switch is driven by a NAND on VB of the first pre-driver and the plate gate, so it opens
   before the plate rises and closes only after the output switch has opened. It made no measurable
   difference to VB at ss or ff in the scratch runs, and was kept for the break-before-make.

Phase widths
   At ss, 0 C and VIN 0.47 V, the minimum inverter ahead of each output buffer took 0.22 us to fall, and
   each phase was high for only 0.15 to 0.18 us of a 1.55 us period (scratch clock generator deck). With
   a 4/3 um inverter there, the phases are 0.45 to 0.51 us wide at ss and 0.33 to 0.35 us of 0.99 us at
   tt. The doubler's phases now come straight from the squared clock, about half a period each, because
   each flying capacitor has its own switches and needs no dead time.

Measured figures of the second pass
   pump_iv through signoff sim at 0.5 V:

   ========  ==========  ==========  ======  ======  =========  =====  ========
   corner    point       net (nA)    VIN     VB      cell (uA)  MHz    settled
   ========  ==========  ==========  ======  ======  =========  =====  ========
   tt        2.0 V       1705        0.387   0.618   43.1       0.76   yes
   tt        2.8 V       950         0.418   0.716   36.7       0.91   yes
   slow      2.0 V       1055        0.448   0.726   27.1       0.50   no (944 before)
   slow      2.8 V       487         0.458   0.781   23.1       0.55   yes (481 before)
   fast      2.8 V       67          0.384   0.588   42.1       0.63   no (73 before)
   ========  ==========  ==========  ======  ======  =========  =====  ========

   At tt the gross current at 2.8 V is 1242 nA and the open-circuit voltage 4.30 V through 1.21 Mohm;
   VB/VIN is 1.71 at 2.8 V and 1.60 at 2.0 V, where the wider phases draw more from the cell and VIN
   falls to 0.387 V. At slow the gross current at 2.8 V is 778 nA, and no open-circuit voltage is given
   because the 2.0 V point did not settle. At fast the gross current at 2.8 V is 362 nA. The runs took
   about 7 min (slow) and 12 min (fast). At slow the 2.0 V current is still moving after 160 us without any parked gap in the clock (VB - VIN
   wanders between 0.24 and 0.32 V), so a longer run is needed there. At fast the 0.0 to 2.0 V points
   have too few clock edges: the pump is parked much of the time, and at 2.8 V the clock shows gaps of
   2.8 us. VB/VIN is 1.71 at slow, 2.8 V.

   boost in plain ngspice (tt and ff, 70 C): at tt VB is 0.718 V at VIN 0.418 V (1.72 times), ready after
   14.5 us, VB 0.585 V after the 200 us pause (VIN 0.500 V), VB down to 0.142 V below VIN before the
   doubler's first edge, and a highest VB of 1.225 V at 1.0 V. At fast VB is 0.583 V at VIN 0.377 V
   (1.55 times), 0.058 V below VIN at worst before the first edge, VB 0.487 V after the pause (VIN
   0.493 V), and 1.207 V at most at 1.0 V. The ready time reads 0.01 us at fast because RDY crosses half
   of a near-zero VB at power-up; RDY itself stays low for the first 100 us.

Open: the doubler at fast
   With the pump parked, the doubler at ff, 70 C holds VB only about 0.2 V above VIN (VIN 0.37 V and
   43 uA from the cell), below the ready trip of 0.25 V, so in the boost bench at fast the pump stays
   parked for the first 100 us and after the pause runs only in bursts. Drain-current averages at the
   2.0 V point put about 20 uA into VB through the output switches at fast against 6.5 uA at slow. The
   300 um charge switches leak about 28 uA at Vsg near 0 while boosted (92 nA/um), which a narrower
   switch cannot cure without losing slow. A charge-switch gate that swings below VSS while on, from a
   supply that is not VB, is the next step, so that the switch can be about 30 um.

Not measured in the second pass
   The clock generator and oscillator at 0.35 V at sf and fs, the boost bench at slow, the dead time of
   the new phase buffers at ff, and cold_start_tr, osc_startup and reg_restart were not run.

Oscillator start after the second pass
   osc_startup through signoff sim: at fast the clock starts at 0.5 V (0.246 MHz on PH1, where the pump
   runs in bursts) and at 0.44 V, 0 C. At slow it starts at 0.5 V (0.48 MHz against 0.31 MHz before) and
   does not count ten PH1 edges at 0.44 V, 0 C, where the unloaded VB stays under the ready trip of
   0.38 V above VIN and the pump stays parked. The version before this pass missed that row in the same
   way.

Boosted rail, third pass
------------------------

Figures in this section come from ``signoff sim signoff/light_kindle.toml BENCH --corner C`` unless a scratch
deck is named. Scratch decks are copies of the decks that sign-off writes, run in their own folder with the kit's
``.spiceinit`` beside them.

Scratch runs without the kit's compatibility mode
   Without ``set ngbehavior=hsa`` ngspice takes W of a device with nf fingers as the width of one finger, so
   every multi-finger device is nf times too wide. A scratch copy of pump_iv's 2.8 V point at fast gave about
   340 nA that way (mean of its 20 us windows) against about 280 nA with the kit's ``.spiceinit``, which
   repeats the sign-off deck's own run window for window. Scratch decks now carry that file.

Charge switch with a boosted gate (dropped)
   At ff, 70 C an lvt PMOS of 0.35 um leaks 68 nA/um at Vsg = 0, and its drive at ss, 0 C and Vsg = 0.45 V is
   only 3.3 times that (8.9 times at L = 1.5 um, with 25 times less drive). An lvt NMOS with its source at VIN
   leaks 0.002 nA/um at Vgs = 0 and carries 180 nA/um at ss with 0.6 V of gate drive (gm/ID sweeps of
   sizing/gmid.py at 0.25 V of drain voltage). The charge switches were made 200/0.5 um lvt NMOS with their
   gates on a cross-coupled booster: a 4 pF MIM kicked by a VB inverter from the break-before-make NAND, a
   20/0.35 um precharge NMOS from VIN gated by the other phase's boosted node, and a diode from VIN for the
   first edges. With 2 x 45 pF boost gave VB/VIN of 1.696 at tt, 1.703 at slow and 1.53 at fast, against
   1.706, 1.684 and 1.51 with the PMOS switches, and the whole-macro sign-off run then missed osc_start at
   slow. There the cell ramps over 100 us, VB stays near VIN, and a kick of 0.85 VB, about
   0.38 V, is below the threshold of the precharge NMOS, so the boosted nodes rested near 0.25 V with VIN at
   0.47 V and the doubler never boosted. A native start diode moved the start to about 85 us, and a 60/0.5 um
   PMOS start switch beside it changed nothing, because a start path needs the full 300 um to recharge 51 pF
   in a phase (scratch osc_startup deck at slow). The PMOS charge switches were restored. A gate booster
   that starts at VB = VIN needs a kick from a node that swings more than VIN, which the doubler does not
   have until it runs.

Static gates in the clock generator
   RUNB sat at 0.22 to 0.28 V at fast with RUN high (scratch boost deck). The inverter's 2 um lvt PMOS at Vsg = 0 leaks about what
   its 1 um lvt NMOS sinks at VIN = 0.38 V, so the ready clear was half on and released the ready check every
   few periods. RUNB, HOLDV and PARK now come from gates whose PMOS are 1/0.5 um (13 nA/um off at fast), and
   RUNB rests at 0.01 V.

Ready hold
   DC sweeps of the ready check alone (VB from VIN up, VIN 0.42, 0.45 and 0.38 V at tt, ss and ff):

   =========================  ================  ===================  ================================
   hold PMOS, clear NMOS      trip above VIN    release above VIN    clear wins below, above VIN
   =========================  ================  ===================  ================================
   0.42/4, 1/0.35 (before)    0.30, 0.36, 0.25  0.056, 0.068, 0.120  0.17, 0.22, 0.19
   0.42/2, 4/0.35             0.30, 0.36, 0.25  0.012, 0.038, 0.054  0.28, 0.33, 0.26
   0.42/1, 4/0.35             0.30, 0.36, 0.25  0.000, 0.016, 0.000  0.22, 0.28, 0.19
   =========================  ================  ===================  ================================

   The kept hold is 0.42/1 um. The clear became a stack of two 8/0.35 um NMOS, one on RUNB and one on
   HOLDB, when HOLD stopped clearing the check (Test sequence, below), which is as strong as the single
   4 um clear. The release is read where RDYS falls under 0.5 VB. The first VB inverter switches near 0.8 VB at ff, where
   the release of the 0.42/2 hold lies 0.116 V above VIN, inside the dips of VB under the pump's load. Above
   the last column a stopped clock no longer clears the check, so the pump restarts at once on a VB that is
   still more than 0.19 V above VIN. The previous clear lost from 0.17 V above VIN, so a stopped clock never
   cleared a healthy check before either.

Flying capacitance
   The flying capacitors are 2 x 51 pF (160 um squares, bottom-plate parasitic 0.41 pF each) against
   2 x 45 pF, which lowers the doubler's output resistance by 12 %.

VB-plate pull-ups
   The pump's two VB-plate pull-ups (60/0.35 um lvt PMOS) are off at Vsg = 0 half of each period and leak
   about 4 uA from VB at fast, which is as much as the deficit that made VB sag under the pump at fast until
   the ready check released. They are now 90/0.5 um (about 1.2 uA), drawn in layout/kindle_pump.py's size
   table. In a scratch copy of pump_iv's 2.8 V point at fast, with the boosted charge switches of the dropped
   step, the net current rose from about 280 to about 360 nA (mean of the 20 us windows over 240 us).

Measured figures of the third pass
   pump_iv at 0.5 V on the extracted pump (``signoff run signoff/light_kindle.toml`` at the integration
   commit; the short deck on kindle_pump.toml gave the same 2.0 and 2.8 V figures):

   ========  ==========  ============================  ======  ======  =========  =====
   corner    point       net (nA)                      VIN     VB      cell (uA)  MHz
   ========  ==========  ============================  ======  ======  =========  =====
   tt        2.0 V       1673 (1672 before)            0.382   0.623   43.9       0.74
   tt        2.8 V       880 (879 before)              0.414   0.718   37.7       0.89
   slow      2.0 V       928 (971 before)              0.446   0.723   27.8       0.49
   slow      2.8 V       450 (448 before)              0.456   0.778   23.7       0.54
   fast      2.0 V       not settled (39 before)       0.388   0.534   41.3       0.44
   fast      2.8 V       not settled (35 before)       0.383   0.557   42.4       0.77
   ========  ==========  ============================  ======  ======  =========  =====

   The open-circuit voltage is 4.14 V through 1.14 Mohm at tt and 4.34 V through 2.06 Mohm at slow. boost
   gives VB/VIN of 1.734 at tt, 1.693 at slow and 1.47 at fast. osc_startup starts at 0.73, 0.47 and
   0.44 MHz at tt, slow and fast (0.28 MHz at fast before). The trip-to-PG delay in regulation at 1.0 V is
   4.27, 3.93 and 17.98 us.

Presets of pump_iv
   The stage nodes were preset on a straight line from VIN to the held output. The settled profile has the
   boosted stages 9 to 12 taking steps about 1.6 times larger, with node 12 about 0.1 V above the output
   (2.93 V at 2.8 V, fast), so charge had to move up the whole chain and the 2.0 V point at slow was still
   moving after 240 us. The presets now follow that profile, and the 2.0 V point at slow settles within the
   bench's bound (928 nA against 971 nA in the window before the last, 4.4 %).

Open: the pump at fast
   At 0.5 V and fast the cell gives 41 to 42 uA at 0.38 to 0.39 V, and VB sits only 0.15 to 0.17 V above
   VIN while the pump runs. VB dips under the ready release, the plates park in bursts, and the two-window
   check fails the 2.0 and 2.8 V points. The doubler's 300 um lvt PMOS charge switches leak about 20 uA
   while boosted (sizing/boost.py). With the boosted NMOS switches of the dropped step the same points gave
   579 and 357 nA in the window before the last, with 20 us window means between 280 and 440 nA at 2.8 V,
   still unsettled because 45 of 275 periods carried a parked gap. That switch is the step to take again,
   with a start path that works at VB = VIN at slow. A ring whose frequency at ff is held near its tt value
   (it runs at 1.86 MHz there, twice its tt rate) would cut the cell current at fast and lift slow toward
   the 0.7 MHz budget.

Attempts at charge_2v0, charge_2v8 and pump_charge_2v8 at fast
   1. First pass of the boosted rail (VB-driven drivers, doubler with PMOS charge switches, ready check on an
      lvt PMOS): -296 nA at 2.8 V with the check holding RDY high while VB sat below VIN.
   2. Second pass (plates parked high, long off PMOS, ready held until VB nears VIN): 23 nA at 2.8 V and
      126 nA at 2.0 V in the window before the last, with the pump parked in bursts.
   3. This pass, first with the boosted NMOS charge switches (579 and 357 nA before the last window, not
      settled, and osc_start lost at slow), then with the PMOS switches back and the other changes kept
      (long PMOS in the clock generator's static gates, stronger ready hold, 2 x 51 pF, VB-plate pull-ups of
      0.5 um): 39 and 35 nA before the last window, not settled.
   4. Fourth pass, cross-coupled native charge switches with both plates low in the dead time (dropped):
      -33 nA at 2.0 V (settled) and 4 nA before the last window at 2.8 V, not settled.
   5. Fifth pass, native charge switches with a boosted gate and native precharge: 573 and 347 nA, settled
      (578 and 348 nA in the window before the last). Met.

   charge_2v0 at slow is met in this pass (928 nA, settled), with the presets above.

Attempts at boost_vb_ratio at slow
   1. 2 x 12.8 pF flying capacitors: 1.62 at tt with the pump at 2.8 V.
   2. 2 x 45 pF: 1.706 at tt and 1.684 at slow (boost, second pass).
   3. 2 x 51 pF: 1.734 at tt and 1.693 at slow with the PMOS charge switches, and 1.732 at slow with the
      boosted NMOS switches that were dropped for the start at slow.
   4. Cross-coupled native charge switches (fourth pass): 1.723 at tt and 1.715 at slow, met, but dropped for
      the cold start at slow (631 us against 215 us) and the weaker pump at tt.
   5. Native charge switches with a boosted gate (fifth pass): 1.733 at tt and 1.743 at slow. Met.

Attempts at cold_start_transistors and reg_restart at fast (0.5 V)
   Both follow the pump's net current at fast near 2.0 to 2.3 V, so the attempts on the charge rows above are
   theirs too:

   1. Second pass: cold_start_tr did not reach 2.0 V within the bench's 60-minute time-out, and regulation's
      PG never rose at 0.5 V.
   2. Third pass: cold_start_tr again reached its time-out with VOUT at 0.82 V; in regulation PG never rises
      in the 1 ms bound (VIN 0.384 V, 42 uA from the cell).
   3. Fourth pass (native switches, dropped): cold_start_tr ran to its 3 ms bound with VOUT at 0.86 V; PG never
      rises in regulation (VIN 0.380 V, 42.8 uA).
   4. Fifth pass (native switches with a boosted gate): cold_start_tr reaches 2.0 V in 550 us at fast.

Boosted rail, fourth pass: cross-coupled native charge switches (dropped)
-------------------------------------------------------------------------

The doubler's 300/0.35 um lvt PMOS charge switches were replaced by native NMOS (nfet_05v0_nvt, L 0.9 um)
from VIN with their gates on the partner's top plate, as in a cross-coupled doubler. At ff, 70 C such a switch
leaks 12 nA/um with its gate at VIN against 68 nA/um for the lvt PMOS at Vsg = 0, and at ss, 0 C it carries
0.74 uA/um at 0.3 V of gate drive (gm/ID tables of sizing/gmid.py at 0.45 V source-body and 0.25 V drain,
printed by a section of sizing/boost.py that left with the dropped change). Figures are from ``signoff sim
signoff/light_kindle.toml boost osc_startup`` in a work tree of each variant, and from one whole ``make signoff``
of the 20 um variant; scratch decks are named.

Doubler phases with both plates high
   With the doubler's phases still taken from the squared clock, a scratch copy of boost at fast showed both
   flying plates above half VIN for 30 % of the time from 60 to 80 us and never both low. In each such interval
   both cross-coupled switches conduct and both output switches are on, so the tops fell from 0.64 to 0.52 V
   and VB from 0.655 to 0.606 V. The phases were then taken from the non-overlapping P1 and P2 gated by RUN,
   which keeps both plates low in the dead time and both high only while parked.

   ============  ===============================  ==============================  ======================
   native W      VB/VIN tt, slow, fast (squared)  VB/VIN tt, slow, fast (P1, P2)  osc_startup fast 0.5 V
   ============  ===============================  ==============================  ======================
   20 um         1.700, 1.711, 1.457              1.723, 1.715, 1.508             starts, 0.505 MHz
   40 um         1.715, 1.715, not settled        1.730, 1.719, 1.450             plates stay parked
   80 um         1.726, 1.711, 1.385              1.735, 1.719, 1.436             plates stay parked
   ============  ===============================  ==============================  ======================

VB at fast
   In a scratch copy of boost at fast (20 um, P1 and P2 phases, mean over 40 to 60 us) the doubler delivers
   11.6 uA into VB, of which the pump takes 7.4 uA, the clock generator 0.2 uA and the doubler's own drivers,
   limiter and hold path about 4 uA, while the cell gives 49.6 uA at VIN 0.383 V. RDY toggles about every 2 us:
   with the plates running VB falls from 0.67 V to 0.45 to 0.47 V, the ready check releases, and parked VB
   recovers in about 1.8 us. Flying capacitors of 2 x 103 pF (226 um squares, 80 um native), with and without
   the doubler's plate and gate drivers doubled, gave VB/VIN of 1.39 and 1.38 at fast and the plates stayed
   parked in osc_startup, because VIN fell to 0.37 V under the larger cell current.

Whole sign-off run of the 20 um variant
   ``make signoff`` (light_kindle and kindle_pump side by side, 62 minutes) met boost_vb_ratio at tt and
   slow (1.723 and 1.715) and failed no row beyond the pending list (its report.json), but the pump is weaker wherever VB is loaded:
   pump_iv gave 1568 and 834 nA at tt (1673 and 880 nA with the PMOS switches) and 1016 and 428 nA at slow
   (928 and 450 nA), -33 nA (settled) and not settled (4 nA before) at fast, and cold_start_tr took 631 us at
   slow against 215 us, with 181 us at tt and 0.86 V after 3 ms at fast. The cross-coupled gate drive is
   VB - VIN, so when the pump pulls VB down at a low output the switches weaken with it, where the PMOS
   kept VIN of gate drive. A three times slower cold start at slow is not worth 0.022 of VB/VIN, so the PMOS
   switches and the squared-clock phases stay. A switch whose gate drive does not fall with VB (the boosted
   gate of the third pass, with a start path) remains the step to take, together with a lower cell current
   at fast.

Boosted rail, fifth pass: native charge switches with a boosted gate
--------------------------------------------------------------------

The doubler's charge switches are now native NMOS (nfet_05v0_nvt, W 40, L 0.9) from VIN, each with its gate on
a 2 pF MIM booster. A VB inverter driven from the charge-switch timing kicks the booster from VIN to about
VIN + 0.9 VB while the flying plate is low, and the partner's kick returns it to VIN through a native precharge
device (W 4, L 0.9). A native diode (W 1, L 2) from VIN brings both boosters up from cold. Figures are from
``signoff sim signoff/light_kindle.toml BENCH --corner C`` in the work tree of this change, unless the whole
sign-off run is named.

Why this start works
   The boosted NMOS switch of the third pass had lvt precharge devices. At slow with VB still at VIN the
   partner's kick of about 0.38 V was under their threshold, the boosters rested near 0.25 V and the doubler
   never boosted. A native precharge device conducts with that kick, so the booster is back at VIN in each
   phase from the first edges. At ss, 0 C the switch gives about 170 uA with a kick of 0.9 VIN from cold and
   about 900 uA at 0.9 VB with VB at 0.8 V, and it leaks about 0.46 uA at ff, 70 C with its gate at VIN
   (sizing/boost.py). The PMOS switches it replaces leaked about 20 uA there at Vsg = 0 whenever the top
   plate was boosted, and their gate drive was VIN, which sags at fast.

Figures
   ===================================  =============  =============  ===========================
   figure                               tt             slow           fast
   ===================================  =============  =============  ===========================
   pump_iv net at 2.0 / 2.8 V (nA)      1675 / 864     986 / 515      573 / 347
   the window before (nA)               1678 / 856     1034 / 511     578 / 348
   VIN at 2.0 / 2.8 V (V)               0.381 / 0.413  0.443 / 0.454  0.374 / 0.377
   VB at 2.0 / 2.8 V (V)                0.626 / 0.717  0.752 / 0.797  0.546 / 0.559
   cell current at 2.0 / 2.8 V (uA)     43.9 / 37.8    28.8 / 24.8    43.4 / 43.3
   boost VB/VIN, 0.5 V                  1.733          1.743          not settled
   osc_startup, 0.5 V (MHz)             0.73           0.46           0.62
   cold_start_tr t_2v0 (us)             see below      see below      550
   ===================================  =============  =============  ===========================

   The third pass gave 1673 / 880, 928 / 450 and unsettled currents (39 / 35 nA in the window before) at
   tt, slow and fast, VB/VIN of 1.734, 1.693 and 1.47, and a fast cold start that did not reach 2.0 V within
   the bench's time-out. At fast the boost bench, whose stage presets are a straight line rather than the
   settled profile, still shows VB between 0.46 and 0.70 V with the ready check toggling (cell 43.4 uA at
   0.376 V), so its VB is not settled there. boost_vb_ratio is held at tt and slow only.

Detector, second cut
--------------------

The second cut reads the divider at 3/7 with a ten-device input stack (W 0.6, L 20 each, W/L 1/333) behind a
cascode gated by VOUT. The load is the sixty-device stack with its gates at VSS, reaching node A through a W 4, L
10 cascode, with a weak clamp that takes the load current while the input is off. With PG high a second W 4, L
18 device beside the cascode steers 0.36 of the load to VSS, which gives the hysteresis. The MIM pair (48 um and
54.13 um squares) sets the tap on every ramp; the seven diodes only define it over minutes. Figures below are from
``signoff sim signoff/light_kindle.toml BENCH --corner C`` unless plain ngspice is named, with the corners' MIM
corners (slow uses high capacitance, fast low).

Corner spread of the trip
   The first cut's 1/3 tap put its input in weak inversion, where the corners move the trip by 0.54 V. Tables of
   the input against a constant load showed 0.38 V at 0.4 and 0.33 V at 3/7 with the input near 10 nA at W/L
   1/240 to 1/400, because moderate inversion adds a positive temperature term to the threshold's negative one.
   The load stack's current hardly changes with the corner. The kept design spreads the static rising trip over
   0.34 V (2.30 V at fast to 2.64 V at slow).

Mirror load from a stack reference (dropped)
   A stack into an NMOS diode, an NMOS mirror, a PMOS diode and short PMOS loads at A kept A fast and met the
   static rows in DC sweeps (2.53, 2.66 and 2.31 V at tt, slow and fast, 15 to 17 nA at 2.8 V). The 220-device
   reference stack holds about 4 pF of channel charge, so on a 1 V/ms ramp its current fell to almost nothing and
   PG rose before 2.0 V at all three corners. A MIM from VOUT to the reference node that stood in for the missing
   charge held the 1 V/ms and 1 V/us ramps but over-corrected a 0.02 V/us ramp, on which PG did not rise up to
   3.0 V at tt and slow.

PMOS load gated by the tap (dropped)
   A short PMOS stack with its gate at the tap has no lag, but below about 1.3 V it loses to the input's lower
   threshold, and PG rose at 0.97 V at fast in a DC sweep (DR1 again). A keeper switched off by a crude
   low-output stage could not be given enough margin between the two.

Cascoded stack load (kept)
   The stack's channel charge is what delayed the first cut's node A. The cascode holds the stack's foot S near
   one threshold whatever A does, so the charge no longer moves, and the stack still beats the input at every
   output below the trip. With the clamp's gate on the 1/7 node, S sat 0.4 V higher before the trip and A had to
   drag it down: the detector-only ramp at 0.02 V/us read PG 12 us after the static trip. With the clamp's gate at
   VSS and L 20 the clamp is weak enough not to drain S after a 1 V/us ramp, which had raised PG at fast in
   pg_powerup while the stack was still lagging.

Hysteresis that relaxed (fixed)
   Shorting three devices of the input stack with PG high gave 0.21 to 0.25 V, but it changed the input's gate
   charge and kicked the tap. At fast the diodes leak enough to undo the kick within the sweep, so halving the
   ramp moved the falling trip by 12 mV. Steering part of the load at S leaves the tap alone. With steering
   devices of W 0.42, L 1 and 1.6 the falling trip's mismatch was 60 mV sigma and one fast sample never fell, so
   the cascode and the steering device are now 40 and 72 um2.

Capacitive against diode ratio
   The input's gate charge is 5 to 8 % of the bottom MIM and varies with the corner, so the MIM ratio moved from
   0.4295 at fast to 0.440 at slow with 28 um plates, and the diodes pull the tap toward 3/7 at fast only. With the
   plates at 48 and 54.13 um the ratio is 3/7 at fast and 0.5 % and 0.8 % high at tt and slow; there the diodes
   carry femtoamperes, and a DC trip lies that much higher (DC sweep of a replica in the regulation deck: 2.307 V
   at fast against 2.2995 V from pg_trip). The input cascode keeps A's swing off the tap as well.

pg_trip
   The output reaches 1.95 V at 1 V/ms and then crosses both trips at 5 V/s up to 2.85 V and back (0.36 s of
   slow ramp, about 45 s for a corner with its 30 samples). At 10 V/s the falling trip at tt still moved 6 mV when
   the rate was halved. Halving 5 V/s was checked on the decks that sign-off writes, with ``for r in 5 2.5; do sed
   "s/rate=5 /rate=$r /" run.sp > run_$r.sp; ngspice -b run_$r.sp; done`` in a copy of
   build/signoff/light_kindle.sim.pg_trip/spec/pg_trip/CORNER:

   ======  =================  =================  ==================  ==================
   Corner  rise_v at 5 V/s    rise_v at 2.5 V/s  fall_v at 5 V/s     fall_v at 2.5 V/s
   ======  =================  =================  ==================  ==================
   tt      2.4982             2.4959             2.2985              2.2995
   slow    2.6348             2.6347             2.4439              2.4448
   fast    2.2990             2.2989             2.0854              2.0859
   ======  =================  =================  ==================  ==================

   No trip moves by more than 2.4 mV.

Early PG after a fast clear
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In test_sequence at slow the detector raised PG at VOUT of about 1.1 V on the restart after CLEAR, far below
its static rising trip of 2.635 V, and the count ended early. The same happens after any fall of VOUT to near
0 V within a few microseconds: from CLEAR, from switching in the on-die load, or from a heavy load on the
storage capacitor. The detector rows then all started from 0 V, so none of them saw it.

Two benches now keep the case. pg_clear drives the detector, with its top-level loads (the oscillator's stop
gate with the ring parked by HOLD, kindle_pgrx on VDD_TEST, 30 fF on PG and 10 fF on PG_LV), from a source
through 10 kohm onto 100 pF. VOUT rises to 2.8 V in 200 us, rests there for 100 us with PG high, falls to
0 V in 2 us, rests for 20 us and rises again at 10 V/ms (5 V/ms at fast, where a 10 V/ms rise trips early
from cold too and the die's own pump is far slower). A second detector repeats the history with its
restart at half the rate. The figure is VOUT where PG first stands above both half of VOUT and 0.3 V after
the fall, so charge left on PG counts. dump_restart runs the whole macro at slow from a preset below the
falling trip, lets it regulate into 100 pF and 10 Mohm, and empties VOUT through 1 kohm for 2 us at 110 us.
Its figure is the same reading after the dump. The rows pg_clear, pg_clear_half, pg_clear_fast and
pg_clear_half_fast hold the first to the rising trip's 2.1 to 2.8 V, and dump_restart_pg holds the second to
2.0 V at least.

Cause
   The waveforms of A, B, C, S, X and TAP at slow (the first pg_clear deck that sign-off wrote, clearing
   from 2.8 V, run in plain ngspice with every node saved) show what the fall leaves behind.
   Before the clear A sits at 0.09 V, B and PG at VOUT and C at 0 V. As the tap falls with VOUT, the input
   stack's channel charge pulls X, and A through the input cascode, below VSS. Once the input cascode turns
   off near VOUT = 0.6 V, xp2's gate carries A on down to -0.55 V, where the drain junction holds it, and C is
   dragged to -0.40 V. PG follows VOUT through xp4 until xp4 turns off near 0.6 V and is then left 0.48 V
   above VOUT, draining only through xp4's drain junction, so it still reads 0.36 V after the 25 us rest. On
   the restart A starts at -0.41 V, so xp2 conducts from VOUT near 0.6 V, while the load's cascode, whose
   gate is at VSS, conducts only near 1.1 V. B rises with VOUT, C stays low, and PG follows VOUT from 0.9 V
   to 1.1 V until A climbs past xn2's threshold. At tt and fast A gets there near VOUT = 0.8 and 0.5 V,
   before xp4 can lift PG, so only the left-over 0.44 to 0.47 V shows. With 10 pF added on X the same run
   kept A at 0.08 V down to VOUT = 0.55 V, so the input's charge gives the first part of the drop and xp2's
   gate the rest.

Fix
   A reset made from held charge puts every stage back in its below-trip state after a large fall. An NMOS
   follower charges K to one threshold below the highest VOUT, and a 10 um MIM square holds it once VOUT
   drops. When VOUT falls a PMOS threshold below K, a PMOS in its own well on K dumps K onto G. G then
   drives five NMOS (each W 0.42 or 1, L 2): two ground PG and B, and three tie A, X and C to VOUT as
   followers. A long NMOS gated by VOUT (W 0.42, L 10) holds G low in use and releases it once VOUT is back
   near 0.9 V. By then A, X and C have risen with VOUT from 0 V, B and PG have stayed at 0 V, and the
   steering device and xp4 are off, which is the state that a slow rise from cold reaches. The input is off
   below the trip and A keeps its charge, so the load only has to hold A, not lift it. K is only ever
   charged, so the regulation ripple and any dip smaller than the two thresholds together (about 1.9 V from
   2.8 V) never reach G, and from cold G stays at 0 V. The ports and every other device are unchanged. In
   pg_clear at slow K holds 1.76 V before the fall, G passes 0.5 V as VOUT falls through 0.83 V and peaks
   at 1.66 V, and G releases as VOUT passes 0.86 V on the restart (0.95 and 0.81 V at tt, 0.93 and 0.68 V at
   fast).

Attempts
   - A series PMOS over xp2 with its gate at VSS (W 1, L 0.5), so that B could not rise before the load's
     cascode conducts. The fall left B and the new node 0.47 V above VOUT through xp2's drain junction, B
     rose with VOUT on the restart, and the first pg_clear bench (0.01 V/us restart, PG peak below 2.0 V)
     read 1.13 V at slow, 0.54 V at tt and 0.46 V at fast. It was dropped.
   - The reset grounding only PG and B. That first pg_clear bench read at most 10.4 mV at slow, but it
     left A, X and C below VSS, and in the slow test-mode run the first sequence still ended early (82
     clocks), after LOAD_EN had stepped VOUT from 2.30 V to about 0.5 V. It was not integrated.
   - The same reset also grounding A and X. pg_clear put VOUT at the first PG rise at 0.888, 1.043 and
     0.727 V at tt, slow and fast (restart at 10, 10 and 5 V/ms). A at 0 V is the input's above-trip level,
     not its rest, so once G released near VOUT = 0.82 V at slow, xp2 lifted B while the load was still
     too weak to lift A. Dropped.
   - The kept reset, with A, X and C lifted to VOUT.

Fall histories
   A scratch deck built from the model lines of the sign-off pg_clear decks drives eleven detectors, each
   with its top-level loads and its own source through 10 kohm onto 100 pF, through a different history. It
   reads VOUT where PG first stands above both 0.3 V and half of VOUT after the lowest point of the fall, on
   a restart at 10 V/ms (5 V/ms at fast), in plain ngspice at each corner, before and after the reset:

   ===============================================  ===============  ===============  ===============
   History before the restart                       tt               slow             fast
   ===============================================  ===============  ===============  ===============
   2.8 V with PG high, 2 us fall to 0 V, 20 us      0.588 / 2.385    0.312 / 2.557    2.285 / 2.285
   The same, restarting 0.5 us after the fall       0.045 / 2.395    0.045 / 2.563    2.277 / 2.281
   The same, with the fall over 20 us               2.385 / 2.386    0.000 / 2.555    2.284 / 2.286
   The same, resting 1 ms at 0 V                    2.364 / 2.368    2.547 / 2.547    2.285 / 2.279
   2.8 V, 2 us fall to 0.3 V                        0.300 / 2.403    0.300 / 2.567    0.300 / 2.286
   2.8 V, 2 us fall to 0.6 V                        0.600 / 2.415    0.600 / 2.572    2.285 / 2.285
   2.8 V, 2 us fall to 1.0 V                        2.428 / 2.424    2.576 / 2.580    2.285 / 2.288
   2.3 V, 3 us step to 0.5 V, then 2 us to 0 V      0.593 / 2.383    2.556 / 2.559    2.285 / 2.285
   2.0 V (PG low), 2 us fall to 0 V                 2.384 / 2.385    2.556 / 2.557    2.285 / 2.285
   1.5 V (PG low), 2 us fall to 0 V                 2.399 / 2.401    2.563 / 2.545    2.285 / 2.285
   From cold                                        2.375 / 2.370    2.550 / 2.552    2.280 / 2.284
   ===============================================  ===============  ===============  ===============

   Each cell gives the figure before and after the reset. A figure at or below the lowest VOUT of the fall
   means PG was already high there. After the reset every history trips within 54 mV of the cold start at
   its corner.

Falls that stop above the reset's reach
   The reset acts only once VOUT has fallen about two thresholds below its peak, so on a fall that stops at 1.0
   or 1.5 V, or a fall to 0 V spread over 20 us, PG falls through the Schmitt trigger's own path. A scratch deck
   of the same kind (detectors with their top-level loads, VOUT from 2.7 or 2.8 V, falls of 2 or 20 us to 1.0,
   1.5 or 0 V, 100 us at the bottom) reads the time from VOUT crossing the static falling trip to PG falling
   below half of VOUT:

   ======  ================================  ================
   Corner  Falls to 1.0 or 1.5 V, or 20 us   2 us fall to 0 V
   ======  ================================  ================
   tt      9.7 to 12.4 us                    1.3 to 1.4 us
   slow    10.9 to 14.5 us                   1.7 to 1.9 us
   fast    8.6 to 10.6 us                    1.1 to 1.2 us
   ======  ================================  ================

   PG is low before any of the restarts above, but for that time the clock stays stopped on a store that is
   already below the falling trip. The slow path is the one that pg_delay measures on the rise, and it was not
   changed here.

Figures
   Before is commit 2834343, the benches on the detector without the reset, and after is a22aad5. Both come
   from ``signoff sim signoff/light_kindle.toml BENCH --corner C -j 1``, one bench at one corner each, and
   pg_clear at fast runs with ``--at rate=5``. pg_trip includes its 30 mismatch samples. Voltages are in V.

   ===================================================  ======  ===============  ===============
   Figure                                               Corner  Before           After
   ===================================================  ======  ===============  ===============
   pg_clear.rise_v (10 V/ms, fast 5 V/ms)               tt      0.0317           2.387
   pg_clear.rise_v                                      slow    0.0367           2.558
   pg_clear.rise_v                                      fast    2.285            2.284
   pg_clear.rise_half_v (5 V/ms, fast 2.5 V/ms)         tt      0.0317           2.504
   pg_clear.rise_half_v                                 slow    0.0367           2.643
   pg_clear.rise_half_v                                 fast    2.314            2.314
   dump_restart.rise_v                                  slow    0.0388           2.650
   dump_restart.pg_high_below_2v0_us (us)               slow    42.55            0
   dump_restart.t_2v0_us (us)                           slow    163.7            165.2
   ===================================================  ======  ===============  ===============

   The rows that the reset must keep, before and after it. Before is the clean-clone CI run at c993331 and
   after is the same kind of run on a22aad5, whose figures the clean-clone CI run at ebaeb74 repeats (test_mode
   at tt and fast from that CI run):

   ===================================================  ========================  ========================  ========================
   Figure                                               tt                        slow                      fast
   ===================================================  ========================  ========================  ========================
   pg_trip.rise_v                                       2.498 / 2.4981            2.635 / 2.6353            2.298 / 2.2994
   pg_trip.rise_v, 30 samples                           2.4768 to 2.5198          2.6126 to 2.6587          2.2800 to 2.3185
   pg_trip.fall_v                                       2.299 / 2.2982            2.444 / 2.4437            2.085 / 2.0852
   pg_trip.i_det_2v8_na (nA)                            16.36                     15.40                     17.25
   pg_ramp.pg_max_below_2v0_v                           0.006 / 0.0061            0.005 / 0.0053            0.007 / 0.0069
   pg_powerup.pg_max_below_2v0_v                        0.001 / 0.0016            0.002 / 0.0017            0.001 / 0.0014
   regulation.peak_v, 1.0 V                             2.579 / 2.5783            2.727 / 2.7308            2.325 / 2.3266
   regulation.delay_us, 1.0 V (us)                      4.17 / 4.30               4.07 / 4.26               2.16 / 2.02
   regulation.cycled, 0.5 V and 1.0 V                   1, 1                      1, 1                      1, 1
   iin_gated.iin_ua (uA)                                0.296 / 0.2960            0.140 / 0.1403            3.99 / 3.994
   test_mode counts                                     192, 192 / 193, 193       78, 74 / 339, 342         none / none
   test_mode.node_min_v                                 -0.220 / -0.226           -0.213 / -0.208           -0.154 / -0.154
   ===================================================  ========================  ========================  ========================

   The detector draws 0.02 to 0.03 nA more at 2.8 V than the 16.34, 15.38 and 17.22 nA of the earlier
   export, from the leakage of the five new NMOS. pg_delay is missed before and after, and each figure is
   the worst of four or five cycles whose delays move with the pump ripple's phase at the trip.

Test mode at slow
   With the reset both sequences at slow count a true start-up: 339 and 342 clocks, with PG_LV rising at VOUT
   of 2.547 and 2.560 V, and both read PASS in the 64 to 383 window. VB is 0.802 V at the first entry and
   0.768 V at the second. Their difference of 3 clocks is more than the one clock that test_mode_repeat
   allows, and what in the two entry states gives it has not been mapped. The clean-clone CI run at ebaeb74
   gives the same counts, 193 and 193 at tt, and no count at fast.

Charging current at fast after the reset
   ``signoff sim signoff/light_kindle.toml pump_iv --corner fast`` on a22aad5 leaves the 2.0 V point a failed
   measurement: its last two 20-period means are 598.7 and 570.0 nA, 0.2 nA more apart than the 5 % that the
   bench allows. The 2.8 V point reads 407.2 nA (392.9 nA in the window before), and kindle_pump's pump_iv
   at fast gives the same two points. On 2834343, without the reset, the same bench gives 573.0 and 577.9 nA
   at 2.0 V and 346.7 and 347.7 nA at 2.8 V, exactly the figures of the CI run at c993331. VOUT is held by a
   source in this bench, so the detector's devices cannot change what the pump delivers. A copy of a22aad5
   with only the kick device left out, so that G can never rise and the reset never acts, gave 566.9 and
   580.2 nA at 2.0 V and 367.4 and 354.3 nA at 2.8 V. In the run on a22aad5 the 217 PH1 periods at 2.0 V
   hold 59 gaps of more than 1.5 median periods, and 40 us means from 80 to 240 us run 621, 597, 641 and
   584 nA. The last two windows of 40 periods give 631 and 585 nA, and windows of whole bursts give 512 and
   661 nA for three bursts, 547 and 625 nA for four, 595 and 589 nA for five and 612 and 580 nA for six. The
   means scatter by about 5 % whatever the window, so no other window was adopted. The figure moves with where the
   bursts of the ready check fall (bursts of the ready check at fast, below), and charge_2v0 stands in the
   pending list at fast until they are removed.

   The same 2.0 V point was then run for 720 us instead of 240 us, in plain ngspice on the decks that sign-off
   wrote for the CI run at ebaeb74 and for 2834343, the design without the reset. Over the 417 and 413 PH1
   periods from 200 us to the end the pump delivers 635.5 nA with the reset and 650.8 nA without it, 2.4 %
   apart, with 140 and 145 gaps of more than 1.5 median periods and VB between 0.42 and 0.70 V in both. Over the
   same span their last four 100-period means are 644, 633, 643 and 616 nA with the reset and 640, 668, 649 and
   647 nA without it, and their 20-period means lie anywhere from 560 to 690 nA. The reset leaves the current
   where it was, and no window short enough for the sign-off's run time gives a settled figure while the pump
   bursts.

Model fit and test sequence after the reset
   In the clean-clone CI run at ebaeb74 the model's fit at slow fails at its 0 V held point (2755 and 2499 nA
   in its last two 30-period windows). There VB swings between 0.67 and 0.73 V every 20 us, and 10 us means of
   the current alternate between about 2330 and 2930 nA. Without the reset the same point swings between 0.68
   and 0.72 V and 2540 and 2740 nA, settles, and the fit gives 221.7 us, and with only the kick device left out
   it gives 222.2 us (``signoff sim signoff/light_kindle.toml cold_start --corner slow`` on each). The output
   is held by a source, so cold_start_all is listed for slow as well as fast. At tt the fit's cold run is about
   5 us slower from 0.5 to 1.0 V than without the reset, which raises the fitted stage charge from 52.3 to
   60.6 pF and the model time from 164.9 to 173.4 us, and model_agreement reads 5.35 % against 0.69 %. Both
   still meet their limits. test_sequence at slow now restarts the pump
   through the whole count instead of stopping it with an early PG, and its lowest node reads -0.256 V against
   -0.207 V, inside the -0.3 V of stage_node_min.

   The 0 V point at slow was rerun in plain ngspice from the deck that sign-off wrote for the CI run at ebaeb74,
   with the clock generator's nodes saved. The point sits in a cycle of lost PH2 pulses. At VIN = 0.44 V, ss and
   0 C the ring's period is 2.34 us, P2 is high for only 0.40 to 0.44 us and P1 for 0.8 to 1.0 us, and the park
   and low-park NOR gates, whose 1 um NMOS are slow there, do not finish their edges inside the short P2 pulse.
   PH2 is then high for 0.1 to 0.55 us or not at all. In a 160 us run the current repeated 6200, -290 and 1100
   nA over three periods, with VB between 0.55 and 0.80 V, while the sign-off run's pattern repeated about every
   8.5 periods. Run for 640 us from that deck and from the one for 2834343, the point settles in both designs:
   over the 204 periods from 160 us to the end it gives 2429.2 nA with the reset and 2427.3 nA without it, and
   the 30-period means with the reset all lie between 2422 and 2436 nA. The reset does not move the point, and
   which pattern a 160 us run falls into decides whether the fit's two windows agree. The lost pulses are a
   fault of the clock generator at the slow corner's low VIN.

   Three changes to the clock generator were tried on the same 160 us deck and not adopted. NMOS of 2 um in its
   NOR gates instead of 1 um left PH2 in only 14 of 43 periods, 0.24 us long. PMOS of 8 um instead of 4 um left
   PH2 low from 60 us on. With the two dead-time inverter pairs taken out, PH2 rose in every period, but for 0.50
   us against PH1's 1.37 us, and the current per period held between 1369 and 1496 nA (mean 1432 nA, against
   2361 nA as designed). The two phases take unequal parts of the ring's period at ss and 0 C, so the next step
   is a clock generator that gives each phase half the period, with its dead time checked at fast.

   The fit now runs a held point that has not settled again, from the same preset start, for twice its last
   span, once at most for a fit (``benches/model_fit_point.sp``, ``model/bench.py``). The 0 V point at slow was
   run on its own from that deck, on the netlist that ``signoff sim ... cold_start --corner slow`` wrote at
   e4daee0, for 320, 480 and 640 us. The three runs are one trajectory, identical over their common time and
   over the first 160 us of the fit's own run. The 30-period means swing between 2394 and 2647 nA up to about
   80 us, which is what fails the 160 us run. From then on they repeat a pattern of about 200 us: near 2625 nA
   for about 130 us, then near 2755 nA and near 2495 nA for about 40 us each, with a mean near 2630 nA over
   the pattern. The fit's check passes at every length: 2616.1 nA at 320 us, 2614.7 nA at 480 us and 2754.7
   nA at 640 us, where both windows fall on the high part. These runs do not reproduce the 2429.2 nA and the
   narrow 2422 to 2436 nA of the earlier 640 us run, whose deck is gone. What differed between the decks
   was not traced. With the rerun, ``signoff sim ... cold_start --corner slow`` at e4daee0 plus this change
   runs the 0 V point for 320 us, fits 0.477 MHz, 3.99 V and 1.58 Mohm with 53.2 pF of stage charge, and gives
   222.1 us, against 221.7 us before the reset. The bench took 1438 s on one core: 1089 s for the held points,
   240 s for the rerun and 107 s for the cold run. The fit at slow still rests on a 0 V point in a limit cycle,
   whose current reads 2616 or 2755 nA by where the last windows fall in the pattern, and the lost PH2 pulses
   behind the cycle stay a fault of the clock generator.

   A first cut allowed two reruns, at twice and then four times the span. In ``signoff sim ... cold_start
   --corner fast`` with it, the held points took 1054 s; the 0, 1.0 and 2.0 V points passed the settled check
   and the 2.8 V point did not, with 30-period means between 295 and 373 nA over its last 60 us. Its 480 us
   rerun took 897 s and did not settle either (328 to 431 nA), because the plates at fast move in bursts of the
   ready check. The second rerun, of 960 us, was stopped by hand, and the fit now reruns once at most, which
   costs about 4 minutes at slow and 15 at fast on one core. In the clean-clone CI run at 22bfb98 the fit
   reran the 0 V point at slow for 320 us and gave 222.1 us, and at fast it failed at the 2.8 V point after
   its 480 us rerun (385.7 and 309.5 nA in the last two windows). Earlier records of the fit at fast name the
   1.0 V point as the one that failed; which run they came from was not traced.

   In the fit's cold run at tt, against the same run on 2834343, VIN averages 0.371 V instead of 0.376 V and VB
   0.54 V instead of 0.57 V from 10 to 40 us, and PH1's median period over the run is 1485 ns instead of 1391
   ns. The detector draws only from VOUT, yet the differences lie on the cell's side, in VIN, VB and the clock.
   Their cause has not been traced further, and cold_start_tr on transistors, with the detector on VOUT, is
   unchanged at 165 us.

Drawn pump core
---------------

Floor plan
   The twelve capacitors are one cell, placed unmirrored in two rows of six with a routing channel of
   11 um between them. The odd stages lie in the upper row and the even stages in the lower row, and
   each column holds one capacitor of each row with the diode stacks of its two stages to its left.
   The lower half of the core mirrors the upper half about the middle of the channel, so the PH1 and
   PH2 buses, the drivers and the rails are routed alike. Each stage's diodes form one stack of
   100 um units in a p-tap ring inside thick-oxide implant, with the anode and cathode straps of
   neighbouring units shared and a metal2 line for each node beside the stack. Stage nodes cross
   between the rows in the channel on two metal3 tracks, and each capacitor's top plate reaches its
   track with a metal4 tab. The channel also carries the VSS, VB and VIN rails on metal1. The
   decoupling MOS capacitors lie under the capacitors in six rows each. The phase drivers sit at the
   left end of each row and the drivers of the boosted plates at the right end, beside stages 9 to 13.


Latch-up distance in the diode stacks
   The first draw had a p-tap ring around each stack only. Magic's full rules found 21 native
   drains more than 15 um from a tap (LU.2), in the 43 um wide units of stage 1, the 23 um units of
   stages 2 and 3, and between the two columns of stage 13. A p-tap stripe now runs under every
   shared source strap, tied to the ring through local interconnect with no contact to the strap,
   so every drain lies within about 11 um of a tap.


Tap contacts of narrow devices
   The first draw of the drivers failed li.5 in both decks at the body taps of devices narrower than
   1 um, where the local interconnect over the tap stopped 0.05 um inside the tap and left 0.06 um
   around the end contacts. The local interconnect now covers the whole tap stripe.


Metal4 over the capacitors
   With metal4 covering each capm, the extracted netlist held 0.68 pF from each stage node to its
   own bottom plate, which Magic takes for metal4 over metal3 (84 aF/um2 over 7930 um2). In silicon
   the capm itself lies between the two and shields it, so the figure raised each stage's coupling
   by 4 % without cause. The top plates are now ten metal4 strips on via3 rows, joined by a spine at
   the tab, and the extracted coupling from a node to its own plate fell to 0.21 pF.


Drivers
   The drivers follow the boosted pump schematic through a size table in the layout script, one line
   for each pair of an NMOS and a PMOS, so that a size change is a one-line edit. The devices of a
   phase lie in rows on either side of fourteen vertical metal3 tracks, one track a net, with the
   NMOS on the left and the PMOS on the right, and each strap reaches its own track from its own
   side. Supply tracks drop to the rails in the channel and the plate track rises into its bus. The
   drivers of the boosted plates sit at the far end of each row with four tracks, and their gate
   signal runs along the outer edge on metal2, outside the phase bus.

   The gated level shifter of the second schematic revision has PMOS whose source is an internal
   node. Their rows carry no tap of their own, and one nwell of a fixed width now spans all the VB
   rows of a column, so that the taps of the neighbouring rows bias it. The first cut with a well
   around each row left the shifter's PMOS in an untapped well (nwell.4, LU.3 in Magic, and an
   unmatched well net in LVS).


Parasitics against the schematic
   With VB held at 0.9 V by an ideal source in a scratch copy of the short pump_iv bench (tt, 0.5 V,
   2.8 V point, gated level shifter), the extracted pump gave 2656 nA of net current against 2723 nA
   for the schematic without its wire estimates, and the stage voltages agreed within 40 mV. The
   extracted netlist has 2254 devices against 131 in the schematic, because each finger is a device,
   and one 160 us point took about 9 minutes against 1 minute.


Sign-off run
   ``signoff run signoff/kindle_pump.toml -j 2`` ended SIGNOFF OPEN in 33 minutes with a local
   pending row for pump_charge_2v8: DRC clean in KLayout and Magic (41 s), LVS matched with 131
   devices and 6 ports (21 s), extraction 21 s, and the bus-split fault caught by LVS. The short
   pump_iv bench on the extracted pump took 14.6 minutes at tt, 11.6 at slow and 20.7 at fast. With
   VB resting on VIN, as the bench must hold it until the doubler joins, the net current at 2.8 V was
   -293, -291 and -295 nA at tt, slow and fast, against -291 nA for the schematic at tt under the
   same bench, so the row waits for the doubler rather than for the layout. At 2.0 V the extracted
   pump gave -202 nA at tt against +7 nA for the schematic: with VB on VIN the VB-level gate drive
   is marginal and the boosted stages 9, 10 and 12 gained 5 to 60 mV against 90 to 260 mV in the
   schematic.

Folded extraction
   Magic extracts every finger as a device, 2,254 of them against 123 in the schematic, and one 160 us
   point of pump_iv took about 9 minutes on that netlist against 1 minute on the schematic. The
   sign-off would have run for several hours. layout/fold_fingers.py folds the fingers of each set of
   parallel devices back into the schematic's instances, shares each net's extracted junction area and
   perimeter among them by width, and keeps every capacitor that Magic extracted. The sign-off checks
   that this netlist matches the schematic. The short pump_iv deck on it took 7.6 minutes at tt.

Cut spacing where straps meet
   After the driver sizes of the second pass were drawn, two straps of one net met on one track and
   their via2 arrays stood 0.05 um apart (via2.2 in KLayout's deck). The layout script now skips a cut
   that would stand closer than the spacing to one already placed in the same cell, because the straps
   that meet share their cuts.

Test sequence
-------------

Load's bottom plate below VSS
   With LOAD_EN low the 100 pF's bottom plate floats, so it follows every fall of VOUT below the
   level to which the capacitor has leaked. test_sequence starts from the operating point with VOUT
   at 2.3 V and the plate at 0 V, which is the state after VOUT has sat there long enough for the
   switch's leakage to charge the capacitor. VOUT has only about 4 pF of its own while the load is
   out, so it droops at about 60 mV/us through the 10 Mohm until the pump runs, and each pump edge
   kicks it by about 70 mV. The plate reached -0.353 V at slow (7.9 us, VOUT near 2.0 V while the
   pump ran) and -0.429 V at fast (10.1 us, where PG held the clock stopped from the start and the
   plates parking low under HOLD pulled VOUT a little further), clamped only by the switch's drain
   junction. In the field the same happens whenever VOUT falls below its long-run level, for example
   when the light fades. The bench's start is therefore kept, as the worst state that can occur:
   a fully charged load with VOUT falling while the switch is open.

   A native NMOS (nfet_05v0_nvt, W 2, L 4) from the plate to VSS with its gate on VSS now clamps the
   plate through its channel before the junctions conduct. It carries about 0.3 uA at -0.2 V at slow
   and leaks 2.2 nA at tt, 0.4 nA at slow and 15 nA at fast while the plate is above VSS. In a scratch
   deck that ramps VOUT from 0 to 2.2 V at 10 V/ms with the switch open, the load drew 2.19 nA at tt
   and 15.3 nA at fast (0.04 and 0.17 nA before), which is a load on VOUT only while VOUT rises. A
   W 1 clamp gave -0.276 V at slow in a scratch copy of the run. A resistor to VSS would have put the
   whole 100 pF on VOUT.

   The clear current returns through the load switch, and at 4 um it pulled the plate to -0.23 V at
   fast as CLEAR rose (-0.15 V at slow). The switch is now 8 um, which gives -0.12 V there.

First edge after HOLD
   The stop that HOLD puts on the clock also cleared the VB-ready check, so when HOLD was released the
   plates went from the low park into the high park for about 5 us at slow until VB was ready again.
   Lifting every drained stage at once let the native diodes, which conduct near Vgs = 0, pass the
   charge on into VOUT (node 12 fell to within 0.06 V of VOUT), and the first falling phase then took
   node 11 from 0.47 V to -0.296 V at slow. HOLD no longer clears the ready check, which a clock stopped by PG
   still does. A latch set by HOLD keeps the plates low after HOLD until the clock runs, or until VB
   is no longer ready, so a ready pump leaves the low park straight into the two phases whatever the
   order in which RUN and HOLD's inverter move. Without HOLD the latch cannot hold, because RDY high
   with RUN low lasts only until the stopped clock clears RDY. At fast VB falls below VIN under HOLD,
   the ready check releases, and the pump leaves HOLD through the high park as before, where the
   swing of VB is small.

   A first latch was cleared only by a running, ready clock and held clear from cold by a native sink.
   It came up set in test_sequence's operating point at slow, and with PG high it would then have held
   the plates low with no end, so the latch now clears whenever VB is not ready.

   At tt the pump's first cycles after HOLD draw VB from 0.69 V to 0.47 V, the ready check releases
   for about 3 us, and the high park returns there. The lowest node at tt is then node 10 at -0.198 V,
   in the dead time of the first cycle after the park.

Figures
   Lowest voltages from ``signoff sim signoff/light_kindle.toml test_sequence`` at each corner, 0.5 V,
   with the figure before these changes in the last column:

   ========  ======  ======  ======  ======  ======  =============
   corner    n9      n10     n11     n12     plate   lowest before
   ========  ======  ======  ======  ======  ======  =============
   tt        -0.127  -0.198  -0.111  -0.148  -0.182  -0.231
   slow      -0.108  -0.118  -0.109  -0.134  -0.255  -0.353
   fast      -0.043  -0.072  -0.073  -0.044  -0.148  -0.429
   ========  ======  ======  ======  ======  ======  =============

   The lowest node at slow is the plate at 5.0 us, -0.17 V from the clamp's current during the droop
   and the rest from the first pump edge. At fast it is the plate at 10.2 us as HOLD parks the plates.
   pump_iv through signoff sim at tt gives 1646 nA at 2.0 V and 849 nA at 2.8 V (1648 and 848 nA
   before), and iin_gated at fast gives 4.125 uA (4.11 uA before).

   osc_startup through signoff sim still starts at tt (0.715 MHz, 0.717 MHz before) and at fast. At
   fast, 0.5 V it counts 0.259 MHz on PH1 against 0.281 MHz before. Scratch copies of that run with
   only the clock generator change or only the load change gave 0.268 and 0.250 MHz, so the count
   follows the bursts of the ready check there rather than either change.

   With the clock generator and pump of the third pass of the boosted rail, the sign-off run at the
   integration commit gives a lowest node of -0.184 V at tt, -0.266 V at slow and -0.149 V at fast.

Test mode with the controller in d_cosim
----------------------------------------

Bench
   test_mode runs the whole macro, with the drawn pump's extracted netlist, from a cell lit at the start.
   The controller's RTL runs in d_cosim under Icarus Verilog, behind a wrapper with one input vector
   and one output vector. The tester's clock is a 1 MHz source with 5 ns edges behind 50 ohm, and its
   control pins change on the falling edge of TCK. The controller's outputs reach HOLD, CLEAR and
   LOAD_EN through bridges at VDD_TEST and 1 kohm, and PG reaches it through kindle_pgrx's PG_LV. After
   100 us of bring-up the bench runs two sequences back to back, each bounded at 400 tester clocks of
   counting, and reads each result back on SO.

Thresholds of the input bridges
   The first plumbing deck counted every TCK edge twice. An adc_bridge reads a level between its two
   thresholds as X, and Verilog takes both 0 to X and X to 1 as rising edges. Both thresholds now sit
   at half VDD_TEST.

Figures
   From ``signoff sim signoff/light_kindle.toml test_mode`` at 0.5 V:

   ======  ======  ======  =====  =====  ==========  =====================
   corner  count1  count2  pass1  pass2  node_min_v  VOUT at the PG_LV rise
   ======  ======  ======  =====  =====  ==========  =====================
   tt      198     198     1      1      -0.222      2.276 and 2.290 V
   slow    89      365     1      1      -0.206      1.10 V, then about 2.6 V
   fast    failed  failed  0      0      -0.179      PG_LV never rose
   ======  ======  ======  =====  =====  ==========  =====================

   At fast PG_LV stays below 1 uV through both 400-clock bounds, with VIN at 0.385 V while counting,
   as the charge rows at fast lead one to expect, so both counts and their difference are failed
   figures.

   At tt both sequences agree. PG rises with VOUT near 2.35 V at the top of the pump's ripple, about
   0.15 V below the detector's static rising trip of 2.498 V. During bring-up, with the load out, VOUT
   dips from 2.48 V to 1.83 V as PG rises.

   At slow the first sequence's count is false. CLEAR takes VOUT from 2.38 V to 0 in about 5 us,
   and on the restart the detector asserts PG at VOUT = 1.10 V. The pump then stops and PG follows
   VOUT down until it falls near 1.0 V. The second sequence enters from VOUT = 1.53 V, and its count of
   365 ends with PG near 2.6 V. An earlier run with a 600-clock bound counted 89 in its first sequence
   too, and 78 in its second, which entered 200 us later. Which entry states bring the early PG has
   not been mapped. The detector rows start from all nodes at 0 V and do not cover this history.

After the fifth pass
   On the native charge switches (``signoff sim signoff/light_kindle.toml test_mode`` at slow and fast) both
   sequences at slow end early, with counts of 78 and 74 and PG rising at VOUT of 0.99 to 1.01 V, so the
   difference is 4. At fast VB is 0.48 to 0.64 V at entry with VIN at 0.374 V while counting, and PG_LV never
   rises within the 400-clock bound, because the pump at fast needs about 550 us from cold to 2.0 V
   (cold_start_tr). node_min_v is -0.213 V at slow and -0.154 V at fast. The slow run took about 30 minutes and
   the fast run about 40 minutes beside other runs. The detector's load stack conducts only once VOUT is about
   one pfet_g5v0d10v5 threshold above VSS, which is near 1.1 V at slow, so below that node A keeps whatever
   charge the clear left on it. That reading has not been checked against node A's waveform.

The first sequence at slow
   A copy of the slow test_mode deck from the CI run at c993331, run in plain ngspice to 260 us with the
   detector's nodes saved, maps the first sequence's early PG. Bring-up runs with the load out, so VOUT
   reaches 2.30 V by the entry at 100 us, below the slow trip, with A at 1.19 V and B at 0 V. When LOAD_EN
   closes the load switch, VOUT steps from 2.30 V to about 0.5 V within 3 us, which fits a bottom plate that
   had risen with VOUT while the load was out (the plate was not saved in this run). That step drives A to
   -0.09 V and B to -0.30 V, and CLEAR then takes A and X to -0.45 V. On the restart A stays below 0.1 V until
   VOUT passes 0.9 V, so xp2 lifts B, C falls, and PG follows VOUT from 1.0 V. PG_LV is high by 210 us and the
   count ends at 78. So both sequences end early for the same reason,
   node A below VSS after a fast fall, and in the first the fall comes from switching in the load. The reset of
   PG and B (early PG after a fast clear) releases near VOUT = 0.9 V, while A here is still near 0.1 V, which
   fits the 82 that it counted in its worktree. Bringing A back to VSS is not enough either, because 0 V on
   A is the input's above-trip level (early PG after a fast clear, attempts). The kept reset lifts A, X and C
   with VOUT, and the first sequence at slow now counts 339.

Run time
   With the 400-clock bound a run is 1080 us of whole-macro transient, most of it the two counts, and
   took 19.5 and 22 minutes of wall time at tt, 16 minutes at slow and 41 minutes at fast, on one core
   beside other runs.
   With a 600-clock bound (1480 us) it took 27 minutes at both corners.

A shorter bring-up (not kept)
   A copy of the bench with 30 us of bring-up and a 50 ns bound on the time step (``signoff sim
   signoff/light_kindle.toml test_mode`` at tt and slow, one core each beside six other runs) took 14.6 and
   15.8 minutes, about what the full bench takes. At tt it counted 186 and 192. At slow it counted 344 and 76.
   The first sequence there entered about 30 us after the cell was lit, with VOUT low, and its PG_LV rose at
   VOUT = 2.54 V. The second entered from regulation, and its PG_LV rose at VOUT = 1.01 V. So the early PG at
   slow follows a clear from near the trip, and 344 is the slow corner's count from a clean start. The two
   changes were not run apart, so the 6-clock difference at tt is not attributed to either. The bench keeps its
   100 us of bring-up and 20 ns step.

Sign-off run time
-----------------

The configurations' run time is set by the whole-macro transients, not by the number of benches. One core
simulates the macro with the drawn pump's folded extraction at about 0.7 s of wall time per microsecond at tt
(cold_start_tr, 116 s for 165 us) and 0.8 s at fast (441 s for 550 us). Single runs at tt, one core each with
about seven other runs on the machine (``signoff sim signoff/light_kindle.toml BENCH --corner tt -j 1``):

=================================================  ===========
Bench at tt                                        Wall time
=================================================  ===========
pg_trip, nominal and 30 mismatch samples            244 s
cold_start_tr                                      116 s
macro_pump (3 ms, the trip at 464 us)              448 s
regulation, 0.5 V and 1.0 V runs                   527 s
cold_start, held points and cold run               496 s and 48 s of ngspice
test_mode with 30 us of bring-up (not kept)        14.6 min
=================================================  ===========

``signoff`` starts the runs of the specification's rows first and the project's rows after them, in the order
they are written, so test_mode, the longest run at every corner, used to start last. The project's rows now list
test_mode, cold_start_tr and the regulation restart first. The macro's configuration runs on all but one core,
and the drawn pump's configuration, which ends well before it, takes the last one.

In the clean-clone CI run at ebaeb74 ``.ci/run`` took 78 minutes on 8 cores, with light_kindle's rows taking
3364 s and its three planted faults 1093 s. In the clean-clone CI run at c993331 ``.ci/run`` took 69 minutes on 8 cores. The build (venv, sizing tables,
layout, extraction) took 3.3 minutes. light_kindle's rows took 2911 s. test_mode started 15 minutes into
them, and its fast run, 33 minutes long, ended them. The three planted faults then took 997 s, most of it the
ring fault's block runs at a seventh of the clock rate. kindle_pump's whole run, on two cores beside
light_kindle's rows, ended after 10 minutes, so from then on one core stood idle. The faults and the fast
test_mode run are the long poles, and the 30 minutes that CI aims at is not reached.

The clean-clone CI run at 22bfb98 ran on a machine on which each run took two to three times as long as in the
runs above: pump_iv 24 minutes at tt, the cold_start fit 27 minutes at tt, macro_pump 24 to 34 minutes, and
test_mode 58 minutes at tt, while test_mode at slow and fast passed their 60-minute bound and were stopped.
light_kindle's rows took 6615 s against 3364 s at ebaeb74, and test_mode started 45 minutes into them. The
spec group ended in an error, because test_mode_node_min, which no pending row covers, had no value at slow
and fast, so light_kindle ended SIGNOFF FAIL (faults 3 of 3; kindle_pump SIGNOFF PASS) and ``.ci/run`` failed
after 152 minutes, before pytest. The fit's rerun of a held point, new in
that commit, added 289 s at slow and 666 s at fast to the cold_start bench. On such a machine the sign-off
needs its run time cut, with test_mode started first, before it fits the two hours that CI allows.

On this machine a lone run of cold_start_tr at tt took 208 s (``signoff sim``), against the 116 s above, and
every run slows by a further 1.4 to 1.5 times once all eight cores are busy. With seven busy-loop processes
and one other run beside it, the first 120 us of test_mode at tt went from 201 s to 284 s and the first 120 us
of cold_start_tr from 91 s to 134 s (plain ngspice on copies of the sign-off decks).

These changes cut the run time without touching a deck's circuit or a row's bound:

- The model fit times the clock in its own 100 us run and then runs the four held points and the cold run side
  by side, one single-threaded ngspice each in a folder of its own. At tt every figure equals that of the
  clean-clone CI run at 22bfb98 (173.38 us), and the bench took 449 s of wall time against 1628 s in that run
  (``signoff sim signoff/light_kindle.toml cold_start --corner tt -j 1``, with three or four other runs on the
  machine). The CPU time is the same. The planted ring fault's fit, whose points run 0.7 and 1.1 ms at a
  seventh of the clock rate, gains the most.
- light_kindle's pump_iv bench runs the short deck, on the two points that its rows read. In the CI run at
  22bfb98 the two decks gave equal figures at every corner, and the five-point deck took 1177 to 1599 s.
- boost_vb_max reads the boost bench's 1.0 V run from the 0.5 V runs of the other boost rows, and
  pg_powerup_low is split into a row at tt and slow at 0.5 V and one at fast at the corner's own cell, so no
  deck runs twice at the same corner and cell. That removes five runs, 1670 s in the CI run at 22bfb98.
- ``make test`` builds the sizing tables beside the sign-off (pump.py alone took six minutes). The macro's
  configuration runs eight jobs, and the drawn pump's configuration one beside it.
- test_mode keeps the truncation-error tolerance of the other benches (below).

Changes to the simulator's settings were tried on a copy of cold_start_tr's deck at tt (plain ngspice, 165 us,
stopped at 2.02 V) and not adopted. Wall times are with two to eight other runs on the machine, so the
iteration counts compare better.

======================================  ========  ==========  ===============  ==============
Setting                                 Wall      Iterations  Accepted points  VOUT at 2.02 V
======================================  ========  ==========  ===============  ==============
As signed off (trap, 50 ns print step)  162 s     83,125      10,485           166.7 us
KLU instead of Sparse                   148 s     80,236      10,023           161.3 us
itl4 = 25                               161 s     83,125      10,485           166.7 us
200 ns print step                       209 s     115,575     9,790            161.4 us
500 ns print step                       231 s     118,952     10,040           159.9 us
50 ns print step, 500 ns bound          229 s     117,079     10,270           163.4 us
Pump on its schematic                   115 s     77,706      9,126            152.9 us
======================================  ========  ==========  ===============  ==============

A longer step bound costs iterations where the pump is switching, which is most of every long run. Gear
integration ran slower still and was stopped. KLU gains 8 % and moves the start time by 3 %, as any change to
the step history does in this circuit, and several listed misses and the fit's settled checks sit that close
to their bounds. The sign-off must simulate the extraction, which costs 40 % over the schematic.

test_mode cost twice what the same macro costs without its controller. On copies of its deck at tt cut to
the first 120 us (bring-up, plain ngspice), every variant with any XSPICE event instance took the same number
of time points, and the steps were small throughout, not only at TCK's edges (median step 0.8 ns against
7 ns). The cause is ngspice's own: it lowers trtol from 7 to 1 whenever a deck holds an event instance, and
the shell variable xtrtol sets the value that it uses instead.

===============================================================================  ==========  ===============
First 120 us of test_mode at tt                                                  Iterations  Accepted points
===============================================================================  ==========  ===============
As signed off before                                                             114,629     26,648
Controller and bridges out, HOLD, CLEAR and LOAD_EN held low                     50,376      12,109
One adc_bridge on a DC pin, nothing else of the controller                       113,621     26,649
d_cosim alone, no bridges                                                        113,507     26,634
dac_bridge alone                                                                 113,507     26,634
TCK held low                                                                     99,755      20,538
Started with uic                                                                 114,476     26,663
No event instance, ``.option trtol=1``                                           113,507     26,634
d_cosim alone, ``set xtrtol=7``                                                  50,376      12,109
===============================================================================  ==========  ===============

None of the controller's instances integrates, so test_mode now sets xtrtol to 7, the tolerance of every
other bench. Before that was found, TCK edges of 20 ns instead of 5 ns saved 2.3 % of the iterations of a
whole run at tt (898,174 against 918,776), a 20 ns print step took as long as a 50 ns one (942,653 and
918,776), and taking TCK's 50 ohm and 2 pF away saved 9.5 %, which the pin's source impedance does not allow.
None of these were kept. At fast, where the pump runs through the whole 1.08 ms without reaching the trip,
test_mode with trtol at 1 did not finish within 60 minutes on one core with one to nine other runs on the
machine (``signoff sim signoff/light_kindle.toml test_mode --corner fast -j 1``), and its time-out is now 120
minutes.

In the clean-clone CI run at f07e03f on this machine, light_kindle's rows took 4482 s and ended OPEN (38 of 42
items). test_mode started 34 to 37 minutes into them and took 26, 25 and 34 minutes at tt, slow and fast. Its
counts are 193 and 193 at tt and 342 and 343 at slow, so test_mode_repeat now holds at slow, and the lowest
stage node is -0.226, -0.206 and -0.125 V. The four model-fit benches took 1101 to 1276 s each while they
shared the cores with each other, with the same figures as before (173.38 us at tt, 222.07 us at slow after a
rerun, 5.35 % in model_check). kindle_pump, on one core beside them, ended SIGNOFF PASS after 3021 s of rows.
The three planted faults took 463 s, against 2028 s at 22bfb98, as the ring fault's held points ran side by
side. ``.ci/run`` passed in 84.5 minutes (5070 s, 585 CPU-minutes), against the 30 minutes that CI aims at.

Bursts of the ready check at fast
---------------------------------

The 2.8 V point of pump_iv at fast runs in bursts. A copy of the sign-off deck of that point, run in plain
ngspice with the clock generator's nodes saved (deck from the stopped CI run on the detector reset), shows the
ring running without a gap at 1.86 MHz (0.53 to 0.55 us a period) while PH1 skips about three periods after
every six or seven. VB swings between 0.445 and 0.701 V with VIN near 0.37 V. Under the pump's load VB sags
toward the ready check's release, RDY falls, the plates park, VB recovers past the 0.25 V trip and the next
burst starts. In that run the output current averages 361 to 379 nA over 40 us windows from 80 to 200 us,
and 333 and 348 nA over the last two 20 us windows. A 20-period
window holds about three bursts, so two such windows agree within 5 % or not according to where the bursts
fall, and a change anywhere in the netlist moves them. charge_2v8 and pump_charge_2v8 at fast passed in the
CI run of the design without the reset (347 nA, and 348 nA in the window before). With the reset now in the
design, the 2.0 V point at fast is the one that falls outside the 5 % (charging current at fast after the
reset). The earlier statement that the fifth pass removed the bursts at fast was wrong for this point.

The design without the reset bursts in the same way. In the clean-clone CI run at c993331 the last 40 PH1
periods of pump_iv at fast hold 11 gaps longer than 1.5 times the median period at 2.0 V and 6 at 2.8 V, with
VB between 0.43 and 0.70 V, while the same periods at tt and slow hold none. The slow 2.0 V point there
settled with 4.6 % between its windows (986 and 1034 nA), close to the 5 % bound without any burst.

The VB load grows with the clock, which at ff and 70 C runs 2.5 times faster than at tt. Two changes to the
ready check were tried on copies of the 2.8 V point's deck from the CI run at c993331, run in plain ngspice
(240 us, the last two 20-period windows):

=================================================  =====  =====================  ==================
Ready check                                        Gaps   Net current (nA)       VB (V)
=================================================  =====  =====================  ==================
As designed                                        6      349.5 and 340.6        0.442 to 0.704
Hold PMOS 1.68 um wide instead of 0.42 um          4      82.3 and 64.3          0.387 to 0.665
Native sink 4 um long instead of 1 um              0      -296.7 and -297.8      0.389 to 0.414
Both                                               0      -297.2 and -297.6      0.389 to 0.414
=================================================  =====  =====================  ==================

A stronger hold lets the pump run on with VB nearer VIN, and the boosted stages lose more than the bursts
cost. A weaker sink leaves RDY high from the start with VB at VIN, and the pump runs backwards. The bursts
are the ready check doing its job while the doubler cannot keep VB up at 1.86 MHz, so the fix belongs in the
doubler's supply or in the clock rate at fast (a ring held near its typical rate), not in the check.

A slower ring alone does not remove them. With 20 fF and 40 fF added on each ring stage of the 2.0 V point's
deck at fast (CI run at ebaeb74, plain ngspice, 240 us), the clock runs at 1.04 and 0.72 MHz, the last 20-period
means rise to about 820 and 790 nA, and 34 of the 89 and 34 of the 102 PH1 periods after 100 us are still gaps.
VIN averages 0.37 V and dips to 0.32 V in both. At each of the three ring speeds P2, an output of the clock
generator's cross-coupled pair, stays above 0.1 V through at least 99 % of the ring periods, its lowest value in
a period being 0.13 to 0.23 V (median over the periods). The fix needs the clock's rate tied to what the cell
gives and VIN-domain levels that hold at VIN's trough at ff and 70 C, not a slower ring alone.
