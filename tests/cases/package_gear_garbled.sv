package ocotap_common;
    localparam int GEAR_CYCLES      = 188;
    localparam int GEAR_TEST_CYCLES = 5 * 5;
    localparam int GEAR_SHIFT       = 3;
    localparam int GEAR_SHIFT       = 4;
endpackage
