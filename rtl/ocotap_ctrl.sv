// ----------------------------------------------------------------------------
// ocotap_ctrl.sv    PLL control logic at 125 MHz
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module ocotap_ctrl
    import ocotap_common::*;
(
    input  logic        ref_clk,
    input  logic        enable,
    input  logic        standby,
    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_data,
    input  logic [1:0]  early,
    input  logic        div_clk,

    output logic        clk125,
    output logic [5:0]  coarse,
    output logic [2:0]  fine_lsb,
    output logic [30:0] fine_msb,
    output logic [3:0]  icp,
    // FORCE of the pump, renamed because force is a reserved word
    output logic [1:0]  vctrl_force,
    output logic [1:0]  tail,
    output logic        dco_enable,
    output logic        divider_reset,
    output logic        pump_enable,
    output logic        bias_enable,
    output logic        lock,
    output logic        loss_of_lock
);

    // ------------------------------------------------------------------------
    // Enable synchroniser and clock divider
    // ------------------------------------------------------------------------
    // enable is synchronised on ref_clk, not on clk125, because the divider
    // that makes clk125 is itself held in reset while enable is low.
    logic [1:0] enable_sync;
    logic       running;

    always_ff @(posedge ref_clk or negedge enable)
        if (!enable) enable_sync <= 2'b00;
        else         enable_sync <= {enable_sync[0], 1'b1};

    assign running = enable_sync[1];

    logic clock_divider;

    always_ff @(posedge ref_clk or negedge running)
        if (!running) clock_divider <= 1'b0;
        else          clock_divider <= ~clock_divider;

    assign clk125 = clock_divider;

    // The bias needs no clock, so it follows the enable pin and settles
    // while the sequencer waits.
    assign bias_enable = enable;
    assign tail        = 2'd1;

    // ------------------------------------------------------------------------
    // Standby synchroniser
    // ------------------------------------------------------------------------
    logic standby_meta;
    logic standby_sync;

    always_ff @(posedge clk125 or negedge running)
        if (!running) begin
            standby_meta <= 1'b0;
            standby_sync <= 1'b0;
        end else begin
            standby_meta <= standby;
            standby_sync <= standby_meta;
        end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic       manual_band, manual_fine, hold_integral, pump_off, skip_trims, gear_off;
    logic [5:0] band;
    logic [6:0] fine;
    logic [7:0] ki_target;
    logic [3:0] lock_window;

    ocotap_registers registers (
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
    // Divided-edge count
    // ------------------------------------------------------------------------
    logic [COUNT_BITS-1:0] edge_count;

    ocotap_edge_counter edge_counter (
        .div_clk       (div_clk),
        .divider_reset (divider_reset),
        .clk125        (clk125),
        .running       (running),
        .count         (edge_count)
    );

    // ------------------------------------------------------------------------
    // Sequencer and trims
    // ------------------------------------------------------------------------
    state_t                     state;
    logic                       divider_hold;
    logic                       loop_request;
    logic [KI_BITS-1:0]         ki;
    logic                       calibrating;
    logic [6:0]                 calibration_fine;
    logic                       load;
    logic                       exit;
    logic                       start_gain;
    logic                       start_integral;
    logic signed [COUNT_BITS:0] delta;
    logic                       trim_done;
    logic                       trim_fail;
    logic [3:0]                 trim_icp;
    logic [KI_BITS-1:0]         trim_ki;
    logic [KI_BITS-1:0]         skip_ki;
    logic                       count_miss;

    ocotap_sequencer sequencer (
        .clk125           (clk125),
        .running          (running),
        .standby          (standby_sync),
        .manual_band      (manual_band),
        .skip_trims       (skip_trims),
        .band             (band),
        .edge_count       (edge_count),
        .lock             (lock),
        .count_miss       (count_miss),
        .trim_done        (trim_done),
        .trim_fail        (trim_fail),
        .trim_icp         (trim_icp),
        .trim_ki          (trim_ki),
        .skip_ki          (skip_ki),
        .state            (state),
        .dco_enable       (dco_enable),
        .divider_hold     (divider_hold),
        .loop_request     (loop_request),
        .coarse           (coarse),
        .icp              (icp),
        .ki               (ki),
        .vctrl_force      (vctrl_force),
        .calibrating      (calibrating),
        .calibration_fine (calibration_fine),
        .load             (load),
        .exit             (exit),
        .start_gain       (start_gain),
        .start_integral   (start_integral),
        .delta            (delta)
    );

    ocotap_trim trim (
        .clk125         (clk125),
        .running        (running),
        .start_gain     (start_gain),
        .start_integral (start_integral),
        .delta          (delta),
        .ki_target      (ki_target),
        .done           (trim_done),
        .fail           (trim_fail),
        .icp            (trim_icp),
        .ki             (trim_ki),
        .ki_skip        (skip_ki)
    );

    // ------------------------------------------------------------------------
    // Aligned release
    // ------------------------------------------------------------------------
    // The divider's reset and the pump change on a falling reference edge,
    // half a period from both inputs of the detector, so the first divided
    // edge lands near the next rising edge and the pump's first pair of
    // edges is whole.
    logic loop_active;

    always_ff @(negedge ref_clk or negedge running)
        if (!running) begin
            divider_reset <= 1'b1;
            loop_active   <= 1'b0;
            pump_enable   <= 1'b0;
        end else begin
            divider_reset <= divider_hold;
            loop_active   <= loop_request;
            pump_enable   <= loop_request && !pump_off;
        end

    // ------------------------------------------------------------------------
    // Integral path and lock detector
    // ------------------------------------------------------------------------
    logic [ACCUMULATOR_BITS-1:0] accumulator;
    logic [6:0]                  fine_code;
    logic                        geared;
    logic                        standing_by;
    logic                        failed;
    logic                        frozen;

    assign standing_by = state == STANDBY;
    assign failed      = state == FAIL;
    assign frozen      = standing_by || failed;

    ocotap_integral integral (
        .clk125           (clk125),
        .running          (running),
        .early            (early),
        .integrate        (loop_active),
        .hold_integral    (hold_integral),
        .manual_fine      (manual_fine),
        .fine_register    (fine),
        .calibrating      (calibrating),
        .calibration_fine (calibration_fine),
        .load             (load),
        .freeze           (frozen),
        .ki               (ki),
        .gear_start       (exit),
        .gear_off         (gear_off),
        .accumulator      (accumulator),
        .fine_code        (fine_code),
        .fine_lsb         (fine_lsb),
        .fine_msb         (fine_msb),
        .geared           (geared)
    );

    ocotap_lock_detector lock_detector (
        .clk125       (clk125),
        .running      (running),
        .early        (early),
        .active       (loop_active),
        .fine_code    (fine_code),
        .edge_count   (edge_count),
        .lock_window  (lock_window),
        .clear        (standing_by),
        .acquire      (load),
        .exit         (exit),
        .fail         (failed),
        .lock         (lock),
        .loss_of_lock (loss_of_lock),
        .count_miss   (count_miss)
    );

endmodule
