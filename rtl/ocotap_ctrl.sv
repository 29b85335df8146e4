// ----------------------------------------------------------------------------
// ocotap_ctrl.sv    PLL control logic at 125 MHz
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// KI is in 2^-14 of a fine code a sample. 146 moves the DCO by about
// 8 kHz a sample at a 0.9 MHz fine step. FRACTION_PRESET is the
// accumulator's fraction at reset, in the same unit.
module ocotap_ctrl #(
    parameter logic [5:0]  COARSE_PRESET = 6'd32,
    parameter logic [6:0]  FINE_PRESET   = 7'd64,
    parameter logic [13:0] FRACTION_PRESET = 14'd0,
    parameter logic [13:0] KI            = 14'd146,
    parameter logic [3:0]  ICP_PRESET    = 4'd8,
    parameter logic [1:0]  TAIL_PRESET   = 2'd1,
    parameter logic [3:0]  RELEASE_CYCLES = 4'd8
) (
    input  logic        ref_clk,
    input  logic        enable,
    input  logic        standby,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_data,
    input  logic [1:0]  early,
    input  logic        div_clk,

    output logic        clk125,
    output logic [5:0]  coarse,
    output logic [2:0]  fine_lsb,
    output logic [30:0] fine_msb,
    output logic [3:0]  icp,
    // FORCE of the pump, renamed because force is a reserved word
    output logic [1:0]  vctrl_force,
    output logic [1:0]  tail,
    output logic        dco_enable,
    output logic        divider_reset,
    output logic        pump_enable,
    output logic        bias_enable,
    output logic        lock,
    output logic        loss_of_lock
);

    // ------------------------------------------------------------------------
    // Sizes
    // ------------------------------------------------------------------------
    localparam int ACCUMULATOR_BITS = 21;
    localparam int FRACTION_BITS    = 14;

    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_MAX    = '1;
    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_PRESET =
        {FINE_PRESET, FRACTION_PRESET};

    function automatic logic [2:0] thermometer3(input logic [1:0] value);
        for (int line = 0; line < 3; line++)
            thermometer3[line] = line < value;
    endfunction

    function automatic logic [30:0] thermometer31(input logic [4:0] value);
        for (int line = 0; line < 31; line++)
            thermometer31[line] = line < value;
    endfunction

    // ------------------------------------------------------------------------
    // Enable synchroniser and clock divider
    // ------------------------------------------------------------------------
    // enable is synchronised on ref_clk, not on clk125, because the divider
    // that makes clk125 is itself held in reset while enable is low.
    logic [1:0] enable_sync;
    logic       running;

    always_ff @(posedge ref_clk or negedge enable)
        if (!enable) enable_sync <= 2'b00;
        else         enable_sync <= {enable_sync[0], 1'b1};

    assign running = enable_sync[1];

    logic clock_divider;

    always_ff @(posedge ref_clk or negedge running)
        if (!running) clock_divider <= 1'b0;
        else          clock_divider <= ~clock_divider;

    assign clk125 = clock_divider;

    // ------------------------------------------------------------------------
    // Block controls
    // ------------------------------------------------------------------------
    logic [3:0] release_count;
    logic       loop_request;

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            release_count <= '0;
            divider_reset <= 1'b1;
            loop_request  <= 1'b0;
            dco_enable    <= 1'b0;
        end else begin
            if (release_count != RELEASE_CYCLES)
                release_count <= release_count + 4'd1;
            divider_reset <= release_count != RELEASE_CYCLES;
            loop_request  <= !divider_reset;
            dco_enable    <= 1'b1;
        end

    // The bias needs no clock, so it follows the enable pin and is settled
    // by the time the synchroniser lets the DCO start.
    assign bias_enable = enable;

    // The pump is enabled on a falling reference edge, half a period away
    // from both inputs of the detector, so its first pair of edges is whole.
    always_ff @(negedge ref_clk or negedge running)
        if (!running) pump_enable <= 1'b0;
        else          pump_enable <= loop_request;

    assign coarse       = COARSE_PRESET;
    assign icp          = ICP_PRESET;
    assign tail         = TAIL_PRESET;
    assign vctrl_force  = 2'b00;
    assign lock         = 1'b0;
    assign loss_of_lock = 1'b0;

    // ------------------------------------------------------------------------
    // Integral path
    // ------------------------------------------------------------------------
    // early = 1 means the divided edge came first, so the DCO is fast and the
    // fine code must fall. Mixed samples cancel.
    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [ACCUMULATOR_BITS-1:0] accumulator_next;
    logic [ACCUMULATOR_BITS:0]   raised;
    logic [ACCUMULATOR_BITS:0]   lowered;
    logic [FRACTION_BITS:0]      step;
    logic                        both_late;
    logic                        both_early;

    assign both_late  = early == 2'b00;
    assign both_early = early == 2'b11;

    assign step    = {KI, 1'b0};
    assign raised  = {1'b0, accumulator} + (ACCUMULATOR_BITS + 1)'(step);
    assign lowered = {1'b0, accumulator} - (ACCUMULATOR_BITS + 1)'(step);

    assign accumulator_next =
        both_late  ? (raised[ACCUMULATOR_BITS]  ? ACCUMULATOR_MAX : raised[ACCUMULATOR_BITS-1:0])  :
        both_early ? (lowered[ACCUMULATOR_BITS] ? '0              : lowered[ACCUMULATOR_BITS-1:0]) :
                     accumulator;

    // Fine decoder
    // The accumulator waits for the pump, so samples taken before the divider
    // runs are never integrated. The lines are decoded from the next accumulator value, so they change
    // on the same edge as the accumulator and leave the logic from flops.
    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            accumulator <= ACCUMULATOR_PRESET;
            fine_lsb    <= thermometer3(FINE_PRESET[1:0]);
            fine_msb    <= thermometer31(FINE_PRESET[6:2]);
        end else if (pump_enable) begin
            accumulator <= accumulator_next;
            fine_lsb    <= thermometer3(accumulator_next[FRACTION_BITS+1:FRACTION_BITS]);
            fine_msb    <= thermometer31(accumulator_next[ACCUMULATOR_BITS-1:FRACTION_BITS+2]);
        end

endmodule
