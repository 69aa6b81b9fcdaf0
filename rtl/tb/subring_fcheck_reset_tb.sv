// Reset test of subring_fcheck: every output known from reset on, with the ring running and dead.
`timescale 1ns / 1ps

module subring_fcheck_reset_tb;

    localparam int WINDOW = 4096;
    localparam int TIMEOUT = 64;
    localparam real TCK_NS = 20.0;
    localparam int SHOWN = 20;              // failed checks printed, the rest only counted
    localparam int LONGEST = WINDOW + 2 * TIMEOUT + 16;

    logic        tck = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [15:0] lim_lo = 16'd1000;
    logic [15:0] lim_hi = 16'd2000;
    logic        live_en = 1'b0;
    real         ibias = 1.0e-6;
    real         vdd = 1.8;
    wire         live_clk, dead_clk;
    logic [15:0] live_count, dead_count;
    logic        live_done, live_pass, dead_done, dead_pass;

    always #(TCK_NS / 2.0) tck = ~tck;
    initial #1 live_en = 1'b1;

    // The dead ring's en stays low, so its clk never leaves 0.
    subring_model live_ring (.en(live_en), .ibias(ibias), .vdd(vdd), .clk(live_clk));
    subring_model dead_ring (.en(1'b0), .ibias(ibias), .vdd(vdd), .clk(dead_clk));

    subring_fcheck #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) live_dut (
        .tck(tck), .rst_n(rst_n), .start(start), .lim_lo(lim_lo), .lim_hi(lim_hi),
        .rclk(live_clk), .count(live_count), .done(live_done), .pass(live_pass)
    );

    subring_fcheck #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dead_dut (
        .tck(tck), .rst_n(rst_n), .start(start), .lim_lo(lim_lo), .lim_hi(lim_hi),
        .rclk(dead_clk), .count(dead_count), .done(dead_done), .pass(dead_pass)
    );

    // CHECKS
    int checks = 0;
    int failures = 0;

    function automatic void check(input bit good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            if (failures <= SHOWN) $display("FAILED %s at %0t", what, $realtime);
        end
    endfunction

    function automatic void known(input string what);
        check(!$isunknown({live_count, live_done, live_pass}), {what, ": running ring's outputs known"});
        check(!$isunknown({dead_count, dead_done, dead_pass}), {what, ": dead ring's outputs known"});
    endfunction

    function automatic void cleared(input string what);
        check(live_count == 0 && !live_done && !live_pass, {what, ": running ring's outputs at reset values"});
        check(dead_count == 0 && !dead_done && !dead_pass, {what, ": dead ring's outputs at reset values"});
    endfunction

    task automatic watch(input int number, input string what);
        repeat (number) begin
            @(negedge tck);
            known(what);
        end
    endtask

    // STEPS
    initial begin : steps
        int waited;

        // Reset is asserted between tck edges, so it must act with no clock edge at all.
        #1 rst_n = 1'b0;
        #2 known("reset before any clock edge");
        cleared("reset before any clock edge");
        watch(8, "in reset");
        rst_n = 1'b1;
        watch(200, "after reset");
        cleared("after reset");

        // one measurement on each, the dead one timing out
        start = 1'b1;
        watch(2, "start");
        start = 1'b0;
        waited = 0;
        while (!(live_done && dead_done) && waited < 2 * LONGEST) begin
            watch(1, "measuring");
            waited = waited + 1;
        end
        check(live_done && dead_done, "both measurements done");
        check(live_pass && live_count > 0, "running ring passes");
        check(!dead_pass && dead_count == 0, "dead ring times out");
        watch(20, "after done");

        // reset again in the middle of a window
        start = 1'b1;
        watch(2, "second start");
        start = 1'b0;
        watch(WINDOW / 2, "second window");
        #3 rst_n = 1'b0;
        #1 known("reset mid-window");
        cleared("reset mid-window");
        watch(4, "in second reset");
        rst_n = 1'b1;
        watch(LONGEST, "after second reset");
        cleared("after second reset");

        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

    // WATCHDOG
    initial begin
        #5ms;
        $display("FAILED watchdog at %0t", $realtime);
        $fatal(1, "bench did not finish");
    end

endmodule
