// ----------------------------------------------------------------------------
// gray_tb.sv    Gray code and divided-edge counter testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module gray_tb;

    import ocotap_common::*;

    localparam int SIZE = 1 << COUNT_BITS;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic                  clk125 = 1'b0;
    logic                  running = 1'b0;
    logic                  div_clk = 1'b0;
    logic                  divider_reset = 1'b0;
    logic [COUNT_BITS-1:0] count;
    bit                    dividing = 1'b0;

    always #4 clk125 = ~clk125;

    // A divided clock at 3.7 ns, faster than clk125 and drifting against it,
    // so every phase of the sampling is met.
    int pulses = 0;

    always begin
        wait (dividing);
        while (dividing) begin
            #1.85 div_clk = 1'b1;
            pulses++;
            #1.85 div_clk = 1'b0;
        end
    end

    ocotap_edge_counter dut (
        .div_clk       (div_clk),
        .divider_reset (divider_reset),
        .clk125        (clk125),
        .running       (running),
        .count         (count)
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

    // A synchronised count is the true count of three cycles before, within
    // the one edge that may race the sampling flop, and no step exceeds
    // three edges.
    int history [5];
    int previous = 0;
    int samples = 0;

    always @(posedge clk125) begin
        if (running && !divider_reset && dividing) begin
            int step;
            int behind;
            step   = (int'(count) - previous + SIZE) % SIZE;
            behind = (history[2] - int'(count) + SIZE + SIZE / 2) % SIZE - SIZE / 2;
            if (step > 3)
                check($sformatf("count step %0d", step), 1'b0);
            if (behind > 1 || behind < -1)
                check($sformatf("count %0d against %0d edges", count, history[2]), 1'b0);
            samples++;
        end
        previous = count;
        for (int stage = 4; stage > 0; stage--)
            history[stage] = history[stage-1];
        history[0] = pulses % SIZE;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] code;
    logic [COUNT_BITS-1:0] change;
    int                    far_steps = 0;
    int                    wrong_inverse = 0;

    initial begin
        // every code
        for (int value = 0; value < SIZE; value++) begin
            code = to_gray(COUNT_BITS'(value));
            if (from_gray(code) != COUNT_BITS'(value)) wrong_inverse++;
            // a power of two, because $countones of an expression is
            // unreliable in Icarus 13
            change = code ^ to_gray(COUNT_BITS'(value + 1));
            if (change == 0 || (change & (change - 1'b1)) != 0) far_steps++;
        end
        check("every code converts back", wrong_inverse == 0);
        check("neighbours differ in one bit, wrap included", far_steps == 0);
        $display("gray of 5 = %0d", to_gray(COUNT_BITS'(5)));
        $display("gray of 6 = %0d", to_gray(COUNT_BITS'(6)));
        $display("gray of 131071 = %0d", to_gray(COUNT_BITS'(131071)));
        $display("binary of 7 = %0d", from_gray(COUNT_BITS'(7)));
        $display("binary of 262143 = %0d", from_gray(COUNT_BITS'(262143)));

        // counter from reset
        #1 divider_reset = 1'b1;
        #20 running = 1'b1;
        @(negedge clk125);
        divider_reset = 1'b0;
        dividing = 1'b1;
        wait (pulses == 3000);
        dividing = 1'b0;
        repeat (6) @(posedge clk125);
        $display("count after 3000 edges = %0d", count);
        check("count from reset", count == COUNT_BITS'(pulses));

        // Through the wrap. The counter is moved near its end with the
        // divided clock stopped, so the wrap costs no 2^18 edges.
        dut.binary = COUNT_BITS'(SIZE - 500);
        dut.gray   = to_gray(COUNT_BITS'(SIZE - 500));
        pulses     = SIZE - 500;
        repeat (6) @(posedge clk125);
        dividing = 1'b1;
        wait (pulses == SIZE + 1500);
        dividing = 1'b0;
        repeat (6) @(posedge clk125);
        $display("count after the wrap = %0d", count);
        check("count after the wrap", count == COUNT_BITS'(1500));
        check("counts sampled", samples > 1500);

        // reset
        divider_reset = 1'b1;
        repeat (4) @(posedge clk125);
        #1 check("count cleared by the divider reset", count == 0);

        $display("gray_tb: %0d checks, %0d errors", checks, errors);
        if (errors == 0 && checks > 0) $display("PASS");
        else                           $display("FAIL gray_tb");
        $finish;
    end

endmodule
