// ----------------------------------------------------------------------------
// reset_tb.sv    Reset and enable testbench, no unknown outputs
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic        ref_clk;
    logic        clock_on = 1'b0;
    logic        enable, standby, reg_write, div_clk;
    logic [3:0]  reg_address;
    logic [7:0]  reg_data;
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

    initial ref_clk = 1'b0;
    always #2 if (clock_on) ref_clk = ~ref_clk;

    ocotap_ctrl dut (.*);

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

    // $isunknown is applied to a variable because Icarus 13 reports every
    // concatenation wider than 32 bits as unknown.
    logic [54:0] outputs;

    task automatic check_known(input string when);
        outputs = {clk125, coarse, fine_lsb, fine_msb, icp, vctrl_force, tail,
                   dco_enable, divider_reset, pump_enable, bias_enable, lock, loss_of_lock};
        check($sformatf("unknown output %s: %b", when, outputs), !$isunknown(outputs));
    endtask

    task automatic check_reset_values(input string when);
        check_known(when);
        check({"reset values ", when},
              clk125 === 1'b0 && coarse === 6'd32 && fine_lsb === 3'b000 &&
              fine_msb === 31'h0000_ffff && icp === 4'd7 && vctrl_force === 2'b00 &&
              tail === 2'd1 && dco_enable === 1'b0 && divider_reset === 1'b1 &&
              pump_enable === 1'b0 && bias_enable === 1'b0 &&
              lock === 1'b0 && loss_of_lock === 1'b0);
    endtask

    // ------------------------------------------------------------------------
    // Divided clock
    // ------------------------------------------------------------------------
    // A 250 MHz divided clock runs while the DCO is on and the divider is
    // out of reset, offset from the reference as a real divider would be.
    always begin
        wait (dco_enable && !divider_reset);
        #2.1;
        while (dco_enable && !divider_reset) begin
            div_clk = 1'b1;
            #2 div_clk = 1'b0;
            #2;
        end
    end

    // ------------------------------------------------------------------------
    // Clock and sequence timing
    // ------------------------------------------------------------------------
    realtime clk125_first = 0.0;
    realtime clk125_last  = 0.0;
    int      clk125_edges = 0;
    int      dco_edge     = -1;
    int      release_edge = -1;
    logic    ref_at_release;

    always @(posedge clk125) begin
        if (clk125_edges > 0)
            check($sformatf("clk125 period %0.3f ns", $realtime - clk125_last),
                  $realtime - clk125_last == 8.0);
        else
            clk125_first = $realtime;
        clk125_last = $realtime;
        clk125_edges++;
    end

    always @(posedge dco_enable)
        dco_edge = clk125_edges;

    always @(negedge divider_reset) begin
        release_edge   = clk125_edges;
        ref_at_release = ref_clk;
    end

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        enable      = 1'b0;
        standby     = 1'b0;
        reg_write   = 1'b0;
        reg_address = 4'd0;
        reg_data    = 8'd0;
        div_clk     = 1'b0;
        early       = 2'bxx;

        // reset with no clock
        #1 check_reset_values("with enable low and no clock");

        // reset with the clock running
        clock_on = 1'b1;
        repeat (20) begin
            @(negedge ref_clk);
            check_reset_values("with enable low");
        end

        // bias settle, DCO start and the first band-search window, with the
        // samples unknown because nothing samples them yet
        #0.7 enable = 1'b1;
        repeat (800) begin
            @(negedge ref_clk);
            check_known("after release");
            check("pump off before tracking", !pump_enable);
            check("no force before the trims", vctrl_force == 2'b00);
            check("flags low before tracking", !lock && !loss_of_lock);
        end
        // two synchroniser flops, then the divider toggles on the third edge
        check($sformatf("first clk125 edge at %0.1f ns", clk125_first), clk125_first == 90.0);
        check($sformatf("%0d clk125 edges after release", clk125_edges), clk125_edges == 399);
        $display("dco enable at clk125 edge = %0d", dco_edge);
        $display("divider release at clk125 edge = %0d", release_edge);
        check("divider released on a falling reference edge", ref_at_release === 1'b0);
        check("band search from bit 5", coarse === 6'd32 && dut.state == ocotap_common::BAND_SEARCH);
        check("fine code 64 in the band search", fine_lsb == 3'b000 && fine_msb == 31'h0000_ffff);

        // enable drop is asynchronous
        #0.7 enable = 1'b0;
        #0.1 check_reset_values("right after enable falls");
        repeat (20) begin
            @(negedge ref_clk);
            check_reset_values("after enable falls");
        end

        $display("reset_tb: %0d checks, %0d errors", checks, errors);
        if (errors == 0 && checks > 0) $display("PASS");
        else                           $display("FAIL reset_tb");
        $finish;
    end

endmodule
