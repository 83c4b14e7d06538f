// Kalvi input logic: registers the code, decodes the upper nibble and
// registers the 19 switch controls for the retiming latches.
//
// D is taken on the rising edge of CLK. The upper nibble becomes a
// 15-bit thermometer code (T[j] is set when D[7:4] > j) and the lower
// nibble passes straight through as the binary weights. Both go into
// the output register on the next rising edge, so every bit leaves a
// flip-flop and the level shifters see no decoder glitches. RST_N clears
// both registers at once, which drives code 0 onto the switches.

module kalvi_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [7:0]  D,
    output logic [14:0] T,
    output logic [3:0]  B
);

    logic [7:0]  code;
    logic [14:0] thermometer;

    // input register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            code <= 8'd0;
        else
            code <= D;
    end

    // thermometer decoder
    always_comb begin
        for (int j = 0; j < 15; j++)
            thermometer[j] = (code[7:4] > 4'(j));
    end

    // output register
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            T <= 15'd0;
            B <= 4'd0;
        end else begin
            T <= thermometer;
            B <= code[3:0];
        end
    end

endmodule
