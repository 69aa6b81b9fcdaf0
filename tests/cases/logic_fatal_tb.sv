// Bench whose watchdog fires, for the logic runner's tests.
module logic_fatal_tb;
    initial begin
        #10;
        $display("FAILED watchdog at %0t", $realtime);
        $fatal(1, "bench did not finish");
    end
endmodule
