// ----------------------------------------------------------------------------
// logic_model.sv    Event-level loop around the control logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The fit is read from plusargs (+fit_<key>=<value>) at time zero, and a
// missing key stops the run. Times are in ns, frequencies in GHz and phases
// in DCO cycles, so a frequency times a time is a phase.
module ocotap_model (
    input  logic        ref_clk,
    input  logic        clk125,
    input  logic [5:0]  coarse,
    input  logic [2:0]  fine_lsb,
    input  logic [30:0] fine_msb,
    input  logic [3:0]  icp,
    input  logic [1:0]  vctrl_force,
    input  logic [1:0]  tail,
    input  logic        dco_enable,
    input  logic        divider_reset,
    input  logic        pump_enable,
    input  logic        bias_enable,
    output logic        div_clk,
    output logic [1:0]  early
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------
    localparam real NEVER          = 1.0e30;
    localparam real REF_PERIOD     = 4.0;
    localparam real TARGET_GHZ     = 7.5;
    localparam real RATIO          = 30.0;
    localparam real HIGH_CYCLES    = 16.0;
    localparam real WRONG_RATIO    = 6.0;
    localparam real WRONG_HIGH     = 2.0;
    localparam real VCTRL_SWING    = 0.3;
    localparam real FORCE_STEP     = 0.15;
    localparam real BIAS_SETTLE_NS = 2000.0;

    // ------------------------------------------------------------------------
    // Fit
    // ------------------------------------------------------------------------
    real fit_temp_c, fit_vdd_v, fit_f_base_ghz, fit_coarse_step_mhz;
    real fit_lsb_step_mhz, fit_msb_step_mhz, fit_kv_ghz_per_v, fit_vmid_v;
    real fit_tc_ppm_per_k, fit_startup_mhz, fit_startup_ns, fit_release_ns;
    real fit_iref_ua, fit_loop_resistor_kohm, fit_sampler_offset_ps;
    real fit_push_mhz_per_v;

    real temp_start, temp_stop;
    real ramp_begin = 0.0;
    real ramp_end   = 0.0;
    real vdd;
    real shift_mhz  = 0.0;

    task read_fit(input string key, output real value);
        if (!$value$plusargs({key, "=%f"}, value)) begin
            $display("model error: no +%s given", key);
            $fatal(1);
        end
    endtask

    initial begin
        read_fit("fit_temp_c",             fit_temp_c);
        read_fit("fit_vdd_v",              fit_vdd_v);
        read_fit("fit_f_base_ghz",         fit_f_base_ghz);
        read_fit("fit_coarse_step_mhz",    fit_coarse_step_mhz);
        read_fit("fit_lsb_step_mhz",       fit_lsb_step_mhz);
        read_fit("fit_msb_step_mhz",       fit_msb_step_mhz);
        read_fit("fit_kv_ghz_per_v",       fit_kv_ghz_per_v);
        read_fit("fit_vmid_v",             fit_vmid_v);
        read_fit("fit_tc_ppm_per_k",       fit_tc_ppm_per_k);
        read_fit("fit_startup_mhz",        fit_startup_mhz);
        read_fit("fit_startup_ns",         fit_startup_ns);
        read_fit("fit_release_ns",         fit_release_ns);
        read_fit("fit_iref_ua",            fit_iref_ua);
        read_fit("fit_loop_resistor_kohm", fit_loop_resistor_kohm);
        read_fit("fit_sampler_offset_ps",  fit_sampler_offset_ps);
        read_fit("fit_push_mhz_per_v",     fit_push_mhz_per_v);
        if (fit_startup_ns <= 0.0 || fit_release_ns < 0.0 || fit_f_base_ghz <= 0.0) begin
            $display("model error: fit out of range");
            $fatal(1);
        end
        if (!$value$plusargs("model_temp_c=%f", temp_start)) temp_start = fit_temp_c;
        temp_stop = temp_start;
        vdd       = fit_vdd_v;
    end

    // ------------------------------------------------------------------------
    // Temperature
    // ------------------------------------------------------------------------
    function real temperature(input real t);
        if (t <= ramp_begin) return temp_start;
        if (t >= ramp_end)   return temp_stop;
        return temp_start + (temp_stop - temp_start) * (t - ramp_begin) / (ramp_end - ramp_begin);
    endfunction

    // integral of the temperature over time from 0 to t
    function real temperature_area(input real t);
        if (t <= ramp_begin) return temp_start * t;
        temperature_area = temp_start * ramp_begin;
        if (t < ramp_end)
            return temperature_area + 0.5 * (temp_start + temperature(t)) * (t - ramp_begin);
        temperature_area += 0.5 * (temp_start + temp_stop) * (ramp_end - ramp_begin);
        temperature_area += temp_stop * (t - ramp_end);
    endfunction

    // ------------------------------------------------------------------------
    // DCO
    // ------------------------------------------------------------------------
    bit  dco_on      = 1'b0;
    real dco_started = -1.0e9;
    real bias_rose   = 1.0e9;
    real code_ghz    = 0.0;
    real phase       = 0.0;
    real phase_time  = 0.0;

    function real force_volts();
        case (vctrl_force)
            2'b10:   return -FORCE_STEP;
            2'b11:   return  FORCE_STEP;
            default: return 0.0;
        endcase
    endfunction

    // coarse, fine and VCTRL part, before temperature and supply
    function real code_frequency();
        return fit_f_base_ghz + 1.0e-3 * (fit_coarse_step_mhz * coarse
            + fit_lsb_step_mhz * $countones(fine_lsb) + fit_msb_step_mhz * $countones(fine_msb))
            + fit_kv_ghz_per_v * force_volts();
    endfunction

    function real offset_ghz();
        return 1.0e-3 * (fit_push_mhz_per_v * (vdd - fit_vdd_v) + shift_mhz);
    endfunction

    // After the start-up has died away and outside a temperature ramp the
    // frequency is constant between events, so the steady frequency and the
    // time from which it holds are kept, which spares the exponentials on
    // nearly every edge.
    real steady = 0.0;
    real quiet  = NEVER;

    task retune();
        real settled;
        code_ghz = code_frequency();
        steady   = code_ghz * (1.0 + 1.0e-6 * fit_tc_ppm_per_k * (temp_stop - fit_temp_c)) + offset_ghz();
        settled  = dco_started + 40.0 * fit_startup_ns;
        quiet    = settled > ramp_end ? settled : ramp_end;
    endtask

    function real frequency(input real t);
        if (!dco_on) return 0.0;
        if (t >= quiet) return steady;
        return code_ghz * (1.0 + 1.0e-6 * fit_tc_ppm_per_k * (temperature(t) - fit_temp_c))
            + 1.0e-3 * fit_startup_mhz * $exp(-(t - dco_started) / fit_startup_ns)
            + offset_ghz();
    endfunction

    // DCO cycles from a to b
    function real cycles(input real a, input real b);
        if (!dco_on) return 0.0;
        if (a >= quiet) return steady * (b - a);
        return code_ghz * ((b - a) + 1.0e-6 * fit_tc_ppm_per_k
                           * (temperature_area(b) - temperature_area(a) - fit_temp_c * (b - a)))
            + 1.0e-3 * fit_startup_mhz * fit_startup_ns
              * ($exp(-(a - dco_started) / fit_startup_ns) - $exp(-(b - dco_started) / fit_startup_ns))
            + offset_ghz() * (b - a);
    endfunction

    task advance(input real t);
        phase      += cycles(phase_time, t);
        phase_time  = t;
    endtask

    // ------------------------------------------------------------------------
    // Divider
    // ------------------------------------------------------------------------
    // state 0 held in reset, 1 released before its first edge, 2 counting
    int  divider_state = 0;
    real first_edge    = NEVER;
    real ratio         = RATIO;
    real high_cycles   = HIGH_CYCLES;
    real last_rise     = -1.0e9;
    real last_fall     = -1.0e9;
    real earlier_rise  = -1.0e9;
    real earlier_fall  = -1.0e9;
    real pending_time  = NEVER;

    initial div_clk = 1'b0;

    task cut_short(input real t);
        if (last_fall > t) last_fall = t;
        div_clk = 1'b0;
    endtask

    function bit level_at(input real t);
        if (pending_time <= t) return t < pending_time + high_cycles / frequency(pending_time);
        if (last_rise <= t)    return t < last_fall;
        if (earlier_rise <= t) return t < earlier_fall;
        return 1'b0;
    endfunction

    function real next_edge();
        real goal, t, error;
        if (!dco_on || divider_state == 0) return NEVER;
        if (divider_state == 1) return first_edge;
        goal = ratio;
        t = phase_time + (goal - phase) / frequency(phase_time);
        if (phase_time >= quiet) return t;
        for (int step = 0; step < 12; step++) begin
            error = phase + cycles(phase_time, t) - goal;
            t -= error / frequency(t);
            if (error < 1.0e-9 && error > -1.0e-9) break;
        end
        return t;
    endfunction

    // ------------------------------------------------------------------------
    // Detector, pump and filter
    // ------------------------------------------------------------------------
    // The reference is periodic, so a down pulse, which starts on a divided
    // edge, is closed and kicked at that edge with the next reference edge
    // as its end. The reference edge then needs no new schedule.
    //
    // A pulse of d ns moves VCTRL's area by Icp R d, but VCTRL cannot leave
    // VMID by more than its swing, and a pulse is spread over about one
    // reference period by the 40 MHz ripple pole, so the area is limited to
    // the swing times the longer of the pulse and the period.
    int  detector_state = 0;
    real pulse_start    = 0.0;

    int  compares       = 0;
    real error_peak     = 0.0;
    real kick_gain      = 0.0;
    real kick_swing     = 0.0;
    real kick_limit     = 0.0;

    // DCO cycles a ns of pulse, and their limits from VCTRL's swing
    task pump_gain();
        kick_gain  = fit_kv_ghz_per_v * (7.5 + icp) * fit_iref_ua * fit_loop_resistor_kohm * 1.0e-3;
        kick_swing = fit_kv_ghz_per_v * VCTRL_SWING;
        kick_limit = kick_swing * REF_PERIOD;
    endtask

    always @(icp) pump_gain();

    task compare(input real divided_late);
        real width, kick, limit;
        width = divided_late < 0.0 ? -divided_late : divided_late;
        kick  = kick_gain * width;
        limit = width > REF_PERIOD ? kick_swing * width : kick_limit;
        if (kick > limit) kick = limit;
        phase += divided_late < 0.0 ? -kick : kick;
        compares++;
        if (width > error_peak) error_peak = width;
    endtask

    // ------------------------------------------------------------------------
    // Event scheduler
    // ------------------------------------------------------------------------
    real release_error = 0.0;
    real last_ref_rise = 0.0;
    event wake;

    function real nearest_reference(input real t);
        return last_ref_rise + REF_PERIOD * $floor((t - last_ref_rise) / REF_PERIOD + 0.5);
    endfunction

    // Most edges come in the steady state, where the phase needs no
    // integral and the functions are skipped, because Icarus spends more on
    // a call than on the arithmetic.
    task fire(input real t);
        real high;
        pending_time = NEVER;
        if (divider_state == 1) begin
            advance(t);
            divider_state = 2;
            phase         = 0.0;
            release_error = t - nearest_reference(t);
            $display("@ %0.4f release_edge %0.4f", t, release_error);
            high = high_cycles / frequency(t);
        end else if (phase_time >= quiet) begin
            // the edge was placed where the phase reaches the ratio
            phase      = 0.0;
            phase_time = t;
            high       = high_cycles / steady;
        end else begin
            advance(t);
            phase -= ratio;
            high   = high_cycles / frequency(t);
        end

        // rising edge, and the fall high_cycles later at this frequency
        earlier_rise = last_rise;
        earlier_fall = last_fall;
        last_rise    = t;
        last_fall    = t + high;
        div_clk      = 1'b1;
        div_clk     <= #(high) 1'b0;

        if (pump_enable)
            case (detector_state)
                1: begin
                    compare(t - pulse_start);
                    detector_state = 0;
                end
                0: begin
                    compare(t - (last_ref_rise + REF_PERIOD));
                    detector_state = 2;
                end
                default: ;
            endcase
    endtask

    // $realtime is a VPI call in Icarus and costs more than the rest of an
    // edge, so the scheduler keeps the time in whole picoseconds itself and
    // reads it only when a change has restarted it.
    longint now_ps     = 0;
    bit     continuing = 1'b0;

    always begin : scheduler
        real    due;
        longint wait_ps;
        if (!continuing) now_ps = longint'($realtime * 1.0e3);
        continuing = 1'b0;
        if (dco_on && divider_state == 2 && phase_time >= quiet)
            due = phase_time + (ratio - phase) / steady;
        else
            due = next_edge();
        if (due < NEVER) begin
            pending_time = due;
            wait_ps = longint'(due * 1.0e3) - now_ps;
            if (wait_ps > 0) begin
                #(wait_ps * 1.0e-3);
                now_ps += wait_ps;
            end
            continuing = 1'b1;
            fire(due);
        end else begin
            pending_time = NEVER;
            @(wake);
        end
    end

    task reschedule();
        disable scheduler;
    endtask

    // ------------------------------------------------------------------------
    // Logic outputs
    // ------------------------------------------------------------------------
    int violations = 0;

    task violation(input string what);
        violations++;
        $display("@ %0.4f violation %s", $realtime, what);
    endtask

    initial begin
        #0.001;
        if (bias_enable === 1'b1) bias_rose = 0.0;
        retune();
        pump_gain();
    end

    always @(coarse or fine_lsb or fine_msb or vctrl_force) begin
        advance($realtime);
        retune();
        if (vctrl_force != 2'b00 && pump_enable) violation("VCTRL forced with the pump on");
        if (vctrl_force == 2'b01) violation("force code 01");
        reschedule();
    end

    // $isunknown is applied to a variable because Icarus 13 reports every
    // concatenation wider than 32 bits as unknown.
    logic [51:0] outputs;
    bit          settled = 1'b0;

    initial #1 settled = 1'b1;

    always @(coarse or fine_lsb or fine_msb or icp or vctrl_force or tail or dco_enable or
             divider_reset or pump_enable or bias_enable) begin
        outputs = {coarse, fine_lsb, fine_msb, icp, vctrl_force, tail, dco_enable, divider_reset,
                   pump_enable, bias_enable};
        if (settled && $isunknown(outputs)) violation("unknown logic output");
        else if ((fine_lsb & (fine_lsb + 3'd1)) != 3'd0 || (fine_msb & (fine_msb + 31'd1)) != 31'd0)
            violation("fine lines not a thermometer code");
    end

    always @(bias_enable)
        if (bias_enable) bias_rose = $realtime;
        else             bias_rose = NEVER;

    always @(dco_enable) begin
        advance($realtime);
        if (dco_enable === 1'b1) begin
            if (!bias_enable || $realtime - bias_rose < BIAS_SETTLE_NS - 1.0)
                violation("DCO started before the bias settled");
            dco_on      = 1'b1;
            dco_started = $realtime;
            phase_time  = $realtime;
            retune();
            if (divider_state == 1 && first_edge < $realtime) first_edge = $realtime + fit_release_ns;
        end else
            dco_on = 1'b0;
        reschedule();
    end

    always @(divider_reset) begin
        advance($realtime);
        if (divider_reset !== 1'b0) begin
            cut_short($realtime);
            divider_state = 0;
            ratio         = RATIO;
            high_cycles   = HIGH_CYCLES;
        end else begin
            if (!dco_on) violation("divider released with the DCO off");
            divider_state = 1;
            first_edge    = $realtime + fit_release_ns;
        end
        reschedule();
    end

    always @(pump_enable)
        if (pump_enable !== 1'b1) detector_state = 0;
        else if (vctrl_force != 2'b00) violation("pump on with VCTRL forced");

    // ------------------------------------------------------------------------
    // Reference edge: detector and sampler
    // ------------------------------------------------------------------------
    // The sampler decides on the reference edge whether DIV is already high,
    // so it reads early when the divided edge leads by more than its offset.
    logic decide = 1'b0;
    logic held   = 1'b0;

    initial early = 2'b00;

    // The reference is periodic, so its edge time is counted on from the
    // first rather than read on every edge.
    bit first_rise = 1'b1;

    always @(posedge ref_clk) begin
        if (first_rise) last_ref_rise = $realtime;
        else            last_ref_rise += REF_PERIOD;
        first_rise = 1'b0;
        decide = divider_state == 2 && level_at(last_ref_rise - 1.0e-3 * fit_sampler_offset_ps);
        if (pump_enable === 1'b1)
            case (detector_state)
                2: detector_state = 0;
                0: begin
                    detector_state = 1;
                    pulse_start    = last_ref_rise;
                end
                default: ;
            endcase
    end

    // retiming pair, as the sampler's flops
    always @(negedge ref_clk) held     <= decide;
    always @(negedge clk125)  early[1] <= held;
    always @(posedge clk125)  early[0] <= held;

    // ------------------------------------------------------------------------
    // Knobs for the testbench
    // ------------------------------------------------------------------------
    task ramp_temperature(input real stop_c, input real duration_ns);
        advance($realtime);
        temp_start = temperature($realtime);
        temp_stop  = stop_c;
        ramp_begin = $realtime;
        ramp_end   = $realtime + duration_ns;
        retune();
        reschedule();
    endtask

    task set_supply(input real volts);
        advance($realtime);
        vdd = volts;
        retune();
        reschedule();
    endtask

    task shift(input real mhz);
        advance($realtime);
        shift_mhz = mhz;
        retune();
        reschedule();
    endtask

    // Puts the divide by 15 into its 3-state cycle until the next reset.
    task knock_divider();
        advance($realtime);
        ratio       = WRONG_RATIO;
        high_cycles = WRONG_HIGH;
        reschedule();
    endtask

    task clear_errors();
        compares   = 0;
        error_peak = 0.0;
    endtask

    function real offset_mhz();
        return 1.0e3 * (frequency($realtime) - TARGET_GHZ);
    endfunction

endmodule
