// Test input: a testbench that stops with $fatal after its summary
module logic_bench;
    parameter PARAMETERS = "none";
    initial begin
        $display("logic_bench checks 1586 failures 0");
        $fatal(1, "stopped");
    end
endmodule
