// Kalvi real-number model: the converter from D to the voltage on IOUT.
//
// kalvi_dac_model wraps the RTL logic around kalvi_dac_core_model, which
// holds the retiming latches, the 19 switch pairs and the output node. The
// latches pass the logic's outputs while CLK is low (or RST_N is low), so the
// output moves on the falling edge of CLK, one and a half periods after the
// rising edge that took D. Each switch pair on IOUT gives its weight times the
// unit current, less its units' output conductance times the output's
// distance from mid scale, and the output settles to the voltage at which the
// load carries that current with one time constant.

`timescale 1ns / 1ps

module kalvi_dac_core_model #(
    parameter        PARAMETERS = "kalvi_model.params",
    parameter real   LOAD_OHM = 37.5,
    parameter real   STEP_NS = 0.01
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [14:0] T,
    input  logic [3:0]  B,
    input  logic [3:0]  TRIM,
    output real         IOUT
);

    localparam int PAIRS = 19;

    // units behind each switch pair, binary weights first: B0..B3, T0..T14
    function automatic int units(int pair);
        return pair < 4 ? (1 << pair) : 16;
    endfunction

    // characterised figures
    real weight [PAIRS];            // switch-pair current at mid_v, in units
    real unit_current_a;
    real unit_conductance_s;
    real mid_v;
    real tau_s;
    int  trim_code;

    // parameter file: one "name value" or "weight PAIR value" a line, '#' starts a comment
    initial begin : read_parameters
        int    file, pair, found, slot;
        string line, name;
        real   value;
        bit    weight_seen [PAIRS];
        bit    [4:0] given;

        given = '0;
        foreach (weight_seen[pair]) weight_seen[pair] = 0;
        file = $fopen(PARAMETERS, "r");
        if (file == 0) $fatal(1, "kalvi_dac_core_model: cannot open %s", PARAMETERS);
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if ($sscanf(line, "%s", name) != 1) continue;
            if (name == "weight") begin
                found = $sscanf(line, "%s %d %f", name, pair, value);
                if (found != 3 || pair < 0 || pair >= PAIRS || weight_seen[pair])
                    $fatal(1, "kalvi_dac_core_model: bad line in %s: %s", PARAMETERS, line);
                weight[pair] = value;
                weight_seen[pair] = 1;
            end else begin
                found = $sscanf(line, "%s %f", name, value);
                if (found != 2) $fatal(1, "kalvi_dac_core_model: bad line in %s: %s", PARAMETERS, line);
                if (name == "unit_current_a") begin
                    unit_current_a = value;
                    slot = 0;
                end else if (name == "unit_conductance_s") begin
                    unit_conductance_s = value;
                    slot = 1;
                end else if (name == "mid_v") begin
                    mid_v = value;
                    slot = 2;
                end else if (name == "tau_s") begin
                    tau_s = value;
                    slot = 3;
                end else if (name == "trim_code") begin
                    trim_code = int'(value);
                    slot = 4;
                end else
                    $fatal(1, "kalvi_dac_core_model: unknown parameter %s in %s", name, PARAMETERS);
                if (given[slot]) $fatal(1, "kalvi_dac_core_model: %s gives %s twice", PARAMETERS, name);
                given[slot] = 1;
            end
        end
        $fclose(file);

        foreach (weight_seen[pair])
            if (!weight_seen[pair]) $fatal(1, "kalvi_dac_core_model: %s gives no weight %0d", PARAMETERS, pair);
        if (given != '1) $fatal(1, "kalvi_dac_core_model: %s lacks a named parameter", PARAMETERS);
        if (unit_current_a <= 0 || tau_s <= 0)
            $fatal(1, "kalvi_dac_core_model: unit current and time constant must be positive");
    end

    // retiming latches, transparent while CLK is low or RST_N is low
    logic [PAIRS-1:0] steered;

    always_latch
        if (!CLK || !RST_N) steered = {T, B};

    // bias trim law: dac_bias mirrors 55 fixed units and one unit a trim step
    function automatic real trim_gain(logic [3:0] code);
        return (55.0 + code) / (55.0 + trim_code);
    endfunction

    // output at which the load carries the steered current:
    // V = R * sum_on(w * Iu - n * g * (V - Vmid))
    real target;

    always @* begin : solve_output
        real current, conductance;
        current = 0.0;
        conductance = 0.0;
        for (int pair = 0; pair < PAIRS; pair++)
            if (steered[pair]) begin
                current += weight[pair] * unit_current_a * trim_gain(TRIM);
                conductance += units(pair) * unit_conductance_s;
            end
        target = LOAD_OHM * (current + conductance * mid_v) / (1.0 + LOAD_OHM * conductance);
    end

    // first-order settling, exact over each step
    initial IOUT = 0.0;

    always #(STEP_NS) IOUT = target + (IOUT - target) * $exp(-STEP_NS * 1e-9 / tau_s);

endmodule

module kalvi_dac_model #(
    parameter        PARAMETERS = "kalvi_model.params",
    parameter real   LOAD_OHM = 37.5,
    parameter real   STEP_NS = 0.01
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [7:0] D,
    input  logic [3:0] TRIM,
    output real        IOUT
);

    logic [14:0] T;
    logic [3:0]  B;

    kalvi_logic logic_block (
        .CLK  (CLK),
        .RST_N(RST_N),
        .D    (D),
        .T    (T),
        .B    (B)
    );

    kalvi_dac_core_model #(
        .PARAMETERS(PARAMETERS),
        .LOAD_OHM  (LOAD_OHM),
        .STEP_NS   (STEP_NS)
    ) core (
        .CLK  (CLK),
        .RST_N(RST_N),
        .T    (T),
        .B    (B),
        .TRIM (TRIM),
        .IOUT (IOUT)
    );

endmodule
