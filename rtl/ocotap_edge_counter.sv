// ----------------------------------------------------------------------------
// ocotap_edge_counter.sv    Gray count of divided edges into clk125
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_edge_counter
    import ocotap_common::*;
(
    input  logic                  div_clk,
    input  logic                  divider_reset,
    input  logic                  clk125,
    input  logic                  running,
    output logic [COUNT_BITS-1:0] count
);

    // ------------------------------------------------------------------------
    // Divided clock domain
    // ------------------------------------------------------------------------
    // The Gray value comes from its own flops, so exactly one bit moves on
    // each divided edge and a sample taken in clk125 is always one of two
    // neighbouring counts.
    logic [COUNT_BITS-1:0] binary;
    logic [COUNT_BITS-1:0] gray;

    always_ff @(posedge div_clk or posedge divider_reset)
        if (divider_reset) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray   <= to_gray(binary + 1'b1);
        end

    // ------------------------------------------------------------------------
    // Synchroniser and conversion
    // ------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] gray_meta;
    logic [COUNT_BITS-1:0] gray_sync;

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            gray_meta <= '0;
            gray_sync <= '0;
            count     <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            count     <= from_gray(gray_sync);
        end

endmodule
