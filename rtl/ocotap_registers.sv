// ----------------------------------------------------------------------------
// ocotap_registers.sv    Write-only registers with clamping
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_registers (
    input  logic       clk125,
    input  logic       running,
    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_data,

    output logic       manual_band,
    output logic       manual_fine,
    output logic       hold_integral,
    output logic       pump_off,
    output logic       skip_trims,
    output logic       gear_off,
    output logic [5:0] band,
    output logic [6:0] fine,
    output logic [7:0] ki_target,
    output logic [3:0] lock_window
);

    // ------------------------------------------------------------------------
    // Synchroniser
    // ------------------------------------------------------------------------
    // Address and data pass through the same two stages as the strobe. They
    // are steady while reg_write is high, so every stage that sees the
    // strobe high also holds a settled address and data.
    logic       write_meta, write_sync;
    logic [3:0] address_meta, address_sync;
    logic [7:0] data_meta, data_sync;

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            write_meta   <= 1'b0;
            write_sync   <= 1'b0;
            address_meta <= '0;
            address_sync <= '0;
            data_meta    <= '0;
            data_sync    <= '0;
        end else begin
            write_meta   <= reg_write;
            write_sync   <= write_meta;
            address_meta <= reg_address;
            address_sync <= address_meta;
            data_meta    <= reg_data;
            data_sync    <= data_meta;
        end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            {gear_off, skip_trims, pump_off, hold_integral, manual_fine, manual_band} <= '0;
            band        <= 6'h20;
            fine        <= 7'h40;
            ki_target   <= 8'd24;
            lock_window <= 4'd9;
        end else if (write_sync) begin
            case (address_sync)
                4'd0: {gear_off, skip_trims, pump_off, hold_integral, manual_fine, manual_band}
                          <= data_sync[5:0];
                4'd1: band        <= data_sync > 8'd63  ? 6'd63  : data_sync[5:0];
                4'd2: fine        <= data_sync > 8'd127 ? 7'd127 : data_sync[6:0];
                4'd3: ki_target   <= data_sync == 8'd0  ? 8'd1   : data_sync;
                4'd4: lock_window <= data_sync < 8'd6   ? 4'd6   :
                                     data_sync > 8'd12  ? 4'd12  : data_sync[3:0];
                default: ;
            endcase
        end

endmodule
