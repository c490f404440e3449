// Phase-domain loop model for the logic bench
//
// The step equations of the Python model, event by event: the first pump
// ramps the differential control while the detector's up or down pulse is
// on, the second pump adds dfdi * icp2 for the pulse, and the ring follows
// the band's tuning curve, a parabola through its points at -range, 0 and
// +range. The control stops at the ends of the range.

`timescale 1ps/1fs

module loop_model (
    input  logic       enable,
    input  logic       preset,
    input  logic [2:0] band,
    input  logic [2:0] nsel,
    output logic       ref_clk,
    output logic       fb
);

    // Tuning curves and pump currents, loaded by the testbench
    real f_low [8];
    real f_mid [8];
    real f_high [8];
    real icp1 [8];
    real icp2 [8];
    real dfdi;
    real c_f;
    real range;
    real ref_period_ps;

    // Faults and disturbances the cases set
    real    scale;           // multiplies every tuning curve
    real    pinned_hz;       // a ring held at this frequency once the detector runs, when above zero
    real    fixed_hz;        // a feedback source that ignores the band, when above zero
    real    stall_from_ps;   // the ring stops for stall_ps from here
    real    stall_ps;
    real    jitter_ps;       // feedback edges seen by the logic move by up to this
    integer seed;
    logic   started;

    // State
    real    now_ps;
    real    phase;           // ring cycles since the last feedback rise
    real    vd;
    integer pump;
    integer rises;
    real    last_fb_ps;
    real    fb_offset_ps;    // last feedback rise less the reference rise that the detector pairs it with
    real    last_ref_ps;
    logic   fb_raw;
    logic   ref_raw;

    function automatic real curve(input integer b, input real v);
        real slope, bend;
        slope = (f_high[b] - f_low[b]) / (2.0 * range);
        bend  = (f_high[b] + f_low[b] - 2.0 * f_mid[b]) / (2.0 * range * range);
        return scale * (f_mid[b] + slope * v + bend * v * v);
    endfunction

    function automatic real ring_hz(input real at_ps);
        if (stall_ps > 0.0 && at_ps >= stall_from_ps && at_ps < stall_from_ps + stall_ps)
            return 0.0;
        if (fixed_hz > 0.0)
            return fixed_hz * 2.0 * (nsel + 5);
        if (pinned_hz > 0.0 && enable)
            return pinned_hz;
        return curve(band, vd) + dfdi * icp2[band] * pump;
    endfunction

    function automatic real divide();
        return 2.0 * (nsel + 5);
    endfunction

    initial begin
        scale = 1.0;
        fixed_hz = 0.0;
        pinned_hz = 0.0;
        stall_from_ps = 0.0;
        stall_ps = 0.0;
        jitter_ps = 0.0;
        seed = 1;
        started = 1'b0;
        ref_clk = 1'b0;
        fb = 1'b0;
        fb_raw = 1'b0;
        ref_raw = 1'b0;
    end

    // Feedback edges as the logic sees them
    always @(posedge fb_raw) begin
        real delay;
        delay = jitter_ps > 0.0 ? jitter_ps * ($urandom(seed) % 2001) / 1000.0 : 0.0;
        seed = seed + 1;
        fb <= #(delay) 1'b1;
    end
    always @(negedge fb_raw) fb <= 1'b0;

    // Event loop
    initial begin : events
        real next_rise_ps, next_fall_ps, step_ps, f_hz, dv, threshold, n;
        wait (started);
        now_ps = 0.0;
        phase = 0.0;
        vd = 0.0;
        pump = 0;
        rises = 0;
        last_ref_ps = 0.0;
        fb_offset_ps = 0.0;
        next_rise_ps = ref_period_ps;
        next_fall_ps = ref_period_ps * 1.5;

        forever begin
            n = divide();
            f_hz = ring_hz(now_ps);
            if (preset) vd = 0.0;
            dv = preset ? 0.0 : pump * icp1[band] / c_f;

            // Step to the nearest event at the present rate
            threshold = fb_raw ? n / 2.0 : n;
            step_ps = next_rise_ps < next_fall_ps ? next_rise_ps - now_ps : next_fall_ps - now_ps;
            if (f_hz > 0.0 && (threshold - phase) / f_hz * 1e12 < step_ps)
                step_ps = (threshold - phase) / f_hz * 1e12;
            if (pump != 0 && step_ps > 20.0) step_ps = 20.0;
            if (stall_ps > 0.0) begin
                if (now_ps < stall_from_ps && stall_from_ps - now_ps < step_ps)
                    step_ps = stall_from_ps - now_ps;
                if (now_ps >= stall_from_ps && now_ps < stall_from_ps + stall_ps
                        && stall_from_ps + stall_ps - now_ps < step_ps)
                    step_ps = stall_from_ps + stall_ps - now_ps;
            end
            if (step_ps < 0.0) step_ps = 0.0;

            #(step_ps);
            now_ps = now_ps + step_ps;
            phase = phase + f_hz * step_ps * 1e-12;
            vd = vd + dv * step_ps * 1e-12;
            if (vd > range) vd = range;
            if (vd < -range) vd = -range;

            // Divider edges
            if (phase >= threshold - 1e-9) begin
                if (fb_raw) begin
                    fb_raw = 1'b0;
                end else begin
                    fb_raw = 1'b1;
                    phase = phase - n;
                    rises = rises + 1;
                    last_fb_ps = now_ps;
                    // Offset as the detector pairs the edges: late ends an up pulse, early starts a down one
                    fb_offset_ps = pump == 1 ? now_ps - last_ref_ps : now_ps - next_rise_ps;
                    if (pump == 1) pump = 0;
                    else pump = -1;
                end
            end

            // Reference edges; the logic's copy lags by the jitter span so
            // that jittered feedback edges fall on both sides of it
            if (now_ps >= next_fall_ps - 1e-6) begin
                ref_raw = 1'b0;
                ref_clk <= #(jitter_ps) 1'b0;
                next_fall_ps = next_fall_ps + ref_period_ps;
            end
            if (now_ps >= next_rise_ps - 1e-6) begin
                ref_raw = 1'b1;
                ref_clk <= #(jitter_ps) 1'b1;
                last_ref_ps = now_ps;
                next_rise_ps = next_rise_ps + ref_period_ps;
                if (pump == -1) pump = 0;
                else pump = 1;
            end
            if (!enable) pump = 0;
        end
    end

endmodule
