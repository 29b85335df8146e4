// ----------------------------------------------------------------------------
// ocotap_sequencer.sv    Start-up, calibrations, standby and fail states
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_sequencer
    import ocotap_common::*;
(
    input  logic                        clk125,
    input  logic                        running,
    input  logic                        standby,
    input  logic                        manual_band,
    input  logic                        skip_trims,
    input  logic [5:0]                  band,
    input  logic [COUNT_BITS-1:0]       edge_count,
    input  logic                        lock,
    input  logic                        count_miss,
    input  logic                        trim_done,
    input  logic                        trim_fail,
    input  logic [3:0]                  trim_icp,
    input  logic [KI_BITS-1:0]          trim_ki,
    input  logic [KI_BITS-1:0]          skip_ki,

    output state_t                      state,
    output logic                        dco_enable,
    output logic                        divider_hold,
    output logic                        loop_request,
    output logic [5:0]                  coarse,
    output logic [3:0]                  icp,
    output logic [KI_BITS-1:0]          ki,
    output logic [1:0]                  vctrl_force,
    output logic                        calibrating,
    output logic [6:0]                  calibration_fine,
    output logic                        load,
    output logic                        exit,
    output logic                        start_gain,
    output logic                        start_integral,
    output logic signed [COUNT_BITS:0]  delta
);

    // ------------------------------------------------------------------------
    // Count windows
    // ------------------------------------------------------------------------
    // A measurement waits SETTLE_CYCLES after the code or force change made
    // on its start, then counts divided edges over a window of 1024 or 16384
    // reference cycles.
    logic                  measuring;
    logic                  counting;
    logic                  long_window;
    logic                  measured_now;
    logic [13:0]           timer;
    logic [COUNT_BITS-1:0] window_start;
    logic [COUNT_BITS-1:0] measured;

    // ------------------------------------------------------------------------
    // Calibration steps
    // ------------------------------------------------------------------------
    logic [1:0]            step;
    logic [2:0]            search_bit;
    logic [COUNT_BITS-1:0] first_count;
    logic [COUNT_BITS:0]   best_miss;
    logic [COUNT_BITS:0]   miss;
    logic                  calibrated;
    logic                  restarting;
    logic                  keep_bit;
    logic [5:0]            searched;

    assign miss     = measured >= COUNT_BITS'(LONG_TARGET)
                      ? (COUNT_BITS + 1)'(measured - COUNT_BITS'(LONG_TARGET))
                      : (COUNT_BITS + 1)'(COUNT_BITS'(LONG_TARGET) - measured);
    assign keep_bit = measured <= COUNT_BITS'(SHORT_TARGET);
    assign searched = keep_bit ? coarse : coarse & ~(6'd1 << search_bit);

    // A later call on the same edge wins, as with any nonblocking update.
    task automatic measure(input logic long);
        measuring   <= 1'b1;
        counting    <= 1'b0;
        long_window <= long;
        timer       <= 14'(SETTLE_CYCLES - 1);
    endtask

    // ------------------------------------------------------------------------
    // State machine
    // ------------------------------------------------------------------------
    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            state            <= OFF;
            dco_enable       <= 1'b0;
            divider_hold     <= 1'b1;
            loop_request     <= 1'b0;
            coarse           <= 6'h20;
            icp              <= 4'(ICP_DEFAULT);
            ki               <= '0;
            vctrl_force      <= 2'b00;
            calibrating      <= 1'b0;
            calibration_fine <= 7'(FINE_MIDDLE);
            load             <= 1'b0;
            exit             <= 1'b0;
            start_gain       <= 1'b0;
            start_integral   <= 1'b0;
            delta            <= '0;
            measuring        <= 1'b0;
            counting         <= 1'b0;
            long_window      <= 1'b0;
            measured_now     <= 1'b0;
            timer            <= '0;
            window_start     <= '0;
            measured         <= '0;
            step             <= '0;
            search_bit       <= '0;
            first_count      <= '0;
            best_miss        <= '0;
            calibrated       <= 1'b0;
            restarting       <= 1'b0;
        end else begin
            load           <= 1'b0;
            exit           <= 1'b0;
            start_gain     <= 1'b0;
            start_integral <= 1'b0;
            measured_now   <= 1'b0;

            // count engine
            if (measuring) begin
                if (timer != 0) begin
                    timer <= timer - 1'b1;
                end else if (!counting) begin
                    counting     <= 1'b1;
                    window_start <= edge_count;
                    timer        <= long_window ? 14'(LONG_WINDOW - 1) : 14'(SHORT_WINDOW - 1);
                end else begin
                    measuring    <= 1'b0;
                    counting     <= 1'b0;
                    measured     <= edge_count - window_start;
                    measured_now <= 1'b1;
                end
            end

            case (state)
                OFF: begin
                    state <= BIAS_SETTLE;
                    timer <= 14'(BIAS_SETTLE_CYCLES - 1);
                end

                // The bias settles whether or not standby is asserted, and
                // the blocks that standby turns off are still off here.
                BIAS_SETTLE:
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (standby) begin
                        state <= STANDBY;
                    end else begin
                        state      <= DCO_START;
                        dco_enable <= 1'b1;
                        timer      <= 14'(DCO_START_CYCLES - 1);
                    end

                DCO_START:
                    if (standby) begin
                        state      <= STANDBY;
                        dco_enable <= 1'b0;
                    end else if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (calibrated) begin
                        // aligned release with the pump, at the next falling
                        // reference edge
                        state        <= TRACKING;
                        divider_hold <= 1'b0;
                        loop_request <= 1'b1;
                    end else begin
                        state            <= BAND_SEARCH;
                        divider_hold     <= 1'b0;
                        calibrating      <= 1'b1;
                        calibration_fine <= 7'(FINE_MIDDLE);
                        vctrl_force      <= 2'b00;
                        step             <= 2'd0;
                    end

                BAND_SEARCH:
                    case (step)
                        2'd0:
                            if (manual_band) begin
                                coarse <= band;
                                state  <= PROPORTIONAL_TRIM;
                            end else begin
                                coarse        <= 6'b100000;
                                search_bit    <= 3'd5;
                                step          <= 2'd1;
                                measure(1'b0);
                            end

                        // binary search, one bit a short window
                        2'd1:
                            if (measured_now) begin
                                measure(1'b0);
                                if (search_bit == 0) begin
                                    coarse       <= searched;
                                    measure(1'b1);
                                    step         <= 2'd2;
                                end else begin
                                    coarse     <= searched | (6'd1 << (search_bit - 1'b1));
                                    search_bit <= search_bit - 1'b1;
                                end
                            end

                        // the found code, then its upper neighbour
                        2'd2:
                            if (measured_now) begin
                                best_miss <= miss;
                                if (coarse != 6'd63) begin
                                    coarse        <= coarse + 1'b1;
                                    measure(1'b1);
                                    step          <= 2'd3;
                                end else if (miss > (COUNT_BITS + 1)'(BAND_TOLERANCE)) begin
                                    state <= FAIL;
                                end else begin
                                    step  <= 2'd0;
                                    state <= PROPORTIONAL_TRIM;
                                end
                            end

                        // A tie keeps the lower code.
                        default:
                            if (measured_now) begin
                                if (miss >= best_miss)
                                    coarse <= coarse - 1'b1;
                                if ((miss < best_miss ? miss : best_miss) >
                                    (COUNT_BITS + 1)'(BAND_TOLERANCE)) begin
                                    state <= FAIL;
                                end else begin
                                    step  <= 2'd0;
                                    state <= PROPORTIONAL_TRIM;
                                end
                            end
                    endcase

                PROPORTIONAL_TRIM:
                    case (step)
                        2'd0: begin
                            if (skip_trims) begin
                                icp         <= 4'(ICP_DEFAULT);
                                ki          <= skip_ki;
                                state       <= TRACKING;
                                calibrating <= 1'b0;
                                calibrated  <= 1'b1;
                                load        <= 1'b1;
                                restarting  <= 1'b1;
                                divider_hold <= 1'b1;
                                timer       <= 14'(RESTART_CYCLES - 1);
                            end else begin
                                vctrl_force   <= 2'b10;
                                measure(1'b1);
                                step          <= 2'd1;
                            end
                        end

                        2'd1:
                            if (measured_now) begin
                                first_count   <= measured;
                                vctrl_force   <= 2'b11;
                                measure(1'b1);
                                step          <= 2'd2;
                            end

                        2'd2:
                            if (measured_now) begin
                                delta       <= $signed({1'b0, measured}) - $signed({1'b0, first_count});
                                start_gain  <= 1'b1;
                                vctrl_force <= 2'b00;
                                step        <= 2'd3;
                            end

                        default:
                            if (trim_done) begin
                                if (trim_fail) begin
                                    state <= FAIL;
                                end else begin
                                    icp   <= trim_icp;
                                    state <= INTEGRAL_TRIM;
                                    step  <= 2'd0;
                                end
                            end
                    endcase

                INTEGRAL_TRIM:
                    case (step)
                        2'd0: begin
                            calibration_fine <= 7'(FINE_LOW_POINT);
                            measure(1'b1);
                            step             <= 2'd1;
                        end

                        2'd1:
                            if (measured_now) begin
                                first_count      <= measured;
                                calibration_fine <= 7'(FINE_HIGH_POINT);
                                measure(1'b1);
                                step             <= 2'd2;
                            end

                        2'd2:
                            if (measured_now) begin
                                delta          <= $signed({1'b0, measured}) - $signed({1'b0, first_count});
                                start_integral <= 1'b1;
                                step           <= 2'd3;
                            end

                        // The loop starts at fine code 64 behind a divider
                        // restart, so its first divided edge is aligned.
                        default:
                            if (trim_done) begin
                                if (trim_fail) begin
                                    state <= FAIL;
                                end else begin
                                    ki           <= trim_ki;
                                    state        <= TRACKING;
                                    calibrating  <= 1'b0;
                                    calibrated   <= 1'b1;
                                    load         <= 1'b1;
                                    restarting   <= 1'b1;
                                    divider_hold <= 1'b1;
                                    timer        <= 14'(RESTART_CYCLES - 1);
                                end
                            end
                    endcase

                TRACKING, LOCKED:
                    if (standby) begin
                        state        <= STANDBY;
                        dco_enable   <= 1'b0;
                        divider_hold <= 1'b1;
                        loop_request <= 1'b0;
                        restarting   <= 1'b0;
                    end else if (restarting) begin
                        if (timer != 0) begin
                            timer <= timer - 1'b1;
                        end else begin
                            restarting   <= 1'b0;
                            divider_hold <= 1'b0;
                            loop_request <= 1'b1;
                        end
                    end else if (count_miss) begin
                        // divider restart from a count miss
                        state        <= TRACKING;
                        restarting   <= 1'b1;
                        divider_hold <= 1'b1;
                        loop_request <= 1'b0;
                        timer        <= 14'(RESTART_CYCLES - 1);
                    end else begin
                        loop_request <= 1'b1;
                        if (lock) state <= LOCKED;
                        else      state <= TRACKING;
                    end

                STANDBY:
                    if (!standby) begin
                        state      <= DCO_START;
                        dco_enable <= 1'b1;
                        timer      <= 14'(DCO_START_CYCLES - 1);
                        exit       <= calibrated;
                    end

                // FAIL holds the DCO at its codes with the pump off until
                // enable falls.
                default: begin
                    loop_request <= 1'b0;
                    vctrl_force  <= 2'b00;
                end
            endcase

            // A standby request ends a calibration, and the calibration
            // runs again from the band search after the exit.
            if (standby && (state == BAND_SEARCH || state == PROPORTIONAL_TRIM ||
                            state == INTEGRAL_TRIM)) begin
                state        <= STANDBY;
                dco_enable   <= 1'b0;
                divider_hold <= 1'b1;
                vctrl_force  <= 2'b00;
                measuring    <= 1'b0;
                counting     <= 1'b0;
                step         <= 2'd0;
            end
        end

endmodule
