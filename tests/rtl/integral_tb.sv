// ----------------------------------------------------------------------------
// integral_tb.sv    Integral path and fine decoder testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module integral_tb;

    parameter int KI          = 146;
    parameter int FINE_PRESET = 64;

    localparam int FRACTION_BITS = 14;
    localparam int TOP           = (1 << 21) - 1;
    localparam int STEP          = 2 * KI;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic        ref_clk = 1'b0;
    logic        enable;
    logic [1:0]  early;
    logic        clk125;
    logic [5:0]  coarse;
    logic [2:0]  fine_lsb;
    logic [30:0] fine_msb;
    logic [3:0]  icp;
    logic [1:0]  vctrl_force;
    logic [1:0]  tail;
    logic        dco_enable, divider_reset, pump_enable, bias_enable;
    logic        lock, loss_of_lock;

    always #2 ref_clk = ~ref_clk;

    ocotap_ctrl #(
        .FINE_PRESET (7'(FINE_PRESET)),
        .KI          (14'(KI))
    ) dut (
        .ref_clk       (ref_clk),
        .enable        (enable),
        .standby       (1'b0),
        .reg_write     (1'b0),
        .reg_address   (4'd0),
        .reg_data      (8'd0),
        .early         (early),
        .div_clk       (1'b0),
        .clk125        (clk125),
        .coarse        (coarse),
        .fine_lsb      (fine_lsb),
        .fine_msb      (fine_msb),
        .icp           (icp),
        .vctrl_force   (vctrl_force),
        .tail          (tail),
        .dco_enable    (dco_enable),
        .divider_reset (divider_reset),
        .pump_enable   (pump_enable),
        .bias_enable   (bias_enable),
        .lock          (lock),
        .loss_of_lock  (loss_of_lock)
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

    function automatic int fine_code();
        return $countones(fine_lsb) + 4 * $countones(fine_msb);
    endfunction

    // The device state is compared with the model on every falling edge.
    task automatic compare();
        int code;
        code = expected >> FRACTION_BITS;
        check($sformatf("accumulator %0d, expected %0d", dut.accumulator, expected),
              dut.accumulator === 21'(expected));
        check($sformatf("fine_lsb %b for code %0d", fine_lsb, code),
              fine_lsb === 3'((1 << (code % 4)) - 1));
        check($sformatf("fine_msb %b for code %0d", fine_msb, code),
              fine_msb === 31'((64'd1 << (code / 4)) - 1));
        codes_seen[fine_code()] = 1'b1;
    endtask

    task automatic apply(input logic [1:0] pattern);
        @(negedge clk125);
        compare();
        early = pattern;
        if (pattern == 2'b00) expected = clamp(longint'(expected) + STEP);
        if (pattern == 2'b11) expected = clamp(longint'(expected) - STEP);
    endtask

    task automatic hold();
        apply(2'b01);
    endtask

    task automatic run(input logic [1:0] pattern, input int cycles);
        repeat (cycles) apply(pattern);
        hold();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int start;
    int cycles;

    initial begin
        enable = 1'b0;
        early  = 2'b01;
        expected = FINE_PRESET << FRACTION_BITS;
        #21 enable = 1'b1;
        wait (!divider_reset);
        repeat (4) hold();
        check("preset fine code", fine_code() == FINE_PRESET);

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
        check("alternating samples hold", expected == start && dut.accumulator == 21'(start));
        $display("fine code after alternating samples = %0d", fine_code());

        // all early
        start = expected;
        run(2'b11, 1024);
        check("1024 early samples", dut.accumulator == 21'(clamp(longint'(start) - 1024 * STEP)));
        $display("fine code after 1024 early samples = %0d", fine_code());

        // all late
        start = expected;
        run(2'b00, 2048);
        check("2048 late samples", dut.accumulator == 21'(clamp(longint'(start) + 2048 * STEP)));
        $display("fine code after 2048 late samples = %0d", fine_code());

        // upper rail
        cycles = (TOP - expected) / STEP + 16;
        run(2'b00, cycles);
        check("upper rail", dut.accumulator == 21'(TOP) && fine_lsb == 3'b111 && fine_msb == '1);
        run(2'b11, 1);
        check("one step off the upper rail", dut.accumulator == 21'(TOP - STEP));
        $display("fine code at the upper rail = %0d", fine_code());

        // lower rail
        cycles = expected / STEP + 16;
        run(2'b11, cycles);
        check("lower rail", dut.accumulator == 21'd0 && fine_lsb == 3'b000 && fine_msb == '0);
        run(2'b00, 1);
        check("one step off the lower rail", dut.accumulator == 21'(STEP));
        $display("fine code at the lower rail = %0d", fine_code());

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
