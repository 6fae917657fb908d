// Test controller bench around the model

`timescale 1ns / 1ps

module logic_bench;

    localparam real TCK_PERIOD = 1000.0;
    localparam real TCK_PHASE = 317.3;
    localparam int COUNT_MAX = 4095;
    localparam int PARK_CYCLES = 2;
    localparam int LOAD_CYCLES = 3;
    localparam int CLEAR_CYCLES = 24;
    localparam int SETTLE_CYCLES = 5;
    localparam real DRAINED_V = 0.1;

    logic        tck = 1'b0;
    logic        trst_n = 1'b1;
    logic        test_en = 1'b0;
    logic        shift_en = 1'b0;
    logic [11:0] win_lo = 12'd0;
    logic [11:0] win_hi = 12'd4095;
    logic        light = 1'b1;
    logic        so, hold, clear, load_en, pg;

    kindle_test dut (
        .TCK(tck), .TRST_N(trst_n), .TEST_EN(test_en), .SHIFT_EN(shift_en),
        .WIN_LO(win_lo), .WIN_HI(win_hi), .PG_LV(pg), .SO(so),
        .HOLD(hold), .CLEAR(clear), .LOAD_EN(load_en)
    );

    kindle_model model (
        .light(light), .hold(hold), .clear(clear), .load_en(load_en), .pg(pg)
    );

    // Tester clock, its edges kept off the model's round time steps
    initial begin
        #(TCK_PHASE);
        forever #(TCK_PERIOD / 2.0) tck = ~tck;
    end

    int  failures = 0;
    int  edge_index = 0;
    real last_edge_time = -1.0;

    always @(posedge tck) begin
        edge_index++;
        last_edge_time = $realtime;
    end

    task automatic miss(input string name, input string what);
        failures++;
        $display("case %s: MISS %s", name, what);
    endtask

    // Watch every change of the analog controls
    int  hold_rise_edge, load_rise_edge, clear_rise_edge, clear_fall_edge, hold_fall_edge, load_fall_edge;
    real hold_fall_time = -1.0;
    real vout_at_clear_fall = -1.0;
    int  control_faults = 0;
    string control_fault_text = "";

    always @(hold or clear or load_en) begin
        if (trst_n === 1'b1 && $realtime != last_edge_time) begin
            control_faults++;
            control_fault_text = $sformatf("control changed between clock edges at %0.1f ns", $realtime);
        end
        if (clear === 1'b1 && !(hold === 1'b1 && load_en === 1'b1)) begin
            control_faults++;
            control_fault_text = $sformatf("CLEAR high without HOLD and LOAD_EN at %0.1f ns", $realtime);
        end
    end

    always @(posedge hold) hold_rise_edge = edge_index;
    always @(posedge load_en) begin
        load_rise_edge = edge_index;
        if (hold !== 1'b1) begin
            control_faults++;
            control_fault_text = $sformatf("LOAD_EN rose without HOLD at %0.1f ns", $realtime);
        end
    end
    always @(posedge clear) clear_rise_edge = edge_index;
    always @(negedge clear) begin
        clear_fall_edge = edge_index;
        vout_at_clear_fall = model.vout;
    end
    always @(negedge hold) begin
        hold_fall_edge = edge_index;
        hold_fall_time = $realtime;
    end
    always @(negedge load_en) begin
        load_fall_edge = edge_index;
        if (clear === 1'b1) begin
            control_faults++;
            control_fault_text = $sformatf("LOAD_EN fell under CLEAR at %0.1f ns", $realtime);
        end
    end

    // Record each rise of power-good
    real pg_rise_time = -1.0;
    always @(posedge pg) pg_rise_time = $realtime;

    // Shift out flag, PASS and count
    task automatic read_result(output logic flag, output logic pass, output int count);
        logic [13:0] bits;
        @(negedge tck);
        shift_en = 1'b1;
        for (int i = 13; i >= 0; i--) begin
            #1;
            bits[i] = so;
            if (i > 0) @(negedge tck);
        end
        shift_en = 1'b0;
        @(negedge tck);
        flag = bits[13];
        pass = bits[12];
        count = bits[11:0];
    endtask

    // Expected count from the time power-good rose after HOLD fell
    function automatic int reference_count(input real release_time, input real rise_time);
        int edges;
        if (rise_time < 0.0)
            return COUNT_MAX + 1;
        edges = $ceil((rise_time - release_time) / TCK_PERIOD) + 1;
        return edges < 0 ? 0 : edges;
    endfunction

    // Enter test mode and wait for the count to end
    int   reference;
    logic reference_flag;
    int   entry_edge;

    task automatic start_run(input string name);
        @(negedge tck);
        test_en = 1'b1;
        entry_edge = edge_index + 1;
        pg_rise_time = -1.0;
        hold_fall_time = -1.0;
        fork
            wait (hold_fall_time >= 0.0);
            repeat (200) @(posedge tck);
        join_any
        disable fork;
        if (hold_fall_time < 0.0) begin
            miss(name, "HOLD never fell");
            return;
        end

        // Check the entry steps
        if (hold_rise_edge != entry_edge)
            miss(name, $sformatf("HOLD rose %0d clocks after TEST_EN", hold_rise_edge - entry_edge + 1));
        if (load_rise_edge - hold_rise_edge != PARK_CYCLES)
            miss(name, $sformatf("LOAD_EN %0d clocks after HOLD", load_rise_edge - hold_rise_edge));
        if (clear_rise_edge - load_rise_edge != LOAD_CYCLES)
            miss(name, $sformatf("CLEAR %0d clocks after LOAD_EN", clear_rise_edge - load_rise_edge));
        if (clear_fall_edge - clear_rise_edge != CLEAR_CYCLES)
            miss(name, $sformatf("CLEAR held %0d clocks", clear_fall_edge - clear_rise_edge));
        if (hold_fall_edge - clear_fall_edge != SETTLE_CYCLES)
            miss(name, $sformatf("HOLD fell %0d clocks after CLEAR", hold_fall_edge - clear_fall_edge));
        if (vout_at_clear_fall > DRAINED_V)
            miss(name, $sformatf("VOUT %0.3f V when CLEAR fell", vout_at_clear_fall));
        if (pg === 1'b1)
            miss(name, "power-good high when HOLD fell");
    endtask

    task automatic finish_count();
        fork
            wait (pg_rise_time >= 0.0);
            repeat (COUNT_MAX + 10) @(posedge tck);
        join_any
        disable fork;
        repeat (4) @(posedge tck);
        reference = reference_count(hold_fall_time, pg_rise_time);
        reference_flag = reference > COUNT_MAX;
        if (reference_flag)
            reference = COUNT_MAX;
    endtask

    // Leave test mode and check the exit steps
    task automatic exit_run(input string name);
        int exit_edge;
        @(negedge tck);
        test_en = 1'b0;
        exit_edge = edge_index + 1;
        repeat (PARK_CYCLES + CLEAR_CYCLES + SETTLE_CYCLES + 4) @(posedge tck);
        if (hold_rise_edge != exit_edge)
            miss(name, $sformatf("exit HOLD rose %0d clocks after TEST_EN fell", hold_rise_edge - exit_edge + 1));
        if (clear_rise_edge - hold_rise_edge != PARK_CYCLES)
            miss(name, $sformatf("exit CLEAR %0d clocks after HOLD", clear_rise_edge - hold_rise_edge));
        if (clear_fall_edge - clear_rise_edge != CLEAR_CYCLES)
            miss(name, $sformatf("exit CLEAR held %0d clocks", clear_fall_edge - clear_rise_edge));
        if (load_fall_edge - clear_fall_edge != SETTLE_CYCLES || hold_fall_edge != load_fall_edge)
            miss(name, "exit released HOLD and LOAD_EN at the wrong clocks");
        if (load_fall_edge < clear_fall_edge)
            miss(name, "exit dropped LOAD_EN before CLEAR ended");
        if (vout_at_clear_fall > DRAINED_V)
            miss(name, $sformatf("exit left VOUT at %0.3f V", vout_at_clear_fall));
        if ({hold, clear, load_en} !== 3'b000)
            miss(name, "controls not low after the exit");
    endtask

    // Compare the read-out with the reference
    task automatic check_result(input string name, input int expected_count, input logic expected_flag);
        logic flag, pass, expected_pass;
        int   count;
        int   failures_before;
        failures_before = failures;
        read_result(flag, pass, count);
        expected_pass = !expected_flag && win_lo <= expected_count && expected_count <= win_hi;
        if (count != expected_count)
            miss(name, $sformatf("count %0d, reference %0d", count, expected_count));
        if (flag !== expected_flag)
            miss(name, $sformatf("flag %b, expected %b", flag, expected_flag));
        if (pass !== expected_pass)
            miss(name, $sformatf("PASS %b, expected %b for window %0d to %0d", pass, expected_pass, win_lo, win_hi));
        if (failures == failures_before)
            $display("case %s: ok, flag %b, PASS %b, count %0d, window %0d to %0d", name, flag, pass, count, win_lo, win_hi);
    endtask

    // Run one whole test and check it
    task automatic whole_run(input string name, input int lo, input int hi, input logic lit);
        @(negedge tck);
        win_lo = lo;
        win_hi = hi;
        light = lit;
        start_run(name);
        finish_count();
        check_result(name, reference, reference_flag);
        exit_run(name);
    endtask

    // Change the window and read again
    task automatic reread(input string name, input int lo, input int hi, input logic expected_pass);
        @(negedge tck);
        win_lo = lo;
        win_hi = hi;
        @(posedge tck);
        check_result(name, reference, reference_flag);
        if (expected_pass !== (!reference_flag && lo <= reference && reference <= hi))
            miss(name, "window does not sit where the case needs it");
    endtask

    // Bound the whole bench in simulated time
    initial begin
        #(60_000_000.0);
        miss("watchdog", "simulated-time bound reached");
        $display("failures = %0d", failures);
        $finish;
    end

    int cold_count;
    int first_count;
    int lo_edge;

    initial begin
        $display("logic_bench: TCK %0.0f ns, entry %0d + %0d + %0d + %0d clocks", TCK_PERIOD,
                 PARK_CYCLES, LOAD_CYCLES, CLEAR_CYCLES, SETTLE_CYCLES);

        // Reset before the model's first step, so that it never sees unknown controls
        #1;
        trst_n = 1'b0;
        #(2.0 * TCK_PERIOD);
        trst_n = 1'b1;
        repeat (3) @(posedge tck);
        if ({hold, clear, load_en, so} !== 4'b0000)
            miss("reset", "outputs not low after reset");
        else
            $display("case reset: ok");

        // Enter test mode just after the cell is lit
        // VB has not been raised yet, so the count is longer than on a running die. Only the count's
        // agreement with the model is checked here.
        whole_run("lit_just_before", 20, 2000, 1'b1);
        cold_count = reference;

        // Pass in a production window
        whole_run("pass", 20, 2000, 1'b1);
        first_count = reference;
        $display("case pass: %0d clocks shorter than the run entered just after the cell was lit",
                 cold_count - first_count);

        // Second run on the same die
        whole_run("back_to_back", 20, 2000, 1'b1);
        if (reference > first_count + 1 || reference + 1 < first_count)
            miss("back_to_back", $sformatf("counts %0d and %0d differ by more than one", first_count, reference));

        // Counts below and above the window
        whole_run("below_window", reference + 10, reference + 500, 1'b1);
        if (reference >= win_lo)
            miss("below_window", "count not below the window");
        whole_run("above_window", 1, reference - 10, 1'b1);
        if (reference <= win_hi)
            miss("above_window", "count not above the window");

        // Window edges on the held result
        reread("edge_equal", reference, reference, 1'b1);
        reread("edge_low", reference, 4095, 1'b1);
        reread("edge_high", 0, reference, 1'b1);
        reread("edge_below_low", reference + 1, 4095, 1'b0);
        reread("edge_above_high", 0, reference - 1, 1'b0);

        // Power-good never comes, so the count saturates and PASS stays low
        whole_run("no_power_good", 0, 4095, 1'b0);
        if (!reference_flag)
            miss("no_power_good", "power-good rose with the cell dark");

        // Normal run after a saturated one
        whole_run("after_overflow", 20, 2000, 1'b1);

        // Read out during the count
        @(negedge tck);
        win_lo = 0;
        win_hi = 4095;
        start_run("read_during_count");
        repeat (20) @(posedge tck);
        begin
            logic flag, pass;
            int   count;
            lo_edge = edge_index - hold_fall_edge - 1;
            read_result(flag, pass, count);
            if (pg_rise_time >= 0.0)
                miss("read_during_count", "power-good rose before the read-out");
            else if (flag !== 1'b0 || pass !== 1'b0 || count != lo_edge)
                miss("read_during_count", $sformatf("flag %b, PASS %b, count %0d, expected 0, 0, %0d",
                                                    flag, pass, count, lo_edge));
            else
                $display("case read_during_count: ok, flag %b, PASS %b, count %0d", flag, pass, count);
        end
        finish_count();
        check_result("read_during_count_end", reference, reference_flag);
        exit_run("read_during_count_end");

        // Reset under CLEAR, then a clean run
        @(negedge tck);
        test_en = 1'b1;
        @(posedge clear);
        repeat (8) @(posedge tck);
        #(TCK_PERIOD / 4.0);
        trst_n = 1'b0;
        test_en = 1'b0;
        #1;
        if ({hold, clear, load_en, so} !== 4'b0000)
            miss("reset_in_clear", "controls not low under reset");
        #(TCK_PERIOD);
        trst_n = 1'b1;
        begin
            logic flag, pass;
            int   count;
            read_result(flag, pass, count);
            if ({flag, pass} !== 2'b00 || count != 0)
                miss("reset_in_clear", "result not cleared by reset");
            else
                $display("case reset_in_clear: ok");
        end
        whole_run("after_reset_in_clear", 20, 2000, 1'b1);

        // Reset during the count with TEST_EN held, so a fresh entry follows
        @(negedge tck);
        start_run("reset_in_count");
        repeat (30) @(posedge tck);
        #(TCK_PERIOD / 4.0);
        trst_n = 1'b0;
        #1;
        if ({hold, clear, load_en, so} !== 4'b0000)
            miss("reset_in_count", "controls not low under reset");
        else
            $display("case reset_in_count: ok");
        #(TCK_PERIOD);
        @(negedge tck);
        entry_edge = edge_index + 1;
        pg_rise_time = -1.0;
        hold_fall_time = -1.0;
        trst_n = 1'b1;
        fork
            wait (hold_fall_time >= 0.0);
            repeat (200) @(posedge tck);
        join_any
        disable fork;
        if (hold_fall_time < 0.0)
            miss("restart_after_reset", "no fresh entry after reset");
        else if (hold_rise_edge != entry_edge || clear_fall_edge - clear_rise_edge != CLEAR_CYCLES)
            miss("restart_after_reset", "fresh entry steps wrong");
        else if (vout_at_clear_fall > DRAINED_V)
            miss("restart_after_reset", $sformatf("VOUT %0.3f V when CLEAR fell", vout_at_clear_fall));
        finish_count();
        check_result("restart_after_reset", reference, reference_flag);
        exit_run("restart_after_reset");

        // Glitches and ordering of the controls through every case
        if (control_faults != 0)
            miss("controls", $sformatf("%0d faults, last: %s", control_faults, control_fault_text));
        else
            $display("case controls: ok");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
