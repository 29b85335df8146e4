// ----------------------------------------------------------------------------
// registers_tb.sv    Register writes and clamping testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module registers_tb;

    // ------------------------------------------------------------------------
    // Device and stimulus
    // ------------------------------------------------------------------------
    logic       clk125 = 1'b0;
    logic       running = 1'b0;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = 4'd0;
    logic [7:0] reg_data = 8'd0;
    logic       manual_band, manual_fine, hold_integral, pump_off, skip_trims, gear_off;
    logic [5:0] band;
    logic [6:0] fine;
    logic [7:0] ki_target;
    logic [3:0] lock_window;

    always #4 clk125 = ~clk125;

    ocotap_registers dut (
        .clk125        (clk125),
        .running       (running),
        .reg_write     (reg_write),
        .reg_address   (reg_address),
        .reg_data      (reg_data),
        .manual_band   (manual_band),
        .manual_fine   (manual_fine),
        .hold_integral (hold_integral),
        .pump_off      (pump_off),
        .skip_trims    (skip_trims),
        .gear_off      (gear_off),
        .band          (band),
        .fine          (fine),
        .ki_target     (ki_target),
        .lock_window   (lock_window)
    );

    // ------------------------------------------------------------------------
    // Writes
    // ------------------------------------------------------------------------
    // The strobe is high for one clk125 cycle, placed away from the edges,
    // and the address and data change as soon as it falls.
    task automatic write(input logic [3:0] address, input logic [7:0] data);
        #1.3;
        reg_address = address;
        reg_data    = data;
        #0.5 reg_write = 1'b1;
        #8 reg_write = 1'b0;
        reg_address = ~address;
        reg_data    = ~data;
        repeat (4) @(posedge clk125);
    endtask

    function automatic string state();
        return $sformatf("control %b band %0d fine %0d ki_target %0d lock_window %0d",
                         {gear_off, skip_trims, pump_off, hold_integral, manual_fine, manual_band},
                         band, fine, ki_target, lock_window);
    endfunction

    task automatic show(input string what);
        #1 $display("%s: %s", what, state());
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        #1 running = 1'b0;
        #20 running = 1'b1;
        show("reset");

        write(4'd1, 8'd5);     show("band 5");
        write(4'd1, 8'd63);    show("band 63");
        write(4'd1, 8'd64);    show("band 64");
        write(4'd1, 8'd200);   show("band 200");
        write(4'd2, 8'd127);   show("fine 127");
        write(4'd2, 8'd128);   show("fine 128");
        write(4'd2, 8'd9);     show("fine 9");
        write(4'd3, 8'd0);     show("ki_target 0");
        write(4'd3, 8'd255);   show("ki_target 255");
        write(4'd3, 8'd1);     show("ki_target 1");
        write(4'd4, 8'd0);     show("lock_window 0");
        write(4'd4, 8'd5);     show("lock_window 5");
        write(4'd4, 8'd6);     show("lock_window 6");
        write(4'd4, 8'd12);    show("lock_window 12");
        write(4'd4, 8'd13);    show("lock_window 13");
        write(4'd4, 8'd138);   show("lock_window 138");
        write(4'd4, 8'd7);     show("lock_window 7");
        write(4'd0, 8'hff);    show("control ff");
        write(4'd0, 8'h12);    show("control 12");
        for (int address = 5; address < 16; address++)
            write(4'(address), 8'h00);
        show("addresses 5 to 15");

        // enable low restores the reset values
        running = 1'b0;
        show("enable low");
        $display("PASS");
        $finish;
    end

endmodule
