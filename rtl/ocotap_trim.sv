// ----------------------------------------------------------------------------
// ocotap_trim.sv    Pump current and integral gain from counts
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_trim
    import ocotap_common::*;
(
    input  logic                        clk125,
    input  logic                        running,
    input  logic                        start_gain,
    input  logic                        start_integral,
    input  logic signed [COUNT_BITS:0]  delta,
    input  logic [7:0]                  ki_target,

    output logic                        done,
    output logic                        fail,
    output logic [3:0]                  icp,
    output logic [KI_BITS-1:0]          ki,
    output logic [KI_BITS-1:0]          ki_skip
);

    localparam int PRODUCT_BITS  = COUNT_BITS + 7;
    localparam int QUOTIENT_BITS = 22;
    localparam int DIVISOR_BITS  = COUNT_BITS + 5;

    typedef enum logic [1:0] {IDLE, GAIN, INTEGRAL, ROUND} mode_t;

    mode_t mode;
    logic  [4:0] step;

    // ------------------------------------------------------------------------
    // Gain search
    // ------------------------------------------------------------------------
    // dN (15 + 2 ICP) is built by adding 2 dN a step, and the first ICP with
    // the least miss is kept, so a tie goes to the smaller current.
    logic [PRODUCT_BITS-1:0]    product;
    logic [COUNT_BITS-1:0]      step_size;
    logic [PRODUCT_BITS:0]      miss;
    logic [PRODUCT_BITS:0]      best_miss;
    logic [3:0]                 candidate;
    logic                       better;

    assign miss   = product >= PRODUCT_BITS'(GAIN_TARGET)
                    ? {1'b0, product - PRODUCT_BITS'(GAIN_TARGET)}
                    : {1'b0, PRODUCT_BITS'(GAIN_TARGET) - product};
    assign better = miss < best_miss;

    // ------------------------------------------------------------------------
    // Integral gain division
    // ------------------------------------------------------------------------
    // Restoring division of 2 ki_target 4581 by 16 dN, one quotient bit a
    // cycle. Rounding adds one to the doubled quotient and halves it.
    logic [QUOTIENT_BITS-1:0]   dividend;
    logic [QUOTIENT_BITS-1:0]   quotient;
    logic [DIVISOR_BITS-1:0]    divisor;
    logic [DIVISOR_BITS:0]      remainder;
    logic [DIVISOR_BITS:0]      shifted;
    logic [QUOTIENT_BITS-1:0]   rounded;

    assign shifted = {remainder[DIVISOR_BITS-1:0], dividend[QUOTIENT_BITS-1]};
    assign rounded = (quotient + 1'b1) >> 1;

    assign ki_skip = KI_BITS'((16'(ki_target) * 16'(KI_SKIP_SCALE) + 16'd32) >> 6);

    // ------------------------------------------------------------------------
    // Control
    // ------------------------------------------------------------------------
    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            mode      <= IDLE;
            step      <= '0;
            done      <= 1'b0;
            fail      <= 1'b0;
            icp       <= 4'(ICP_DEFAULT);
            ki        <= '0;
            product   <= '0;
            step_size <= '0;
            best_miss <= '1;
            candidate <= '0;
            dividend  <= '0;
            quotient  <= '0;
            divisor   <= '0;
            remainder <= '0;
        end else begin
            done <= 1'b0;
            case (mode)
                IDLE:
                    if ((start_gain || start_integral) && delta <= 0) begin
                        done <= 1'b1;
                        fail <= 1'b1;
                    end else if (start_gain) begin
                        mode      <= GAIN;
                        fail      <= 1'b0;
                        step_size <= COUNT_BITS'(delta);
                        product   <= PRODUCT_BITS'(COUNT_BITS'(delta)) * PRODUCT_BITS'(15);
                        best_miss <= '1;
                        candidate <= '0;
                    end else if (start_integral) begin
                        mode      <= INTEGRAL;
                        fail      <= 1'b0;
                        step      <= 5'(QUOTIENT_BITS - 1);
                        dividend  <= QUOTIENT_BITS'(ki_target) * QUOTIENT_BITS'(2 * KI_SCALE);
                        divisor   <= {COUNT_BITS'(delta), 4'b0000};
                        remainder <= '0;
                        quotient  <= '0;
                    end

                GAIN: begin
                    if (better) begin
                        best_miss <= miss;
                        icp       <= candidate;
                    end
                    product   <= product + PRODUCT_BITS'({step_size, 1'b0});
                    candidate <= candidate + 1'b1;
                    if (candidate == 4'd15) begin
                        mode <= IDLE;
                        done <= 1'b1;
                        fail <= (better ? miss : best_miss) > (PRODUCT_BITS + 1)'(GAIN_TOLERANCE);
                    end
                end

                INTEGRAL: begin
                    dividend <= dividend << 1;
                    if (shifted >= {1'b0, divisor}) begin
                        remainder <= shifted - {1'b0, divisor};
                        quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b1};
                    end else begin
                        remainder <= shifted;
                        quotient  <= {quotient[QUOTIENT_BITS-2:0], 1'b0};
                    end
                    if (step == 0)
                        mode <= ROUND;
                    else
                        step <= step - 1'b1;
                end

                ROUND: begin
                    mode <= IDLE;
                    done <= 1'b1;
                    if (rounded == 0 || rounded > QUOTIENT_BITS'((1 << KI_BITS) - 1))
                        fail <= 1'b1;
                    else
                        ki <= KI_BITS'(rounded);
                end
            endcase
        end

endmodule
