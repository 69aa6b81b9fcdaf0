// Frequency of the real-number model at a list of bias points, timed from its clk edges.
`timescale 1ns / 1ps

module subring_model_tb;
    `include "subring_model_params.svh"

    localparam integer PERIODS = 20;     // timed at each point
    localparam real WAKE_NS = 100.0;     // a short wake-up, which no figure here reads
    localparam real LIMIT_NS = 1.0e6;

    reg en;
    real ibias, vdd;
    wire clk;

    subring_model #(.F0_HZ(SUBRING_F0_HZ), .A(SUBRING_A), .KV(SUBRING_KV), .WAKE_NS(WAKE_NS)) dut (
        .en(en), .ibias(ibias), .vdd(vdd), .clk(clk));

    // POINTS
    // Each point is a cold start: the inputs are set with en low, the first period after
    // the wake-up is skipped, and PERIODS rising edges are timed. A point that makes no
    // PERIODS edges within LIMIT_NS fails, and so does a clk that runs on once en is low.
    reg [8*1024-1:0] path;
    integer file, index, found;
    real current, supply, first, last;

    initial begin
        en = 1'b0;
        ibias = 0.0;
        vdd = 0.0;
        if (!$value$plusargs("points=%s", path)) $fatal(1, "subring_model_tb: no +points=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "subring_model_tb: cannot open %0s", path);
        index = 0;
        found = $fscanf(file, "%f %f\n", current, supply);
        while (found == 2) begin
            ibias = current;
            vdd = supply;
            fork
                begin
                    #1 en = 1'b1;
                    @(posedge clk);
                    @(posedge clk);
                    first = $realtime;
                    repeat (PERIODS) @(posedge clk);
                    last = $realtime;
                end
                begin
                    #(LIMIT_NS);
                    $fatal(1, "subring_model_tb: point %0d made no %0d clk periods in %g ns", index, PERIODS, LIMIT_NS);
                end
            join_any
            disable fork;
            en = 1'b0;
            wait (clk == 1'b0);
            #(2.0 * (last - first) / PERIODS);
            if (clk !== 1'b0) $fatal(1, "subring_model_tb: clk is not low after en fell at point %0d", index);
            $display("freq_hz %0d %.12e", index, PERIODS * 1.0e9 / (last - first));
            index = index + 1;
            found = $fscanf(file, "%f %f\n", current, supply);
        end
        if (found != -1) $fatal(1, "subring_model_tb: line %0d of %0s is not two numbers", index + 1, path);
        $fclose(file);
        $finish(0);
    end

endmodule
