// ----------------------------------------------------------------------------
// integral_tb.sv    Integral path, gear and fine decoder testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module integral_tb;

    parameter int KI          = 146;
    parameter int FINE_PRESET = 64;

    localparam int FRACTION_BITS = 14;
    localparam int DITHER_BITS   = 10;
    localparam int TOP           = (1 << 21) - 1;
    localparam int STEP          = 2 * KI;
    localparam int GEARED        = 32 * KI;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic        clk125 = 1'b0;
    logic        running = 1'b0;
    logic [1:0]  early = 2'b01;
    logic        integrate = 1'b1;
    logic        hold_integral = 1'b0;
    logic        manual_fine = 1'b0;
    logic [6:0]  fine_register = 7'(FINE_PRESET);
    logic        calibrating = 1'b0;
    logic [6:0]  calibration_fine = 7'd32;
    logic        load = 1'b0;
    logic        freeze = 1'b0;
    logic        gear_start = 1'b0;
    logic        gear_off = 1'b0;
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
        .integrate        (integrate),
        .hold_integral    (hold_integral),
        .manual_fine      (manual_fine),
        .fine_register    (fine_register),
        .calibrating      (calibrating),
        .calibration_fine (calibration_fine),
        .load             (load),
        .freeze           (freeze),
        .ki               (14'(KI)),
        .gear_start       (gear_start),
        .gear_off         (gear_off),
        .accumulator      (accumulator),
        .fine_code        (fine_code),
        .fine_lsb         (fine_lsb),
        .fine_msb         (fine_msb),
        .geared           (geared)
    );

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------
    int         checks = 0;
    int         errors = 0;
    int         expected;
    bit [127:0] codes_seen = '0;

    task automatic check(input string what, input bit condition);
        checks++;
        if (!condition) begin
            errors++;
            $display("FAIL %s at %0.1f ns", what, $realtime);
        end
    endtask

    function automatic int clamp(input longint value);
        if (value < 0)   return 0;
        if (value > TOP) return TOP;
        return int'(value);
    endfunction

    function automatic int lines_code();
        return $countones(fine_lsb) + 4 * $countones(fine_msb);
    endfunction

    // Modulator model. It reads the controls before each rising edge and
    // the accumulator after it, which compare() checks on its own.
    int residue_model = 0;
    int line_expected = 64;

    always @(posedge clk125) begin
        bit active;
        bit loading;
        int sum;
        int code;
        active  = running && !freeze && !calibrating && !load && !manual_fine;
        loading = load;
        #1;
        code = accumulator >> FRACTION_BITS;
        if (!running) begin
            residue_model = 0;
            line_expected = 64;
        end else if (loading && !freeze && !calibrating) begin
            residue_model = 0;
            line_expected = 64;
        end else if (active) begin
            sum = residue_model + (accumulator[FRACTION_BITS-1:0] >> (FRACTION_BITS - DITHER_BITS));
            residue_model = sum % (1 << DITHER_BITS);
            line_expected = sum >= (1 << DITHER_BITS) && code != 127 ? code + 1 : code;
        end else if (!freeze) begin
            line_expected = calibrating ? calibration_fine : fine_register;
        end
    end

    // The device state is compared with the model on every falling edge.
    task automatic compare();
        int code;
        code = expected >> FRACTION_BITS;
        check($sformatf("accumulator %0d, expected %0d", accumulator, expected),
              accumulator === 21'(expected));
        check($sformatf("fine_lsb %b for line code %0d", fine_lsb, line_expected),
              fine_lsb === 3'((1 << (line_expected % 4)) - 1));
        check($sformatf("fine_msb %b for line code %0d", fine_msb, line_expected),
              fine_msb === 31'((64'd1 << (line_expected / 4)) - 1));
        check($sformatf("line code %0d for code %0d", line_expected, code),
              line_expected == code || line_expected == code + 1);
        check($sformatf("fine_code %0d for code %0d", fine_code, code), fine_code == 7'(code));
        codes_seen[lines_code()] = 1'b1;
    endtask

    task automatic apply(input logic [1:0] pattern, input int step = STEP);
        @(negedge clk125);
        compare();
        early = pattern;
        if (pattern == 2'b00) expected = clamp(longint'(expected) + step);
        if (pattern == 2'b11) expected = clamp(longint'(expected) - step);
    endtask

    task automatic hold();
        apply(2'b01);
    endtask

    task automatic run(input logic [1:0] pattern, input int cycles, input int step = STEP);
        repeat (cycles) apply(pattern, step);
    endtask

    task automatic pulse_gear();
        @(negedge clk125);
        gear_start = 1'b1;
        @(negedge clk125);
        gear_start = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int start;
    int cycles;

    initial begin
        #21 running = 1'b1;
        expected = 64 << FRACTION_BITS;
        hold();
        check("reset at fine 64", fine_code == 7'd64 && accumulator == 21'(64 << FRACTION_BITS));

        // manual fine code moves the accumulator with it
        @(negedge clk125);
        manual_fine = 1'b1;
        early       = 2'b00;
        @(negedge clk125);
        manual_fine = 1'b0;
        early       = 2'b01;
        expected    = FINE_PRESET << FRACTION_BITS;
        repeat (4) hold();
        check("preset fine code", lines_code() == FINE_PRESET);

        // mixed samples hold
        start = expected;
        repeat (256) begin
            apply(2'b01);
            apply(2'b10);
        end
        repeat (256) begin
            apply(2'b00);
            apply(2'b11);
        end
        hold();
        check("alternating samples hold", expected == start && accumulator == 21'(start));
        $display("fine code after alternating samples = %0d", fine_code);

        // all early
        start = expected;
        run(2'b11, 1024);
        hold();
        check("1024 early samples", accumulator == 21'(clamp(longint'(start) - 1024 * STEP)));
        $display("fine code after 1024 early samples = %0d", fine_code);

        // all late
        start = expected;
        run(2'b00, 2048);
        hold();
        check("2048 late samples", accumulator == 21'(clamp(longint'(start) + 2048 * STEP)));
        $display("fine code after 2048 late samples = %0d", fine_code);

        // upper rail
        cycles = (TOP - expected) / STEP + 16;
        run(2'b00, cycles);
        hold();
        check("upper rail", accumulator == 21'(TOP) && fine_lsb == 3'b111 && fine_msb == '1);
        run(2'b11, 1);
        hold();
        check("one step off the upper rail", accumulator == 21'(TOP - STEP));
        $display("fine code at the upper rail = %0d", fine_code);

        // lower rail
        cycles = expected / STEP + 16;
        run(2'b11, cycles);
        hold();
        check("lower rail", accumulator == 21'd0 && fine_lsb == 3'b000 && fine_msb == '0);
        run(2'b00, 1);
        hold();
        check("one step off the lower rail", accumulator == 21'(STEP));
        $display("fine code at the lower rail = %0d", fine_code);

        // hold integral, freeze and no samples
        start = expected;
        hold_integral = 1'b1;
        run(2'b00, 20, 0);
        hold_integral = 1'b0;
        freeze = 1'b1;
        run(2'b11, 20, 0);
        freeze = 1'b0;
        integrate = 1'b0;
        run(2'b00, 20, 0);
        early     = 2'b01;
        integrate = 1'b1;
        hold();
        check("held without samples", accumulator == 21'(start));

        // calibration codes leave the accumulator, and load restarts at 64
        calibrating = 1'b1;
        repeat (3) @(negedge clk125);
        check("calibration code on the lines", lines_code() == 32 && fine_code == 7'd32);
        check("accumulator kept in calibration", accumulator == 21'(start));
        calibrating = 1'b0;
        load = 1'b1;
        @(negedge clk125);
        load = 1'b0;
        expected = 64 << FRACTION_BITS;
        hold();
        check("load at fine 64", fine_code == 7'd64);

        // Gear to its time limit. The limit counts every cycle with samples
        // from the gear start, and pulse_gear leaves one mixed pair, so 187
        // geared steps follow.
        if (KI < 1024) begin
            start = expected;
            pulse_gear();
            run(2'b00, 187, GEARED);
            run(2'b00, 12);
            hold();
            check("gear ends after 188 cycles",
                  accumulator == 21'(clamp(longint'(start) + 187 * GEARED + 12 * STEP)) && !geared);
            $display("gear steps to the time limit = %0d", (accumulator - start - 12 * STEP) / GEARED);

            // gear to the first reversal after 25 cycles
            start = expected;
            pulse_gear();
            run(2'b11, 30, GEARED);
            run(2'b00, 1, GEARED);
            run(2'b00, 10);
            hold();
            check("gear ends at a reversal", accumulator == 21'(clamp(longint'(start) - 29 * GEARED + 10 * STEP)));

            // a reversal inside the first 25 cycles is ignored
            start = expected;
            pulse_gear();
            run(2'b00, 10, GEARED);
            run(2'b11, 15, GEARED);
            run(2'b00, 1, GEARED);
            run(2'b00, 5);
            hold();
            check("early reversal ignored", accumulator == 21'(clamp(longint'(start) - 4 * GEARED + 5 * STEP)));

            // gear shift off
            gear_off = 1'b1;
            pulse_gear();
            run(2'b00, 10);
            hold();
            check("gear shift off", !geared);
            gear_off = 1'b0;
        end

        $display("fine codes seen = %0d", $countones(codes_seen));
        $display("integral_tb KI=%0d: %0d checks, %0d errors", KI, checks, errors);
        if (errors == 0 && checks > 0) $display("PASS");
        else                           $display("FAIL integral_tb");
        $finish;
    end

    initial begin
        #5ms;
        $display("FAIL integral_tb timed out");
        $finish;
    end

endmodule
