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
