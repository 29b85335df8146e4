// ----------------------------------------------------------------------------
// logic_tb.sv    Logic bench cases around the event-level loop
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Device and model
    // ------------------------------------------------------------------------
    logic        ref_clk     = 1'b0;
    logic        enable      = 1'b0;
    logic        standby     = 1'b0;
    logic        reg_write   = 1'b0;
    logic [3:0]  reg_address = 4'd0;
    logic [7:0]  reg_data    = 8'd0;
    logic [1:0]  early;
    logic        div_clk;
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

    ocotap_model model (.*);

    // ------------------------------------------------------------------------
    // Trace
    // ------------------------------------------------------------------------
    int fine;

    always @(fine_lsb or fine_msb) begin
        fine = $countones(fine_lsb) + 4 * $countones(fine_msb);
        $display("@ %0.3f fine %0d", $realtime, fine);
    end

    always @(coarse)        $display("@ %0.3f coarse %0d", $realtime, coarse);
    always @(icp)           $display("@ %0.3f icp %0d", $realtime, icp);
    always @(vctrl_force)   $display("@ %0.3f force %0d", $realtime, vctrl_force);
    always @(dco_enable)    $display("@ %0.3f dco_enable %0d", $realtime, dco_enable);
    always @(divider_reset) $display("@ %0.3f divider_reset %0d", $realtime, divider_reset);
    always @(pump_enable)   $display("@ %0.3f pump_enable %0d", $realtime, pump_enable);
    always @(lock)          $display("@ %0.3f lock %0d", $realtime, lock);
    always @(loss_of_lock)  $display("@ %0.3f loss_of_lock %0d", $realtime, loss_of_lock);
    always @(enable)        $display("@ %0.3f enable %0d", $realtime, enable);
    always @(standby)       $display("@ %0.3f standby %0d", $realtime, standby);
    always @(dut.ki)        $display("@ %0.3f ki %0d", $realtime, dut.ki);

    task automatic snapshot(input string label);
        $display("@ %0.3f snapshot %s coarse %0d fine %0d icp %0d ki %0d accumulator %0d window %0d lock %0d loss %0d pump %0d dco %0d compares %0d peak_ps %0.3f offset_mhz %0.4f temp_c %0.3f",
                 $realtime, label, coarse, fine, icp, dut.ki, dut.accumulator, dut.lock_window, lock, loss_of_lock,
                 pump_enable, dco_enable, model.compares, 1.0e3 * model.error_peak,
                 model.offset_mhz(), model.temperature($realtime));
        model.clear_errors();
    endtask

    // ------------------------------------------------------------------------
    // Stimulus tasks
    // ------------------------------------------------------------------------
    // Registers are written on the logic's clock with address and data held
    // around a three-cycle write strobe.
    task automatic write_register(input logic [3:0] address, input logic [7:0] value);
        @(negedge clk125);
        reg_address = address;
        reg_data    = value;
        @(negedge clk125);
        reg_write = 1'b1;
        repeat (3) @(negedge clk125);
        reg_write = 1'b0;
        repeat (2) @(negedge clk125);
        $display("@ %0.3f write %0d", $realtime, {address, value});
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge ref_clk);
    endtask

    task automatic wait_lock(input int limit);
        for (int count = 0; count < limit && lock !== 1'b1; count++) @(posedge ref_clk);
    endtask

    task automatic wait_loss(input int limit);
        for (int count = 0; count < limit && loss_of_lock !== 1'b1; count++) @(posedge ref_clk);
    endtask

    task automatic wait_pump(input int limit);
        for (int count = 0; count < limit && pump_enable !== 1'b1; count++) @(posedge ref_clk);
    endtask

    task automatic wait_force(input logic [1:0] value, input int limit);
        for (int count = 0; count < limit && vctrl_force !== value; count++) @(posedge ref_clk);
    endtask

    task automatic wait_fine(input int value, input int limit);
        for (int count = 0; count < limit && fine != value; count++) @(posedge ref_clk);
    endtask

    task automatic wait_dco(input int limit);
        for (int count = 0; count < limit && dco_enable !== 1'b1; count++) @(posedge ref_clk);
    endtask

    task automatic standby_for(input int count, input string label);
        standby = 1'b1;
        cycles(count);
        snapshot(label);
        standby = 1'b0;
    endtask

    task automatic finish();
        $display("@ %0.3f end", $realtime);
        $finish;
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    string name;
    real   value_a, value_b, value_c;
    int    band_a;

    initial begin
        if (!$value$plusargs("case=%s", name)) begin
            $display("@ 0 violation no case given");
            $finish;
        end
        if (!$value$plusargs("a=%f", value_a)) value_a = 0.0;
        if (!$value$plusargs("b=%f", value_b)) value_b = 0.0;
        if (!$value$plusargs("c=%f", value_c)) value_c = 0.0;
        if (!$value$plusargs("band=%d", band_a)) band_a = 0;
        #101.3;
        // Icarus cannot switch a case statement on a string.

        // enable, calibrate, lock and hold
        if (name == "calibration") begin
            enable = 1'b1;
            wait_lock(250000);
            snapshot("locked");
            cycles(8000);
            snapshot("held");
        end
        // calibration, then the target moved across fine codes, then standby
        else if (name == "typical") begin
            enable = 1'b1;
            wait_lock(250000);
            snapshot("locked");
            cycles(8000);
            snapshot("held");
            model.ramp_temperature(value_a, 1.0e3 * value_b);
            cycles(int'(250.0 * value_b));
            snapshot("ramped");
            cycles(2500);
            snapshot("boundary_held");
            standby_for(750, "inside");
            wait_pump(2000);
            snapshot("resumed");
            wait_lock(5000);
            snapshot("relocked");
            cycles(2500);
            snapshot("after");
        end
        else if (name == "no_band") begin
            model.shift(value_a);
            enable = 1'b1;
            wait_loss(60000);
            snapshot("fail");
            cycles(1000);
            standby_for(500, "standby");
            cycles(1000);
            snapshot("before_restart");
            enable = 1'b0;
            cycles(250);
            snapshot("off");
            model.shift(0.0);
            enable = 1'b1;
            write_register(4'd1, 8'(band_a));
            write_register(4'd0, 8'h11);
            wait_lock(20000);
            cycles(1000);
            snapshot("held");
        end
        else if (name == "wrong_band") begin
            enable = 1'b1;
            write_register(4'd1, 8'(band_a));
            write_register(4'd0, 8'h11);
            wait_pump(2000);
            snapshot("pump");
            cycles(10000);
            snapshot("end");
        end
        else if (name == "standby_calibration") begin
            enable = 1'b1;
            wait_dco(2000);
            cycles(750);
            snapshot("search_before");
            standby_for(250, "search_inside");
            wait_dco(500);
            cycles(9000);
            snapshot("neighbour_before");
            standby_for(250, "neighbour_inside");
            wait_force(2'b11, 80000);
            cycles(5000);
            snapshot("gain_before");
            standby_for(250, "gain_inside");
            wait_force(2'b10, 60000);
            wait_fine(96, 80000);
            cycles(5000);
            snapshot("integral_before");
            standby_for(250, "integral_inside");
            wait_lock(250000);
            snapshot("locked");
            cycles(4000);
            snapshot("held");
        end
        else if (name == "lock_window") begin
            enable = 1'b1;
            write_register(4'd1, 8'(band_a));
            write_register(4'd4, 8'(int'(value_a)));
            write_register(4'd0, 8'h11);
            wait_pump(2000);
            snapshot("pump");
            wait_lock(int'(value_b));
            snapshot("locked");
            cycles(int'(value_c));
            snapshot("held");
        end
        else if (name == "clamp_codes") begin
            enable = 1'b1;
            write_register(4'd1, 8'hff);
            write_register(4'd2, 8'hff);
            write_register(4'd9, 8'h00);
            write_register(4'd10, 8'h00);
            write_register(4'd8, 8'h08);
            write_register(4'd0, 8'h13);
            write_register(4'd0, 8'hd3);
            wait_pump(2000);
            cycles(500);
            snapshot("end");
        end
        else if (name == "clamp_gain") begin
            enable = 1'b1;
            write_register(4'd1, 8'(band_a));
            write_register(4'd3, 8'h00);
            write_register(4'd4, 8'hff);
            write_register(4'd12, 8'h09);
            write_register(4'd11, 8'h40);
            write_register(4'd0, 8'h11);
            wait_pump(2000);
            snapshot("high");
            write_register(4'd4, 8'h03);
            snapshot("low");
        end
        else if (name == "divider_knock") begin
            enable = 1'b1;
            write_register(4'd1, 8'(band_a));
            write_register(4'd0, 8'h11);
            wait_lock(20000);
            cycles(1000);
            snapshot("before");
            model.knock_divider();
            $display("@ %0.3f knock 1", $realtime);
            wait_loss(2000);
            snapshot("flagged");
            wait_lock(10000);
            cycles(1000);
            snapshot("held");
        end
        else if (name == "drift") begin
            enable = 1'b1;
            wait_lock(250000);
            cycles(2000);
            snapshot("before");
            standby = 1'b1;
            model.ramp_temperature(value_a, 1.0e3 * value_b);
            cycles(int'(250.0 * value_b) + 250);
            snapshot("inside");
            standby = 1'b0;
            wait_pump(2000);
            snapshot("resumed");
            wait_lock(5000);
            snapshot("relocked");
            cycles(2500);
            snapshot("held");
        end
        else if (name == "api_calibrate") begin
            enable = 1'b1;
            wait_lock(int'(value_a));
            snapshot("end");
        end
        else if (name == "api_track") begin
            enable = 1'b1;
            wait_lock(250000);
            snapshot("locked");
            model.ramp_temperature(value_b, 1.0e3 * value_c);
            cycles(int'(250.0 * value_c) + 2500);
            snapshot("end");
        end
        else $display("@ %0.3f violation unknown case %s", $realtime, name);
        finish();
    end

endmodule
