// Self-checking testbench of kalvi_logic inside the real-number model

`timescale 1ns / 1ps

module logic_bench;

    import logic_checks::*;

    parameter PARAMETERS = "ideal_converter.params";
    parameter SEED = 1871;

    localparam int RANDOM_CODES = 1000;
    localparam int REPORTED = 20;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [7:0] D = 8'd0;
    logic [3:0] TRIM = 4'd8;
    real        IOUT;

    kalvi_dac_model #(.PARAMETERS(PARAMETERS)) dut (.*);

    // reference pipeline: input register, output register, retiming latch
    int taken = 0;
    int registered = 0;
    int latched = 0;
    bit in_reset = 1'b0;

    int checks = 0;
    int failures = 0;
    int seed = SEED;

    task automatic set_reset(input bit asserted);
        RST_N = !asserted;
        in_reset = asserted;
        if (asserted) begin
            taken = 0;
            registered = 0;
            latched = 0;
        end
    endtask

    // the output must hold the latched code, settled, with every bit known
    task automatic check_output();
        real level;
        int  unknown;

        level = level_lsb(IOUT);
        unknown = unknown_bits(dut.logic_block.T, 15) + unknown_bits(dut.logic_block.B, 4)
                + unknown_bits(dut.core.steered, 19);
        checks++;
        if (unknown != 0 || !reads_as(level, latched)) begin
            failures++;
            if (failures <= REPORTED)
                $display("failure at %0.1f ns: expected code %0d, output %0.3f LSB, %0d unknown bits",
                         $realtime, latched, level, unknown);
        end
    endtask

    // One clock period, starting 2 ns after a falling edge. RST_N takes the
    // level RESET in the low phase, or 2 ns after the rising edge when
    // HIGH_PHASE is set, where only RST_N keeps the latches open.
    task automatic cycle(input int code, input bit reset = 1'b0, input bit high_phase = 1'b0);
        D = code;
        if (!high_phase) set_reset(reset);

        #3 CLK = 1'b1;
        if (!in_reset) begin
            registered = taken;
            taken = code;
        end

        #2 if (high_phase) set_reset(reset);
        #2.9 check_output();

        #0.1 CLK = 1'b0;
        latched = registered;
        #2;
    endtask

    initial begin : stimulus
        int code;

        // RST_N falls from unknown after time zero, so that no flip-flop can miss the edge
        #2 repeat (3) cycle(0, 1'b1);

        // every code, one LSB up, then one LSB down
        for (code = 0; code < 256; code++) cycle(code);
        for (code = 255; code >= 0; code--) cycle(code);

        // full-scale steps
        repeat (4) begin
            cycle(0);
            cycle(255);
        end
        cycle(0);

        // segment carries, 15/16 to 239/240, with the major carry at 127/128
        for (int segment = 1; segment < 16; segment++) begin
            cycle(16 * segment - 1);
            cycle(16 * segment);
            cycle(16 * segment - 1);
            cycle(16 * segment);
        end

        // random codes, with reset asserted in the low phase and then in the high phase
        for (int index = 0; index < RANDOM_CODES; index++) begin
            code = $random(seed) & 8'hff;
            if (index >= 400 && index < 403) cycle(code, 1'b1);
            else if (index >= 700 && index < 702) cycle(code, 1'b1, 1'b1);
            else if (index == 702) cycle(code, 1'b0, 1'b1);
            else cycle(code);
        end

        // flush the last two codes
        repeat (2) cycle(0);

        $display("logic_bench checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
