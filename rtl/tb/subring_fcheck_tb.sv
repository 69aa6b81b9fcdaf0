// Self-checking testbench of subring_fcheck on the real-number ring model.
`timescale 1ns / 1ps

module subring_fcheck_tb;

    localparam int WINDOW = 4096;
    localparam int TIMEOUT = 64;
    localparam real TCK_NS = 20.0;
    localparam int SLOW_WINDOW = 4096;
    localparam real SLOW_TCK_NS = 2000.0;   // window of 8.2 ms, so the count saturates
    localparam int SHOWN = 20;              // failed checks printed, the rest only counted
    localparam int LONGEST = WINDOW + 2 * TIMEOUT + 16; // tck cycles from start to done, at most
    localparam int NO_EDGE_NS = 5000;       // a live ring gives an edge within this

    // BENCH SIGNALS
    logic        tck = 1'b0;
    logic        slow_tck = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic        slow_start = 1'b0;
    logic [15:0] lim_lo = '0;
    logic [15:0] lim_hi = '0;
    logic        en = 1'b0;
    real         ibias = 1.0e-6;
    real         vdd = 1.8;
    wire         rclk;
    logic [15:0] count, slow_count;
    logic        done, pass, slow_done, slow_pass;

    always #(TCK_NS / 2.0) tck = ~tck;
    always #(SLOW_TCK_NS / 2.0) slow_tck = ~slow_tck;

    subring_model ring (.en(en), .ibias(ibias), .vdd(vdd), .clk(rclk));

    subring_fcheck #(.WINDOW(WINDOW), .TIMEOUT(TIMEOUT)) dut (
        .tck(tck), .rst_n(rst_n), .start(start), .lim_lo(lim_lo), .lim_hi(lim_hi),
        .rclk(rclk), .count(count), .done(done), .pass(pass)
    );

    subring_fcheck #(.WINDOW(SLOW_WINDOW), .TIMEOUT(TIMEOUT)) slow_dut (
        .tck(slow_tck), .rst_n(rst_n), .start(slow_start), .lim_lo(lim_lo), .lim_hi(lim_hi),
        .rclk(rclk), .count(slow_count), .done(slow_done), .pass(slow_pass)
    );

    // RING EDGES
    int  edges = 0;
    real last_edge = 0.0;

    always @(posedge rclk) begin
        edges = edges + 1;
        last_edge = $realtime;
    end

    // CHECKS
    int checks = 0;
    int failures = 0;

    function automatic void check(input bit good, input string what);
        checks = checks + 1;
        if (!good) begin
            failures = failures + 1;
            if (failures <= SHOWN) $display("FAILED %s", what);
        end
    endfunction

    // Each window edge is taken at a ring edge, so the count is the prediction rounded either way.
    function automatic bit near(input int got, input real predicted);
        return got >= $rtoi($floor(predicted)) && got <= $rtoi($ceil(predicted));
    endfunction

    function automatic int clip(input real value);
        if (value < 0.0) return 0;
        if (value > 65535.0) return 65535;
        return $rtoi(value);
    endfunction

    // STEPS
    real period = 0.0;      // ns, of the ring as it runs now
    real predicted = 0.0;   // counts in one window
    real wake_ns = 0.0;     // en rising to the first ring edge
    real start_time = 0.0;  // tck edge that samples start

    task automatic cycles(input int number);
        repeat (number) @(negedge tck);
    endtask

    // Waits for the first ring edge, then times the ring over 640 of its periods.
    task automatic time_ring(input string what);
        int first;
        real begun;
        begun = $realtime;
        first = edges;
        while (edges == first && $realtime - begun < NO_EDGE_NS) @(negedge tck);
        check(edges != first, {what, ": ring gives edges"});
        first = edges;
        begun = last_edge;
        while (edges - first < 640 && $realtime - begun < 640 * NO_EDGE_NS) @(negedge tck);
        if (edges > first) period = (last_edge - begun) / (edges - first);
        predicted = WINDOW * TCK_NS / period;
        $display("%s: ring period %.4f ns, %.2f counts a window", what, period, predicted);
    endtask

    task automatic stop_ring();
        en = 1'b0;
        #(2.0 * period + 1.0);
    endtask

    task automatic wake_ring(input string what);
        int first;
        real risen;
        first = edges;
        en = 1'b1;
        risen = $realtime;
        while (edges == first && $realtime - risen < NO_EDGE_NS) @(negedge tck);
        check(edges != first, {what, ": ring wakes"});
        wake_ns = last_edge - risen;
    endtask

    task automatic pulse_start();
        start = 1'b1;
        @(posedge tck) start_time = $realtime;
        @(negedge tck) start = 1'b0;
    endtask

    task automatic wait_done(output bit finished, output int waited);
        waited = 0;
        while (!done && waited < 2 * LONGEST) begin
            @(negedge tck);
            waited = waited + 1;
        end
        finished = done;
    endtask

    task automatic measure(input int low, input int high, output int got, output bit passed, output int waited,
                           input string what);
        bit finished;
        lim_lo = 16'(low);
        lim_hi = 16'(high);
        pulse_start();
        check(!done && !pass, {what, ": done and pass drop at start"});
        wait_done(finished, waited);
        check(finished, $sformatf("%s: done within %0d tck cycles", what, 2 * LONGEST));
        check(waited <= LONGEST, $sformatf("%s: done after %0d tck cycles, at most %0d", what, waited, LONGEST));
        got = count;
        passed = pass;
        $display("%s: count %0d, pass %0b, done after %0d tck cycles", what, got, passed, waited);
        check(passed == (finished && got != 0 && got >= low && got <= high),
              $sformatf("%s: pass %0b agrees with count %0d and limits %0d to %0d", what, passed, got, low, high));
    endtask

    task automatic expect_count(input int got, input real expected, input string what);
        check(near(got, expected), $sformatf("%s: count %0d, predicted %.2f", what, got, expected));
    endtask

    task automatic expect_timeout(input int got, input bit passed, input string what);
        check(!passed, {what, ": time-out fails"});
        check(got == 0, $sformatf("%s: count %0d after a time-out, 0 expected", what, got));
    endtask

    // SEQUENCE
    initial begin : steps
        int got, waited, equal_hits, base;
        bit passed, finished;
        real first_start, full_period, slow_predicted, remainder_min, remainder_max, first_edge, close_min, close_max;

        // reset with the ring running
        rst_n = 1'b0;
        wake_ring("power-up");
        time_ring("power-up");
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        check(!done && !pass && count == 0, "after reset: done, pass and count low");

        // counts inside and outside the limits
        base = $rtoi($floor(predicted));
        measure(base - 8, base + 9, got, passed, waited, "inside");
        expect_count(got, predicted, "inside");
        check(passed, "inside: passes");

        measure($rtoi($ceil(predicted)) + 1, base + 64, got, passed, waited, "below");
        expect_count(got, predicted, "below");
        check(!passed, "below: fails");

        measure(base - 64, base - 1, got, passed, waited, "above");
        expect_count(got, predicted, "above");
        check(!passed, "above: fails");

        // both limits equal to the count; the phase of the two clocks moves the count by one
        equal_hits = 0;
        for (int attempt = 0; attempt < 4 && equal_hits == 0; attempt++) begin
            int limit;
            limit = got;
            measure(limit, limit, got, passed, waited, $sformatf("equal %0d", attempt));
            expect_count(got, predicted, "equal");
            if (got == limit) begin
                check(passed, $sformatf("equal: count %0d on both limits passes", got));
                equal_hits = equal_hits + 1;
            end
        end
        check(equal_hits > 0, "equal: a count met both limits in four tries");

        // a slower ring
        full_period = period;
        ibias = 0.5e-6;
        cycles(2);
        time_ring("half bias");
        check(period > 1.1 * full_period, "half bias: the ring has slowed");
        base = $rtoi($floor(predicted));
        measure(base - 4, base + 5, got, passed, waited, "half bias");
        expect_count(got, predicted, "half bias");
        check(passed, "half bias: passes");
        ibias = 1.0e-6;
        cycles(2);
        time_ring("full bias");
        base = $rtoi($floor(predicted));

        // dead ring
        stop_ring();
        measure(0, 65535, got, passed, waited, "dead ring");
        expect_timeout(got, passed, "dead ring");

        // A ring that stalls mid-window and a dead one give two time-outs, and then the ring
        // restarts mid-window. The limits would pass the stalled count and the restarted one
        // added together.
        wake_ring("before stall");
        time_ring("before stall");
        base = $rtoi($floor(predicted));
        lim_lo = 16'(clip(0.75 * predicted));
        lim_hi = 16'(clip(1.5 * predicted));
        pulse_start();
        cycles(WINDOW * 3 / 5);
        stop_ring();
        wait_done(finished, waited);
        check(finished, "stall: done");
        expect_timeout(count, pass, "stall");

        measure(clip(0.75 * predicted), clip(1.5 * predicted), got, passed, waited, "second time-out");
        expect_timeout(got, passed, "second time-out");

        pulse_start();
        cycles(WINDOW / 2);
        wake_ring("restart");
        first_edge = last_edge;
        wait_done(finished, waited);
        check(finished, "restart: done");
        $display("restart: count %0d, pass %0b, done after %0d tck cycles", count, pass, waited);
        close_min = start_time + WINDOW * TCK_NS;
        close_max = start_time + (WINDOW + TIMEOUT + 4) * TCK_NS;
        remainder_min = (close_min - first_edge) / period - 6.0;
        remainder_max = (close_max - first_edge) / period + 3.0;
        check(!pass, $sformatf("restart: count %0d fails limits %0d to %0d", count, lim_lo, lim_hi));
        check(count >= remainder_min && count <= remainder_max,
              $sformatf("restart: count %0d holds only the restarted part, %.1f to %.1f", count, remainder_min,
                        remainder_max));

        measure(base - 8, base + 9, got, passed, waited, "after restart");
        expect_count(got, predicted, "after restart");
        check(passed, "after restart: passes");

        // A time-out whose ring wakes a few tck cycles after the flush. The next start comes at
        // once, and its window waits for the ring domain to leave reset, so it holds a whole count.
        lim_lo = 16'(base - 8);
        lim_hi = 16'(base + 9);
        pulse_start();
        cycles(WINDOW / 2);
        stop_ring();
        #(start_time + (WINDOW + TIMEOUT + 19) * TCK_NS - wake_ns - $realtime);
        en = 1'b1;
        wait_done(finished, waited);
        check(finished, "wake at time-out: done");
        expect_timeout(count, pass, "wake at time-out");
        measure(base - 8, base + 9, got, passed, waited, "window after wake");
        expect_count(got, predicted, "window after wake");
        check(passed, "window after wake: passes");

        // reset mid-measurement
        lim_lo = 16'(base - 8);
        lim_hi = 16'(base + 9);
        pulse_start();
        cycles(WINDOW / 2);
        #3 rst_n = 1'b0;
        #1 check(!done && !pass && count == 0, "reset mid-window: outputs clear at once");
        cycles(3);
        rst_n = 1'b1;
        waited = 0;
        while (!done && waited < LONGEST) begin
            @(negedge tck);
            waited = waited + 1;
        end
        check(!done, "reset mid-window: the aborted window never completes");
        measure(base - 8, base + 9, got, passed, waited, "after reset");
        expect_count(got, predicted, "after reset");
        check(passed, "after reset: passes");

        // start while busy, as a pulse in the window and as a held level
        lim_lo = 16'(base - 8);
        lim_hi = 16'(base + 9);
        pulse_start();
        first_start = start_time;
        cycles(1);
        pulse_start();
        cycles(WINDOW / 3);
        pulse_start();
        wait_done(finished, waited);
        waited = $rtoi(($realtime - first_start) / TCK_NS);
        check(finished && waited <= LONGEST,
              $sformatf("busy: done %0d tck cycles after the first start, at most %0d", waited, LONGEST));
        expect_count(count, predicted, "busy");
        check(pass, "busy: passes");
        waited = 0;
        while (done && waited < LONGEST) begin
            @(negedge tck);
            waited = waited + 1;
        end
        check(done, "busy: no second measurement follows");

        start = 1'b1;
        cycles(1);
        check(!done, "held start: measurement begins");
        wait_done(finished, waited);
        check(finished, "held start: done");
        expect_count(count, predicted, "held start");
        cycles(LONGEST);
        check(done, "held start: a held start measures once");
        start = 1'b0;
        cycles(2);

        // saturation on a long window
        slow_predicted = SLOW_WINDOW * SLOW_TCK_NS / period;
        lim_lo = 16'd60000;
        lim_hi = 16'hffff;
        @(negedge slow_tck) slow_start = 1'b1;
        @(negedge slow_tck) slow_start = 1'b0;
        waited = 0;
        while (!slow_done && waited < SLOW_WINDOW + 2 * TIMEOUT + 16) begin
            @(negedge slow_tck);
            waited = waited + 1;
        end
        check(slow_done, "saturation: done");
        check(slow_predicted > 65536.0 && slow_count == 16'hffff,
              $sformatf("saturation: count %0d for %.0f ring cycles", slow_count, slow_predicted));
        check(slow_pass, "saturation: passes up to all ones");

        $display("%0d checks, %0d failed", checks, failures);
        $display("failures = %0d", failures);
        $display("bench finished");
        $finish;
    end

    // WATCHDOG
    initial begin
        #50ms;
        $display("FAILED watchdog at %0t", $realtime);
        $fatal(1, "bench did not finish");
    end

endmodule
