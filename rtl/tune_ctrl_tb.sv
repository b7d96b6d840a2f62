// ==========================================================================
// tune_ctrl_tb.sv  self-checking testbench of the tuned-mode controller
// ==========================================================================
`timescale 1ns / 1ps

module tune_ctrl_tb;

    localparam real TCLK_NS   = 125.0;
    localparam real PERIOD_NS = 8 * TCLK_NS;
    localparam real READY_NS  = 512 * PERIOD_NS;

    logic tclk, rstn, tune, pd_n, pgood, clklost;
    logic ph1, ph2, chop, blank, en, ready;
    logic clock_on = 1'b1;

    tune_ctrl dut (
        .TCLK(tclk), .RSTN(rstn), .TUNE(tune), .PD_N(pd_n), .PGOOD(pgood), .CLKLOST(clklost),
        .PH1(ph1), .PH2(ph2), .CHOP(chop), .BLANK(blank), .EN(en), .READY(ready)
    );

    always #(TCLK_NS / 2) if (clock_on) tclk = ~tclk;

    // --------------------------------------------------------------------------
    // Monitors
    // --------------------------------------------------------------------------
    integer failures = 0, overlaps = 0, x_outputs = 0, blank_misses = 0;
    real    ph1_rise = -1, ph1_period = 0, ph1_width = 0, ph1_fall = -1;
    real    ph2_rise = -1, ph2_width = 0;
    real    gap_ph1_ph2 = 1e9, gap_ph2_ph1 = 1e9;
    real    chop_edge = -1, chop_period = 0, blank_width = 0;
    real    first_ph1 = -1, ready_rise = -1, ready_periods = 0, ready_after_clklost = 0;
    logic   check_phases = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    always @(ph1 or ph2) if (ph1 === 1'b1 && ph2 === 1'b1) overlaps = overlaps + 1;

    always @(posedge ph1) begin
        if (first_ph1 < 0) first_ph1 = $realtime;
        if (ph1_rise >= 0 && check_phases) ph1_period = $realtime - ph1_rise;
        if (ph2_rise >= 0 && check_phases && $realtime - ph2_rise - ph2_width < gap_ph2_ph1)
            gap_ph2_ph1 = $realtime - ph2_rise - ph2_width;
        ph1_rise = $realtime;
    end

    always @(negedge ph1) begin
        if (check_phases) ph1_width = $realtime - ph1_rise;
        ph1_fall = $realtime;
    end

    always @(posedge ph2) begin
        ph2_rise = $realtime;
        if (ph1_fall >= 0 && check_phases && $realtime - ph1_fall < gap_ph1_ph2)
            gap_ph1_ph2 = $realtime - ph1_fall;
    end

    always @(negedge ph2) if (check_phases) ph2_width = $realtime - ph2_rise;

    always @(chop) begin
        if (chop_edge >= 0 && check_phases) chop_period = 2 * ($realtime - chop_edge);
        chop_edge = $realtime;
    end

    always @(negedge blank) if (check_phases) begin
        blank_width = $realtime - chop_edge;
        if (ph1_rise != chop_edge) blank_misses = blank_misses + 1;
    end

    task automatic check_cleared(input string when);
        if (ph1 !== 1'b0 || ph2 !== 1'b0 || chop !== 1'b0 || blank !== 1'b1 || en !== 1'b0 || ready !== 1'b0)
            fail({"outputs not cleared ", when});
    endtask

    // $isunknown of this concatenation reads true for known values in
    // Icarus 13, so the reduction XOR is compared with x in its place.
    task automatic count_x;
        if ((^{ph1, ph2, chop, blank, en, ready}) === 1'bx) begin
            if (x_outputs == 0) $display("first unknown output at %0.1f ns", $realtime);
            x_outputs = x_outputs + 1;
        end
    endtask

    // --------------------------------------------------------------------------
    // Sequence
    // --------------------------------------------------------------------------
    real cleared_at;

    initial begin
        // reset from unknown flops, before any clock edge
        {tclk, rstn, tune, pd_n, pgood, clklost} = 6'b000110;
        #1;
        count_x;
        check_cleared("in reset");
        #(3 * TCLK_NS);
        rstn = 1'b1;
        #(4 * TCLK_NS);
        count_x;
        check_cleared("after reset, TUNE low");

        // running: phases and the ready count
        #(2000 - $realtime);
        tune = 1'b1;
        #(4 * PERIOD_NS);
        check_phases = 1'b1;
        wait (ready === 1'b1) ready_rise = $realtime;
        ready_periods = (ready_rise - first_ph1) / PERIOD_NS;
        #(2 * PERIOD_NS);
        check_phases = 1'b0;
        if (en !== 1'b1) fail("EN low while running");

        // each clear drops READY, stops the phases and restarts the count
        pd_n = 1'b0;
        #(4 * TCLK_NS);
        check_cleared("by PD_N");
        pd_n = 1'b1;
        first_ph1 = -1;
        wait (ready === 1'b1) ready_rise = $realtime;
        if (ready_rise - first_ph1 != READY_NS) fail("READY count after PD_N");

        pgood = 1'b0;
        #(4 * TCLK_NS);
        check_cleared("by PGOOD");
        pgood = 1'b1;
        #(4 * TCLK_NS);

        // CLKLOST with the clock still running: READY drops, the phases go on
        wait (ready === 1'b1) ready_rise = $realtime;
        clklost = 1'b1;
        #1;
        if (ready !== 1'b0) fail("READY high with CLKLOST");
        #(4 * TCLK_NS);
        if (en !== 1'b1) fail("EN dropped by CLKLOST");
        cleared_at = $realtime;
        clklost = 1'b0;
        wait (ready === 1'b1) ready_rise = $realtime;
        ready_after_clklost = (ready_rise - cleared_at) / PERIOD_NS;
        if (ready_after_clklost < 511 || ready_after_clklost > 513)
            fail("READY count after CLKLOST");

        // CLKLOST with the clock stopped: READY falls at once
        clock_on = 1'b0;
        #(5 * TCLK_NS);
        clklost = 1'b1;
        #1;
        if (ready !== 1'b0) fail("READY high with CLKLOST and no clock");
        clklost = 1'b0;
        clock_on = 1'b1;

        // TUNE low returns to the static mode
        #(4 * TCLK_NS);
        tune = 1'b0;
        #(4 * TCLK_NS);
        check_cleared("by TUNE low");

        // figures
        if (overlaps != 0) fail("PH1 and PH2 overlap");
        if (x_outputs != 0) fail("unknown output");
        if (blank_misses != 0) fail("BLANK does not start with CHOP");
        if (ph1_period != PERIOD_NS) fail("PH1 period");
        if (ph1_width != 3 * TCLK_NS || ph2_width != 3 * TCLK_NS) fail("phase width");
        if (gap_ph1_ph2 != TCLK_NS || gap_ph2_ph1 != TCLK_NS) fail("phase gap");
        if (chop_period != 2 * PERIOD_NS) fail("CHOP period");
        if (blank_width != 3 * TCLK_NS) fail("BLANK width");
        if (ready_periods != 512) fail("READY count");

        $display("ph1_period_ns = %0.3f", ph1_period);
        $display("ph1_width_ns = %0.3f", ph1_width);
        $display("ph2_width_ns = %0.3f", ph2_width);
        $display("gap_ph1_ph2_ns = %0.3f", gap_ph1_ph2);
        $display("gap_ph2_ph1_ns = %0.3f", gap_ph2_ph1);
        $display("chop_period_ns = %0.3f", chop_period);
        $display("blank_width_ns = %0.3f", blank_width);
        $display("ready_periods = %0.3f", ready_periods);
        $display("ready_periods_after_clklost = %0.3f", ready_after_clklost);
        $display("overlaps = %0d", overlaps);
        $display("x_outputs = %0d", x_outputs);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tune_ctrl_tb: %0d failures", failures);
        $finish;
    end

    // a READY that never rises ends the run as a failure
    initial begin
        #(5 * READY_NS);
        $fatal(1, "tune_ctrl_tb: time-out, READY never rose");
    end

    // X monitor on every clock edge after reset
    always @(posedge tclk) if (rstn) count_x;

endmodule
