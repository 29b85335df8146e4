// ----------------------------------------------------------------------------
// trim_tb.sv    Pump current choice and Ki division sweep
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_tb;

    import ocotap_common::*;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic                       clk125 = 1'b0;
    logic                       running = 1'b0;
    logic                       start_gain = 1'b0;
    logic                       start_integral = 1'b0;
    logic signed [COUNT_BITS:0] delta = '0;
    logic [7:0]                 ki_target = 8'd64;
    logic                       done, fail;
    logic [3:0]                 icp;
    logic [KI_BITS-1:0]         ki, ki_skip;

    always #4 clk125 = ~clk125;

    ocotap_trim dut (
        .clk125         (clk125),
        .running        (running),
        .start_gain     (start_gain),
        .start_integral (start_integral),
        .delta          (delta),
        .ki_target      (ki_target),
        .done           (done),
        .fail           (fail),
        .icp            (icp),
        .ki             (ki),
        .ki_skip        (ki_skip)
    );

    // ------------------------------------------------------------------------
    // Runs
    // ------------------------------------------------------------------------
    // done is high for one cycle, and can come on the edge that takes the
    // start, so it is caught here rather than polled.
    int waited;
    bit finished;

    always @(posedge clk125)
        if (done) finished = 1'b1;

    task automatic finish();
        waited = 0;
        while (!finished && waited < 64) begin
            @(posedge clk125);
            #1 waited++;
        end
        if (!finished) $display("FAIL no done after %0d cycles", waited);
    endtask

    task automatic gain(input int count);
        @(negedge clk125);
        delta      = (COUNT_BITS + 1)'(count);
        start_gain = 1'b1;
        finished   = 1'b0;
        @(negedge clk125);
        start_gain = 1'b0;
        finish();
        $display("icp %0d %0d %0d", count, icp, fail);
    endtask

    task automatic integral(input int target, input int count);
        @(negedge clk125);
        delta          = (COUNT_BITS + 1)'(count);
        ki_target      = 8'(target);
        start_integral = 1'b1;
        finished       = 1'b0;
        @(negedge clk125);
        start_integral = 1'b0;
        finish();
        $display("ki %0d %0d %0d %0d", target, count, ki, fail);
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    int targets [] = '{1, 2, 63, 64, 65, 127, 200, 255};
    int counts  [] = '{-300, -1, 0, 1, 2, 5, 9, 10, 17, 18, 50, 100, 150, 200, 209, 210,
                       211, 250, 300, 500, 1000, 4000, 20000, 100000, 262143};

    initial begin
        #21 running = 1'b1;

        for (int count = -3; count <= 700; count++)
            gain(count);
        gain(262143);

        foreach (targets[target])
            foreach (counts[count])
                integral(targets[target], counts[count]);

        for (int target = 0; target < 256; target++) begin
            ki_target = 8'(target);
            #1 $display("skip %0d %0d", target, ki_skip);
        end

        $display("PASS");
        $finish;
    end

endmodule
