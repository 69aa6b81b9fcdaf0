// Bench that does not compile, for the logic runner's tests.
module logic_broken_tb;
    initial begin
        $display("failures = 0")
    end
endmodule
