// Model testbench: the settled output of every code, or with +record the
// output of a coherent code record sampled on a uniform grid

`timescale 1ns / 1ps

module kalvi_model_tb;

    localparam real PERIOD_NS = 10.0;
    localparam int  HOLD_CYCLES = 4;
    localparam int  RECORD = 4096;
    localparam int  POINTS = 20;
    localparam int  LEAD_CYCLES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [7:0] d = 8'd0;
    logic [7:0] codes [RECORD];
    real        iout;

    kalvi_dac_model #(.PARAMETERS("kalvi_model.params")) dut (
        .CLK  (clk),
        .RST_N(rst_n),
        .D    (d),
        .TRIM (4'd8),
        .IOUT (iout)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    end

    // static levels: D moves on falling edges and reaches the output two
    // periods later, so each code is read a nanosecond before the next one
    initial if (!$test$plusargs("record")) begin
        @(posedge rst_n);
        for (int code = 0; code < 256; code++) begin
            @(negedge clk) d = 8'(code);
            #(HOLD_CYCLES * PERIOD_NS - 1.0);
            $display("level %0d %.9e", code, iout);
        end
        $finish;
    end

    // record: it repeats, so the lead-in plays its tail ahead of code 0
    initial if ($test$plusargs("record")) begin
        $readmemh("kalvi_model_codes.hex", codes);
        foreach (codes[n])
            if ($isunknown(codes[n])) $fatal(1, "kalvi_model_tb: record code %0d is missing", n);
        @(posedge rst_n);
        for (int n = -LEAD_CYCLES; ; n++)
            @(negedge clk) d = codes[(n + RECORD) % RECORD];
    end

    // Code 0 of the record is applied LEAD_CYCLES + 1 falling edges after
    // reset and reaches the output two periods later. The grid sits 5 ps off
    // the model's 10 ps update steps, so no sample races an update.
    initial if ($test$plusargs("record")) begin
        @(posedge rst_n);
        repeat (LEAD_CYCLES + 3) @(negedge clk);
        #0.005;
        for (int k = 0; k < RECORD * POINTS; k++) begin
            $display("sample %.9e", iout);
            #(PERIOD_NS / POINTS);
        end
        $finish;
    end

endmodule
