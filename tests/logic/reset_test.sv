// Reset test of kalvi_logic and the retiming latches: stopped clock and power-up

`timescale 1ns / 1ps

module reset_test;

    import logic_checks::*;

    parameter PARAMETERS = "ideal_converter.params";
    parameter SEED = 613;

    logic [3:0] trim = 4'd8;

    // clocked with random codes, then CLK stopped high on code 255
    logic       clock = 1'b0;
    logic       reset_n;
    logic [7:0] code = 8'd0;
    real        output_v;

    kalvi_dac_model #(.PARAMETERS(PARAMETERS)) stopped
        (.CLK(clock), .RST_N(reset_n), .D(code), .TRIM(trim), .IOUT(output_v));

    // powered up with CLK high and D never driven
    logic       power_clock = 1'b1;
    logic       power_reset_n;
    logic [7:0] power_code;
    real        power_output_v;

    kalvi_dac_model #(.PARAMETERS(PARAMETERS)) powered
        (.CLK(power_clock), .RST_N(power_reset_n), .D(power_code), .TRIM(trim), .IOUT(power_output_v));

    function automatic int stopped_unknowns();
        return unknown_bits(stopped.logic_block.T, 15) + unknown_bits(stopped.logic_block.B, 4)
             + unknown_bits(stopped.core.steered, 19);
    endfunction

    function automatic int powered_unknowns();
        return unknown_bits(powered.logic_block.T, 15) + unknown_bits(powered.logic_block.B, 4)
             + unknown_bits(powered.core.steered, 19);
    endfunction

    task automatic expect_code(input string name, input string when, input real volts, input int wanted,
                               inout int failures);
        if (!reads_as(level_lsb(volts), wanted)) begin
            failures++;
            $display("%s: output %0.3f LSB %s, expected code %0d", name, level_lsb(volts), when, wanted);
        end
    endtask

    // CLK is high from time zero by its declaration, which makes no edge.
    // RST_N goes from unknown to low at 1 ns rather than at time zero: an
    // X-to-0 change at time zero reaches the flip-flops only if their
    // processes are already waiting, and the language leaves that order open.
    initial begin : power_up
        int failures;

        failures = 0;
        #1 power_reset_n = 1'b0;
        #4 expect_code("power_up", "in reset", power_output_v, 0, failures);
        $display("logic_reset power_up unknowns %0d failures %0d", powered_unknowns(), failures);
    end

    initial begin : stopped_clock
        int seed, failures;

        seed = SEED;
        failures = 0;
        #2 reset_n = 1'b0;
        #5 reset_n = 1'b1;

        // a rising edge every 10 ns, data 3 ns ahead of it
        repeat (20) begin
            #1 code = $random(seed) & 8'hff;
            #3 clock = 1'b1;
            #5 clock = 1'b0;
            #1;
        end
        repeat (4) begin
            #1 code = 8'd255;
            #3 clock = 1'b1;
            #5 clock = 1'b0;
            #1;
        end
        #4 clock = 1'b1;

        #5 expect_code("stopped_clock", "before reset", output_v, 255, failures);
        reset_n = 1'b0;
        #5 expect_code("stopped_clock", "in reset", output_v, 0, failures);
        $display("logic_reset stopped_clock unknowns %0d failures %0d", stopped_unknowns(), failures);
        $finish;
    end

endmodule
