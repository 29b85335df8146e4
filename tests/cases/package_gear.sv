package ocotap_common;
    localparam int GEAR_CYCLES      = 188;
    localparam int GEAR_TEST_CYCLES = 25;   // localparam int GEAR_SHIFT = 9;
    localparam int GEAR_SHIFT       = 4;
endpackage
