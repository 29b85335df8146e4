// ----------------------------------------------------------------------------
// ocotap_lock_detector.sv    Lock and loss of lock from sample windows
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_lock_detector
    import ocotap_common::*;
(
    input  logic                  clk125,
    input  logic                  running,
    input  logic [1:0]            early,
    input  logic                  active,
    input  logic [6:0]            fine_code,
    input  logic [COUNT_BITS-1:0] edge_count,
    input  logic [3:0]            lock_window,
    input  logic                  clear,
    input  logic                  acquire,
    input  logic                  exit,
    input  logic                  fail,

    output logic                  lock,
    output logic                  loss_of_lock,
    output logic                  count_miss
);

    // ------------------------------------------------------------------------
    // Alignment with the edge count
    // ------------------------------------------------------------------------
    // The edge count reaches this block three cycles after the divided
    // edges it counts, so the samples are delayed by as much and both
    // describe the same stretch of time.
    localparam int DELAY = 3;

    logic [1:0] early_delayed  [DELAY];
    logic       active_delayed [DELAY];

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            for (int stage = 0; stage < DELAY; stage++) begin
                early_delayed[stage]  <= 2'b00;
                active_delayed[stage] <= 1'b0;
            end
        end else begin
            early_delayed[0]  <= early;
            active_delayed[0] <= active && !clear;
            for (int stage = 1; stage < DELAY; stage++) begin
                early_delayed[stage]  <= early_delayed[stage-1];
                active_delayed[stage] <= active_delayed[stage-1] && !clear;
            end
        end

    logic [1:0] samples;
    logic       sampling;

    assign samples  = early_delayed[DELAY-1];
    assign sampling = active_delayed[DELAY-1];

    // ------------------------------------------------------------------------
    // Window verdict
    // ------------------------------------------------------------------------
    // A window holds 2^window_log samples, two a cycle, and its divided
    // edges are the difference of the counts at its start and at the start
    // of the next window. After a standby exit the windows hold 64 samples
    // until lock returns, so that two of them fit inside the exit mask.
    logic                  in_window;
    logic [3:0]            window_log;
    logic [11:0]           filled;
    logic [12:0]           early_count;
    logic [COUNT_BITS-1:0] window_start;
    logic                  short_pending;

    logic [12:0]           window_samples;
    logic                  complete;
    logic [COUNT_BITS-1:0] edges;
    logic signed [14:0]    imbalance;
    logic [14:0]           imbalance_size;
    logic                  balanced;
    logic                  lopsided;
    logic                  edges_match;
    logic                  fine_inside;
    logic                  good;

    assign window_samples = 13'd1 << window_log;
    assign complete       = in_window && filled == 12'(window_samples >> 1);
    assign edges          = edge_count - window_start;
    assign imbalance      = 15'(early_count) * 2 - 15'(window_samples);
    assign imbalance_size = imbalance < 0 ? 15'(-imbalance) : 15'(imbalance);
    assign balanced       = imbalance_size <= 15'(window_samples >> 3);
    assign lopsided       = early_count > 13'(window_samples * 3 >> 2) ||
                            early_count < 13'(window_samples >> 2);
    assign edges_match    = edges + 1'b1 >= COUNT_BITS'(window_samples) &&
                            edges <= COUNT_BITS'(window_samples) + 1'b1;
    assign fine_inside    = fine_code >= 7'd4 && fine_code <= 7'd123;
    assign good           = balanced && fine_inside && edges_match;

    // ------------------------------------------------------------------------
    // Flags
    // ------------------------------------------------------------------------
    // Loss of lock is ignored for EXIT_MASK_CYCLES after a standby exit, and
    // lock is kept from the pin over the same time, so the relock shows
    // neither flag. Until the first lock after a calibration the integral
    // path walks the fine code in one direction on purpose, so a lopsided
    // window is not a loss of lock then, while a count miss or a rail is.
    logic       previous_good;
    logic       locked;
    logic       lost;
    logic       acquiring;
    logic [8:0] rail_cycles;
    logic [6:0] mask_cycles;
    logic       at_rail;
    logic       loss_event;

    assign at_rail    = fine_code == 7'd0 || fine_code == 7'd127;
    assign loss_event = (complete && ((lopsided && !acquiring) || !edges_match)) ||
                        rail_cycles == 9'(RAIL_CYCLES - 1) && active && at_rail;

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            in_window     <= 1'b0;
            window_log    <= 4'd9;
            filled        <= '0;
            early_count   <= '0;
            window_start  <= '0;
            short_pending <= 1'b0;
            previous_good <= 1'b0;
            locked        <= 1'b0;
            lost          <= 1'b0;
            acquiring     <= 1'b1;
            rail_cycles   <= '0;
            mask_cycles   <= '0;
            count_miss    <= 1'b0;
            lock          <= 1'b0;
            loss_of_lock  <= 1'b0;
        end else begin
            count_miss <= 1'b0;

            if (acquire)
                acquiring <= 1'b1;

            if (exit) begin
                short_pending <= 1'b1;
                mask_cycles   <= 7'(EXIT_MASK_CYCLES);
            end else if (mask_cycles != 0) begin
                mask_cycles <= mask_cycles - 1'b1;
            end

            if (clear) begin
                in_window     <= 1'b0;
                previous_good <= 1'b0;
                locked        <= 1'b0;
                lost          <= 1'b0;
                rail_cycles   <= '0;
            end else begin
                // window
                if (complete) begin
                    previous_good <= good;
                    if (good && previous_good) begin
                        locked        <= 1'b1;
                        lost          <= 1'b0;
                        acquiring     <= 1'b0;
                        short_pending <= 1'b0;
                    end
                    count_miss <= !edges_match;
                end
                if (sampling && (!in_window || complete)) begin
                    in_window     <= 1'b1;
                    window_log    <= short_pending && !(complete && good && previous_good)
                                     ? 4'd6 : lock_window;
                    filled        <= 12'd1;
                    early_count   <= 13'(samples[0]) + 13'(samples[1]);
                    window_start  <= edge_count;
                end else if (sampling) begin
                    filled      <= filled + 1'b1;
                    early_count <= early_count + 13'(samples[0]) + 13'(samples[1]);
                end else begin
                    in_window <= 1'b0;
                    if (!complete)
                        previous_good <= 1'b0;
                end

                // rail, on the fine code as it leaves, so without the delay
                if (active && at_rail) begin
                    if (rail_cycles != 9'(RAIL_CYCLES - 1))
                        rail_cycles <= rail_cycles + 1'b1;
                end else begin
                    rail_cycles <= '0;
                end

                if (loss_event) begin
                    locked <= 1'b0;
                    if (mask_cycles == 0)
                        lost <= 1'b1;
                end
            end

            lock         <= locked && mask_cycles == 0 && !clear && !fail && !loss_event;
            loss_of_lock <= fail || (lost && !clear) || (loss_event && mask_cycles == 0 && !clear);
        end

endmodule
