// Test controller reset in Icarus

`timescale 1ns / 1ps

module logic_reset;

    logic        tck = 1'b0;
    logic        trst_n = 1'b1;
    logic        test_en = 1'b0;
    logic        shift_en = 1'b0;
    logic [11:0] win_lo = 12'd0;
    logic [11:0] win_hi = 12'd4095;
    logic        pg_lv = 1'b0;
    logic        so, hold, clear, load_en;
    logic        cells_so, cells_hold, cells_clear, cells_load_en;

    kindle_test dut (
        .TCK(tck), .TRST_N(trst_n), .TEST_EN(test_en), .SHIFT_EN(shift_en),
        .WIN_LO(win_lo), .WIN_HI(win_hi), .PG_LV(pg_lv), .SO(so),
        .HOLD(hold), .CLEAR(clear), .LOAD_EN(load_en)
    );

    // Same controller mapped to sky130_fd_sc_hd, whose models resolve unknowns more pessimistically
    kindle_test_cells cells (
        .TCK(tck), .TRST_N(trst_n), .TEST_EN(test_en), .SHIFT_EN(shift_en),
        .WIN_LO(win_lo), .WIN_HI(win_hi), .PG_LV(pg_lv), .SO(cells_so),
        .HOLD(cells_hold), .CLEAR(cells_clear), .LOAD_EN(cells_load_en)
    );

    int unknown = 0;

    // Count the outputs and registers that reset left unknown
    task automatic note(input string step, input string name, input logic unknown_bits);
        if (unknown_bits) begin
            unknown++;
            $display("%s: %s unknown", step, name);
        end
    endtask

    task automatic check(input string step);
        int before_step;
        before_step = unknown;
        note(step, "SO", $isunknown(so));
        note(step, "HOLD", $isunknown(hold));
        note(step, "CLEAR", $isunknown(clear));
        note(step, "LOAD_EN", $isunknown(load_en));
        note(step, "state", $isunknown(dut.state));
        note(step, "timer", $isunknown(dut.timer));
        note(step, "pg_meta", $isunknown(dut.pg_meta));
        note(step, "pg_sync", $isunknown(dut.pg_sync));
        note(step, "count", $isunknown(dut.count));
        note(step, "overflow", $isunknown(dut.overflow));
        note(step, "measured", $isunknown(dut.measured));
        note(step, "result", $isunknown(dut.result));
        note(step, "cells SO", $isunknown(cells_so));
        note(step, "cells HOLD", $isunknown(cells_hold));
        note(step, "cells CLEAR", $isunknown(cells_clear));
        note(step, "cells LOAD_EN", $isunknown(cells_load_en));
        note(step, "cells state", $isunknown(cells.state));
        note(step, "cells timer", $isunknown(cells.timer));
        note(step, "cells pg_meta", $isunknown(cells.pg_meta));
        note(step, "cells pg_sync", $isunknown(cells.pg_sync));
        note(step, "cells count", $isunknown(cells.count));
        note(step, "cells overflow", $isunknown(cells.overflow));
        note(step, "cells measured", $isunknown(cells.measured));
        note(step, "cells result", $isunknown(cells.result));
        $display("%s: %0d unknown, HOLD %b CLEAR %b LOAD_EN %b SO %b in RTL, %b %b %b %b in cells", step,
                 unknown - before_step, hold, clear, load_en, so, cells_hold, cells_clear, cells_load_en, cells_so);
    endtask

    initial begin
        // Apply reset from power-up with no clock
        #100;
        trst_n = 1'b0;
        #100;
        check("reset without clock");

        // Clock under reset with every input high
        test_en = 1'b1;
        shift_en = 1'b1;
        pg_lv = 1'b1;
        win_lo = 12'hfff;
        win_hi = 12'hfff;
        repeat (3) begin
            #500 tck = 1'b1;
            #500 tck = 1'b0;
        end
        check("reset with clock, inputs high");

        // Release reset with test mode off and clock on
        test_en = 1'b0;
        shift_en = 1'b0;
        pg_lv = 1'b0;
        win_lo = 12'd0;
        #200 trst_n = 1'b1;
        repeat (3) begin
            #500 tck = 1'b1;
            #500 tck = 1'b0;
        end
        check("after release");

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
