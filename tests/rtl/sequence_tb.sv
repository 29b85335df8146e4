// ----------------------------------------------------------------------------
// sequence_tb.sv    Sequencer testbench around a linear DCO
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequence_tb;

    // 0 normal, 1 manual band and skipped trims, 2 fail, 3 standby in the
    // search, 4 calibration alone
    parameter int    SCENARIO       = 0;
    parameter int    BASE_KHZ       = 7_106_000;    // coarse 0, fine 0, no force
    parameter int    COARSE_KHZ     = 20_000;
    parameter int    FINE_KHZ       = 1_500;
    parameter int    FORCE_KHZ      = 58_500;
    parameter int    RELEASE_PS     = 2_000;

    import ocotap_common::*;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic        ref_clk = 1'b0;
    logic        enable = 1'b0;
    logic        standby = 1'b0;
    logic        reg_write = 1'b0;
    logic [3:0]  reg_address = 4'd0;
    logic [7:0]  reg_data = 8'd0;
    logic [1:0]  early = 2'b01;
    logic        div_clk = 1'b0;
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

    ocotap_ctrl dut (.*);

    // ------------------------------------------------------------------------
    // DCO and divide by 30
    // ------------------------------------------------------------------------
    // The divided clock starts RELEASE_PS after the divider's release and
    // stops while the DCO is off, the divider is in reset or the bench mutes
    // it.
    bit muted = 1'b0;

    function automatic int fine_code();
        return $countones(fine_lsb) + 4 * $countones(fine_msb);
    endfunction

    function automatic real frequency_khz();
        real khz;
        khz = BASE_KHZ + COARSE_KHZ * coarse + FINE_KHZ * fine_code();
        if (vctrl_force == 2'b10) khz -= FORCE_KHZ;
        if (vctrl_force == 2'b11) khz += FORCE_KHZ;
        return khz;
    endfunction

    // Edges are placed from an exact running time, because delays round to
    // 1 ps and a rounded half period would move the count by several MHz.
    realtime next_edge;

    always begin
        wait (dco_enable && !divider_reset && !muted);
        next_edge = $realtime + RELEASE_PS / 1000.0;
        while (dco_enable && !divider_reset && !muted) begin
            #(next_edge - $realtime);
            div_clk = ~div_clk;
            next_edge += 15.0e6 / frequency_khz();
        end
        div_clk = 1'b0;
    end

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

    task automatic cycles(input int count);
        repeat (count) @(posedge clk125);
    endtask

    task automatic write(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk125);
        reg_address = address;
        reg_data    = data;
        reg_write   = 1'b1;
        @(negedge clk125);
        reg_write   = 1'b0;
        cycles(4);
    endtask

    // ------------------------------------------------------------------------
    // Sequences
    // ------------------------------------------------------------------------
    realtime    dco_on, released, exit_time, balanced_from;
    int         held_fine;
    int         held_code;
    logic [5:0] held_coarse;
    logic [3:0] held_icp;

    task automatic calibrate();
        wait (dut.state == TRACKING || dut.state == FAIL);
        $display("state = %0d", dut.state);
        $display("coarse = %0d", coarse);
        $display("icp = %0d", icp);
        $display("ki = %0d", dut.ki);
        $display("calibration us = %0d", int'($realtime / 1000.0));
    endtask

    task automatic standby_and_exit();
        held_coarse = coarse;
        held_icp    = icp;
        standby = 1'b1;
        cycles(6);
        held_fine = fine_code();
        held_code = dut.integral.fine_code;
        check("standby turns the blocks off", !dco_enable && divider_reset && !pump_enable);
        check("flags low in standby", !lock && !loss_of_lock);
        cycles(100);
        check("codes held in standby",
              fine_code() == held_fine && coarse == held_coarse && icp == held_icp);

        standby = 1'b0;
        exit_time = $realtime;
        @(posedge dco_enable);
        dco_on = $realtime;
        @(negedge divider_reset);
        released = $realtime;
        check("release on a falling reference edge", ref_clk == 1'b0);
        check("pump with the release", pump_enable);
        check("gear after the exit", dut.integral.geared);
        $display("exit to dco ns = %0d", int'(dco_on - exit_time));
        $display("dco to release ns = %0d", int'(released - dco_on));
        // The lines dither again from the release, one code at most above
        // the accumulator's code, which must be the one held.
        check("codes back unchanged",
              dut.integral.fine_code == held_code &&
              (fine_code() == held_code || fine_code() == held_code + 1) &&
              coarse == held_coarse && icp == held_icp);
    endtask

    initial begin
        #21 enable = 1'b1;

        if (SCENARIO == 0) begin
            calibrate();
            @(negedge divider_reset);
            released = $realtime;
            check("release on a falling reference edge", ref_clk == 1'b0);
            check("pump with the release", pump_enable);
            check("tracking starts at fine 64", fine_code() == 64);

            // one sign for two windows while the loop first acquires
            early = 2'b11;
            cycles(600);
            check("no loss of lock for a lopsided window before the first lock", !loss_of_lock);
            check("the acquisition walks the fine code", fine_code() < 64);

            // two balanced windows of 512 samples
            balanced_from = $realtime;
            fork
                forever begin
                    @(negedge clk125) early = 2'b01;
                    @(negedge clk125) early = 2'b10;
                end
            join_none
            wait (lock);
            $display("lock after balanced samples ns = %0d", int'($realtime - balanced_from));
            check("no loss of lock before the first lock", !loss_of_lock);

            // one sign in a whole window
            disable fork;
            early = 2'b11;
            wait (loss_of_lock);
            check("loss of lock drops lock", !lock);
            early = 2'b01;
            cycles(10);

            // relock, then standby and exit
            fork
                forever begin
                    @(negedge clk125) early = 2'b01;
                    @(negedge clk125) early = 2'b10;
                end
            join_none
            wait (lock);
            check("lock clears loss of lock", !loss_of_lock);
            standby_and_exit();
            wait (lock);
            $display("relock after exit ns = %0d", int'($realtime - exit_time));
            check("relock flag after the mask", $realtime - exit_time >= 1000.0);

            // count miss
            muted = 1'b1;
            wait (loss_of_lock);
            muted = 1'b0;
            @(posedge divider_reset);
            released = $realtime;
            @(negedge divider_reset);
            $display("restart reset ns = %0d", int'($realtime - released));
            check("restart release on a falling reference edge", ref_clk == 1'b0);
            check("pump with the restart release", pump_enable);
            disable fork;
        end

        if (SCENARIO == 4) begin
            calibrate();
            check("calibration ends", dut.state == TRACKING || dut.state == FAIL);
        end

        if (SCENARIO == 1) begin
            write(4'd1, 8'd200);
            write(4'd0, 8'h11);
            calibrate();
            check("manual band, clamped", coarse == 6'd63);
            check("skipped trims", icp == 4'd7 && dut.ki == 14'd55);
        end

        if (SCENARIO == 2) begin
            calibrate();
            cycles(4);
            check("fail flags", !lock && loss_of_lock && !pump_enable && dco_enable);
            standby = 1'b1;
            cycles(10);
            check("fail ignores standby", dut.state == FAIL && dco_enable);
        end

        if (SCENARIO == 3) begin
            wait (dut.state == BAND_SEARCH);
            cycles(1000);
            standby = 1'b1;
            cycles(4);
            check("standby ends the search", dut.state == STANDBY && !dco_enable && divider_reset);
            cycles(100);
            standby = 1'b0;
            wait (dut.state == BAND_SEARCH);
            cycles(2);
            check("search again from bit 5", coarse == 6'd32);
            calibrate();
        end

        $display("sequence_tb %0d: %0d checks, %0d errors", SCENARIO, checks, errors);
        if (errors == 0 && checks > 0) $display("PASS");
        else                           $display("FAIL sequence_tb");
        $finish;
    end

    initial begin
        #3ms;
        $display("FAIL sequence_tb timed out");
        $finish;
    end

endmodule
