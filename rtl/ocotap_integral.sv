// ----------------------------------------------------------------------------
// ocotap_integral.sv    Accumulator, Ki gear and fine modulator
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_integral
    import ocotap_common::*;
(
    input  logic                        clk125,
    input  logic                        running,
    input  logic [1:0]                  early,
    input  logic                        integrate,
    input  logic                        hold_integral,
    input  logic                        manual_fine,
    input  logic [6:0]                  fine_register,
    input  logic                        calibrating,
    input  logic [6:0]                  calibration_fine,
    input  logic                        load,
    input  logic                        freeze,
    input  logic [KI_BITS-1:0]          ki,
    input  logic                        gear_start,
    input  logic                        gear_off,

    output logic [ACCUMULATOR_BITS-1:0] accumulator,
    output logic [6:0]                  fine_code,
    output logic [2:0]                  fine_lsb,
    output logic [30:0]                 fine_msb,
    output logic                        geared
);

    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_MAX = '1;
    localparam logic [ACCUMULATOR_BITS-1:0] ACCUMULATOR_START =
        {7'(FINE_MIDDLE), FRACTION_BITS'(0)};

    // ------------------------------------------------------------------------
    // Step
    // ------------------------------------------------------------------------
    // early = 1 means the divided edge came first, so the DCO is fast and the
    // fine code must fall. Mixed samples cancel.
    logic                        both_late;
    logic                        both_early;
    logic [KI_BITS+GEAR_SHIFT:0] step;
    logic [ACCUMULATOR_BITS:0]   raised;
    logic [ACCUMULATOR_BITS:0]   lowered;
    logic [ACCUMULATOR_BITS-1:0] accumulator_next;
    logic                        stepping;

    assign both_late  = early == 2'b00;
    assign both_early = early == 2'b11;

    assign step    = {GEAR_SHIFT'(0), ki, 1'b0} << (geared ? GEAR_SHIFT : 0);
    assign raised  = {1'b0, accumulator} + (ACCUMULATOR_BITS + 1)'(step);
    assign lowered = {1'b0, accumulator} - (ACCUMULATOR_BITS + 1)'(step);

    assign accumulator_next =
        both_late  ? (raised[ACCUMULATOR_BITS]  ? ACCUMULATOR_MAX : raised[ACCUMULATOR_BITS-1:0])  :
        both_early ? (lowered[ACCUMULATOR_BITS] ? '0              : lowered[ACCUMULATOR_BITS-1:0]) :
                     accumulator;

    assign stepping = integrate && !hold_integral && !freeze && !calibrating && !manual_fine;

    // ------------------------------------------------------------------------
    // Accumulator and fine code
    // ------------------------------------------------------------------------
    logic [6:0]                  code_next;
    logic [6:0]                  stepped_code;
    logic [ACCUMULATOR_BITS-1:0] accumulator_kept;

    assign stepped_code     = accumulator_next[ACCUMULATOR_BITS-1:FRACTION_BITS];
    assign accumulator_kept = stepping ? accumulator_next : accumulator;

    always_comb begin
        code_next = fine_code;
        if (freeze)           code_next = fine_code;
        else if (calibrating) code_next = calibration_fine;
        else if (load)        code_next = 7'(FINE_MIDDLE);
        else if (manual_fine) code_next = fine_register;
        else if (stepping)    code_next = stepped_code;
    end

    // ------------------------------------------------------------------------
    // Fine modulator
    // ------------------------------------------------------------------------
    // In tracking the lines carry the code plus the carry of a first-order
    // error-feedback modulator on the top DITHER_BITS of the fraction, so
    // their mean follows the accumulator to 1/1024 code. A whole fine step
    // would otherwise follow a small reference phase tone through the
    // samples and add its own gain to the jitter transfer. At code 127 the
    // carry is dropped to stay inside the bank. The lock detector keeps the
    // undithered code.
    logic                   modulating;
    logic [DITHER_BITS-1:0] residue;
    logic [DITHER_BITS:0]   dither_sum;
    logic                   carry;
    logic [6:0]             line_code;

    assign modulating = !freeze && !calibrating && !load && !manual_fine;
    assign dither_sum = {1'b0, residue}
                      + {1'b0, accumulator_kept[FRACTION_BITS-1 -: DITHER_BITS]};
    assign carry      = modulating && dither_sum[DITHER_BITS] && code_next != 7'd127;
    assign line_code  = code_next + 7'(carry);

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    // The lines are decoded from the next code, so they change on the same
    // edge as the accumulator and leave the logic from flops.
    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            accumulator <= ACCUMULATOR_START;
            residue     <= '0;
            fine_code   <= 7'(FINE_MIDDLE);
            fine_lsb    <= thermometer3(2'(FINE_MIDDLE));
            fine_msb    <= thermometer31(5'(FINE_MIDDLE >> 2));
        end else begin
            if (load)
                accumulator <= ACCUMULATOR_START;
            else if (manual_fine && !freeze && !calibrating)
                accumulator <= {fine_register, FRACTION_BITS'(0)};
            else if (stepping)
                accumulator <= accumulator_next;
            if (load)
                residue <= '0;
            else if (modulating)
                residue <= dither_sum[DITHER_BITS-1:0];
            fine_code <= code_next;
            fine_lsb  <= thermometer3(line_code[1:0]);
            fine_msb  <= thermometer31(line_code[6:2]);
        end

    // ------------------------------------------------------------------------
    // Gear after a standby exit
    // ------------------------------------------------------------------------
    // Ki runs 16 times larger (GEAR_SHIFT) from the exit until the accumulator first turns
    // back or GEAR_CYCLES have passed with the pump on. Turns in the first
    // GEAR_TEST_CYCLES are ignored because the start-up transient of the
    // DCO can flip the first samples.
    logic [7:0] gear_cycles;
    logic       moved_up;
    logic       moved_any;
    logic       reversal;

    assign reversal = moved_any && ((both_late && !moved_up) || (both_early && moved_up));

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            geared      <= 1'b0;
            gear_cycles <= '0;
            moved_up    <= 1'b0;
            moved_any   <= 1'b0;
        end else if (gear_start) begin
            geared      <= !gear_off;
            gear_cycles <= '0;
            moved_any   <= 1'b0;
        end else if (geared) begin
            if (gear_off)
                geared <= 1'b0;
            if (integrate) begin
                gear_cycles <= gear_cycles + 1'b1;
                if (gear_cycles == 8'(GEAR_CYCLES - 1) ||
                    (reversal && stepping && gear_cycles >= 8'(GEAR_TEST_CYCLES)))
                    geared <= 1'b0;
            end
            if (stepping && (both_late || both_early)) begin
                moved_up  <= both_late;
                moved_any <= 1'b1;
            end
        end

endmodule
