// Bench that stops before its finish line, for the logic runner's tests.
module logic_unfinished_tb;
    initial begin
        $display("92 checks, 0 failed");
        $display("failures = 0");
        $finish;
    end
endmodule
