// Readings shared by the logic testbenches

package logic_checks;

    localparam real LSB_V = 0.7 / 255;

    // unknown or high-impedance bits among the lowest WIDTH of VALUE
    function automatic int unknown_bits(input logic [31:0] value, input int width);
        int count = 0;
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] === 1'bx || value[bit_index] === 1'bz) count++;
        return count;
    endfunction

    // output in LSB of the ideal converter
    function automatic real level_lsb(input real volts);
        return volts / LSB_V;
    endfunction

    function automatic int nearest_code(input real level);
        return $rtoi($floor(level + 0.5));
    endfunction

    // a reading counts as the code only within a tenth of an LSB of it
    function automatic bit reads_as(input real level, input int code);
        return nearest_code(level) == code && (level - code) < 0.1 && (code - level) < 0.1;
    endfunction

endpackage
