// ----------------------------------------------------------------------------
// ocotap_common.sv    States, sizes and codes shared by the logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

package ocotap_common;

    typedef enum logic [3:0] {
        OFF,
        BIAS_SETTLE,
        DCO_START,
        BAND_SEARCH,
        PROPORTIONAL_TRIM,
        INTEGRAL_TRIM,
        TRACKING,
        LOCKED,
        STANDBY,
        FAIL
    } state_t;

    // ------------------------------------------------------------------------
    // Sizes
    // ------------------------------------------------------------------------
    localparam int COUNT_BITS       = 18;
    localparam int ACCUMULATOR_BITS = 21;
    localparam int FRACTION_BITS    = 14;
    localparam int KI_BITS          = 14;
    localparam int DITHER_BITS      = 10;

    // ------------------------------------------------------------------------
    // Timing in clk125 cycles
    // ------------------------------------------------------------------------
    localparam int BIAS_SETTLE_CYCLES = 250;
    localparam int DCO_START_CYCLES   = 25;
    localparam int SETTLE_CYCLES      = 32;
    localparam int SHORT_WINDOW       = 512;       // 1024 reference cycles
    localparam int LONG_WINDOW        = 8192;      // 16384 reference cycles
    localparam int RESTART_CYCLES     = 4;
    localparam int EXIT_MASK_CYCLES   = 125;
    localparam int GEAR_CYCLES        = 188;
    localparam int GEAR_SHIFT         = 4;         // geared Ki 16 times
    localparam int GEAR_TEST_CYCLES   = 25;
    localparam int RAIL_CYCLES        = 256;

    // ------------------------------------------------------------------------
    // Calibration targets
    // ------------------------------------------------------------------------
    localparam int SHORT_TARGET    = 1024;
    localparam int LONG_TARGET     = 16384;
    localparam int BAND_TOLERANCE  = 64;
    localparam int GAIN_TARGET     = 5900;         // dN (15 + 2 ICP) for 0.72 GHz
    localparam int GAIN_TOLERANCE  = 590;
    localparam int KI_SCALE        = 4581;         // Ki = ki_target 4581 / (16 dN)
    localparam int KI_SKIP_SCALE   = 146;          // Ki = ki_target 146 / 64
    localparam int ICP_DEFAULT     = 7;
    localparam int FINE_MIDDLE     = 64;
    localparam int FINE_LOW_POINT  = 32;
    localparam int FINE_HIGH_POINT = 96;

    // ------------------------------------------------------------------------
    // Codes
    // ------------------------------------------------------------------------
    function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] value);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = value[COUNT_BITS-1];
        for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ value[bit_index];
        return binary;
    endfunction

    function automatic logic [2:0] thermometer3(input logic [1:0] value);
        logic [2:0] lines;
        for (int line = 0; line < 3; line++)
            lines[line] = line < value;
        return lines;
    endfunction

    function automatic logic [30:0] thermometer31(input logic [4:0] value);
        logic [30:0] lines;
        for (int line = 0; line < 31; line++)
            lines[line] = line < value;
        return lines;
    endfunction

endpackage
