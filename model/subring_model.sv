// Real-number model of the subring clock: frequency against bias current, supply and corner.
`timescale 1ns / 1ps

module subring_model #(
    parameter real F0_HZ = 16.0e6,  // at 1 uA and 1.8 V
    parameter real A = 1.0,         // bias exponent
    parameter real KV = 0.0,        // per volt
    parameter real WAKE_NS = 1730.0, // en rising to the first clk edge
    parameter real DUTY = 0.53      // clk high fraction, 0.51 to 0.55 over the corners
) (
    input  wire en,
    input  real ibias,              // A
    input  real vdd,                // V
    output reg  clk
);

    // FREQUENCY
    // No bias current gives no frequency, and the ring holds still.
    function real freq_hz(input real current, input real supply);
        if (current > 0.0)
            freq_hz = F0_HZ * ((current / 1.0e-6) ** A) * (1.0 + KV * (supply - 1.8));
        else
            freq_hz = 0.0;
    endfunction

    // ENABLE
    // A fall of en takes effect while clk is low, so the clock stops low after a whole high
    // phase. Every rise is a cold start and waits WAKE_NS before the first edge. The rise
    // count keeps a short low from letting an earlier wake-up through.
    reg running;
    integer rises, woken;

    initial begin
        clk = 1'b0;
        running = 1'b0;
        rises = 0;
        woken = 0;
    end

    always @(posedge en) begin
        rises = rises + 1;
        woken <= #(WAKE_NS) rises;
    end

    always @(woken)
        if (en && woken == rises) running = 1'b1;

    always @(negedge en) begin
        rises = rises + 1;
        running = 1'b0;
    end

    // RING
    // Each phase is taken from the inputs at its start. Where the formula gives no
    // frequency between 0 and 100 GHz (no bias, or a supply far outside the fit), clk stays
    // low and the inputs are looked at again every microsecond.
    function real period_ns(input real current, input real supply);
        real f;
        f = freq_hz(current, supply);
        period_ns = (f > 0.0 && f < 1.0e11) ? 1.0e9 / f : 0.0;
    endfunction

    real period;

    always begin
        wait (running);
        period = period_ns(ibias, vdd);
        if (period > 0.0) begin
            clk = 1'b1;
            #(DUTY * period);
            clk = 1'b0;
            period = period_ns(ibias, vdd);
            #(period > 0.0 ? (1.0 - DUTY) * period : 1000.0);
        end else begin
            #1000.0;
        end
    end

endmodule
