// Test input: a testbench that does not compile
module logic_bench;
    parameter PARAMETERS = "none";
    initial $display("logic_bench checks 1586 failures 0")
endmodule
