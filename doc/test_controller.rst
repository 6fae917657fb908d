Test controller
===============

The test controller (kindle_test, rtl/kindle_test.sv) lets a production tester time LIGHT-KINDLE's start-up into
the on-die 100 pF load. It is synthesised on sky130_fd_sc_hd, runs from the tester's supply VDD_TEST and is clocked
by the tester clock TCK. You drive it at the recommended 1 MHz, so that one count is 1 us.

Ports
-----

========== ========= ================================================================================
Port       Direction Function
========== ========= ================================================================================
TCK        input     Tester clock, whose rising edge moves every register and output
TRST_N     input     Asynchronous reset, active low
TEST_EN    input     High for test mode, and its fall starts the exit
SHIFT_EN   input     High to shift the result out on SO, low to capture it
WIN_LO     input     Lower end of the pass window in TCK cycles, 12 bits
WIN_HI     input     Upper end of the pass window in TCK cycles, 12 bits
PG_LV      input     Power-good from kindle_pgrx, asynchronous to TCK
SO         output    Serial result, MSB first
HOLD       output    Stops the pump with its plates parked low
CLEAR      output    Drains VOUT through the clear device in kindle_load
LOAD_EN    output    Switches in the on-die 100 pF
========== ========= ================================================================================

HOLD, CLEAR and LOAD_EN come straight from registers, so they never glitch. Under reset, and whenever the
controller is idle with TEST_EN low, all three are low and the pump runs under PG alone.

Sequence
--------

Raise TEST_EN to start a test. The controller steps through the table below, one step after the other, and counts
from the edge that releases HOLD. Lower TEST_EN to leave test mode. The exit always runs to its end, and a TEST_EN
that rises during the exit starts a new test once it is over.

=================== ===================== ============ ====================================================
Step                HOLD, LOAD_EN, CLEAR  TCK cycles   Purpose
=================== ===================== ============ ====================================================
Park                1, 0, 0               2            Plates parked low before the load is switched in
Load                1, 1, 0               3            100 pF on VOUT before the clear
Drain               1, 1, 1               24           VOUT and the stages drained, 3.6 V to under 0.1 V
Settle              1, 1, 0               5            Stage nodes settle before the pump restarts
Count               0, 1, 0               up to 4096   Pump runs while TCK cycles are counted to PG_LV
Done                0, 1, 0               until exit   Result held while the pump regulates on PG
Exit park           1, 1, 0               2            Pump stopped with the load still in
Exit drain          1, 1, 1               24           VOUT and the 100 pF drained
Exit settle         1, 1, 0               5            Clear released before the load is switched out
=================== ===================== ============ ====================================================

The drain steps last 24 us at 1 MHz, against a clear time from 3.6 V to 0.1 V of at most 20 us. If you run TCK faster than
1 MHz, the drain steps shorten in proportion, so keep TCK at or below 1.2 MHz during entry and exit.

Count and result
----------------

PG_LV passes through a two-flop synchroniser. The counter advances on every TCK edge after HOLD falls until the
synchronised PG_LV is high, so a start-up of t reads as ceil(t / T) + 1 counts for a TCK period T. The counter
stops at 4095. If PG_LV has still not been seen on the next edge, the overflow flag is set. PASS is high when the
test has ended with PG_LV seen, the flag is low, and WIN_LO <= count <= WIN_HI.

While SHIFT_EN is low, the controller captures the flag, PASS and the count on every edge, and SO shows the
first bit. Raise SHIFT_EN, read SO before the next rising edge of TCK and after each of the 13 edges that follow,
14 bits in all:

===== =======================================
Bit   Content
===== =======================================
1     Overflow flag
2     PASS
3-14  Count, bit 11 first
===== =======================================

The result is kept until the next test or a reset, so you can read it after the exit too. PASS is compared with
the window pins at each capture, so you can change WIN_LO and WIN_HI and read again. A result read during the
count shows PASS low and the count so far.

Verification
------------

======================= ======================================================================================
Bench                   What it runs
======================= ======================================================================================
logic_bench             benches/logic_bench.sv around the real-number model in Icarus: a pass, counts below
                        and above the window, the window's edges, a cell left dark (overflow), runs back to
                        back, a read-out during the count, reset under CLEAR and during the count, and the
                        timing and order of HOLD, LOAD_EN and CLEAR in every run. Prints failures.
logic_reset             benches/logic_reset.sv on the RTL and on its netlist of sky130_fd_sc_hd cells, reset
                        with and without TCK and with every input driven. Prints unknown_outputs.
logic_flow              flow/logic_flow.sh: the stock OpenROAD flow on sky130hd with TCK at 50 ns, repaired
                        at ss 1.60 V and ff 1.95 V, then timed on the extracted parasitics at both
                        temperatures of each voltage with a 5 % derate. Prints the worst setup and hold
                        slack of each side and the routing violations.
======================= ======================================================================================

The flow's report is read by measure/flow_report.py, which fails on any missing or unreadable report.
