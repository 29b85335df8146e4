// ----------------------------------------------------------------------------
// modulator_tb.sv    Mean fine code of the dithered lines
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module modulator_tb;

    parameter int KI   = 37;
    parameter int HOLD = 4096;
    parameter int RAMP = 3000;

    localparam int  FRACTION_BITS = 14;
    localparam int  TOP           = (1 << 21) - 1;
    localparam real UNIT          = real'(1 << FRACTION_BITS);
    localparam real RESOLUTION    = 1.0 / 1024;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic        clk125 = 1'b0;
    logic        running = 1'b0;
    logic [1:0]  early = 2'b01;
    logic        manual_fine = 1'b0;
    logic [6:0]  fine_register = 7'd64;
    logic        calibrating = 1'b0;
    logic [20:0] accumulator;
    logic [6:0]  fine_code;
    logic [2:0]  fine_lsb;
    logic [30:0] fine_msb;
    logic        geared;

    always #4 clk125 = ~clk125;

    ocotap_integral dut (
        .clk125           (clk125),
        .running          (running),
        .early            (early),
        .integrate        (1'b1),
        .hold_integral    (1'b0),
        .manual_fine      (manual_fine),
        .fine_register    (fine_register),
        .calibrating      (calibrating),
        .calibration_fine (7'd32),
        .load             (1'b0),
        .freeze           (1'b0),
        .ki               (14'(KI)),
        .gear_start       (1'b0),
        .gear_off         (1'b0),
        .accumulator      (accumulator),
        .fine_code        (fine_code),
        .fine_lsb         (fine_lsb),
        .fine_msb         (fine_msb),
        .geared           (geared)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int checks = 0;
    int errors = 0;

    task automatic check(input string what, input bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s at %0.1f ns", what, $realtime);
        end
    endtask

    function automatic int lines_code();
        return $countones(fine_lsb) + 4 * $countones(fine_msb);
    endfunction

    // Lines and accumulator are read on falling edges, where both hold the
    // values of the same rising edge. Every line code must be the floor of
    // the accumulator or one above it, and stay inside 0..127.
    real line_sum;
    real value_sum;
    int  line_low;
    int  line_high;

    task automatic measure(input logic [1:0] pattern, input int cycles);
        int  code;
        real value;
        line_sum  = 0.0;
        value_sum = 0.0;
        line_low  = 127;
        line_high = 0;
        repeat (cycles) begin
            @(negedge clk125);
            early = pattern;
            code  = lines_code();
            value = real'(accumulator) / UNIT;
            check($sformatf("line code %0d for accumulator %0.4f", code, value),
                  code == int'(accumulator >> FRACTION_BITS) ||
                  (code == int'(accumulator >> FRACTION_BITS) + 1 && code <= 127));
            check("thermometer lines", (fine_lsb & (fine_lsb + 3'd1)) == 0 &&
                                       (fine_msb & (fine_msb + 31'd1)) == 0);
            check("undithered fine code", fine_code == accumulator[20:FRACTION_BITS]);
            line_sum  += real'(code);
            value_sum += value;
            if (code < line_low)  line_low  = code;
            if (code > line_high) line_high = code;
        end
    endtask

    // The mean may miss the accumulator by the fraction below the top ten
    // bits and by the residue left at the start, at most one carry.
    task automatic check_mean(input string what, input int cycles);
        real miss;
        real tolerance;
        miss      = line_sum / cycles - value_sum / cycles;
        tolerance = RESOLUTION + 1.0 / cycles;
        check($sformatf("%s mean miss %0.6f beyond %0.6f", what, miss, tolerance),
              miss <= tolerance && miss >= -tolerance);
        $display("%s mean lines = %0.6f accumulator = %0.6f", what, line_sum / cycles,
                 value_sum / cycles);
    endtask

    task automatic set_code(input int code);
        @(negedge clk125);
        fine_register = 7'(code);
        manual_fine   = 1'b1;
        @(negedge clk125);
        manual_fine = 1'b0;
    endtask

    task automatic walk(input logic [1:0] pattern, input int cycles);
        repeat (cycles) begin
            @(negedge clk125);
            early = pattern;
        end
        @(negedge clk125);
        early = 2'b01;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int steps_list [6] = '{1, 7, 55, 110, 221, 222};
    int last_value;

    initial begin
        #21 running = 1'b1;

        // held points, fraction from a few steps to almost one code
        for (int point = 0; point < 6; point++) begin
            set_code(64);
            walk(2'b00, steps_list[point]);
            last_value = accumulator;
            measure(2'b01, HOLD);
            check("held accumulator", accumulator == 21'(last_value));
            check_mean($sformatf("held at %0.4f", real'(last_value) / UNIT), HOLD);
            check("two line codes on a held fraction",
                  (last_value >> 4) % 1024 == 0 ? line_high == line_low
                                                : line_high == line_low + 1);
        end
        $display("held points = %0d", 6);

        // ramps in both directions
        set_code(60);
        measure(2'b00, RAMP);
        check_mean("rising ramp", RAMP);
        check("rising ramp spans", line_high - line_low >= (2 * KI * RAMP) >> FRACTION_BITS);
        $display("rising ramp codes = %0d to %0d", line_low, line_high);
        measure(2'b11, RAMP);
        check_mean("falling ramp", RAMP);
        $display("falling ramp codes = %0d to %0d", line_high, line_low);

        // upper rail: saturated, then one step below with the carry dropped
        set_code(126);
        walk(2'b00, (TOP - accumulator) / (2 * KI) + 8);
        check("upper rail reached", accumulator == 21'(TOP));
        measure(2'b01, HOLD);
        check("lines at 127 on the upper rail", line_low == 127 && line_high == 127);
        $display("upper rail codes = %0d to %0d", line_low, line_high);
        walk(2'b11, 1);
        measure(2'b01, HOLD);
        check("lines at 127 one step below the upper rail", line_low == 127 && line_high == 127);

        // lower rail: saturated, then a fraction above it
        set_code(1);
        walk(2'b11, (1 << FRACTION_BITS) / (2 * KI) + 8);
        check("lower rail reached", accumulator == 21'd0);
        measure(2'b01, HOLD);
        check("lines at 0 on the lower rail", line_low == 0 && line_high == 0);
        $display("lower rail codes = %0d to %0d", line_low, line_high);
        walk(2'b00, 100);
        measure(2'b01, HOLD);
        check_mean("just above the lower rail", HOLD);
        check("lower rail dithers to 1", line_low == 0 && line_high == 1);

        // no dither on a calibration code
        @(negedge clk125);
        calibrating = 1'b1;
        repeat (2) @(negedge clk125);
        line_low = 127;
        line_high = 0;
        repeat (64) begin
            @(negedge clk125);
            if (lines_code() < line_low)  line_low  = lines_code();
            if (lines_code() > line_high) line_high = lines_code();
        end
        check("calibration code held", line_low == 32 && line_high == 32);
        calibrating = 1'b0;

        $display("modulator_tb KI=%0d: %0d checks, %0d errors", KI, checks, errors);
        if (errors == 0 && checks > 0) $display("PASS");
        else                           $display("FAIL modulator_tb");
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL modulator_tb timed out");
        $finish;
    end

endmodule
