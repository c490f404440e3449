// Logic bench: the control logic around the loop model
//
// One case a run, chosen by +case=NAME with +corner=0|1|2 (tt, ss, ff),
// +n=N, +pair=B and +target=HZ, and the duty-cycle sensor's code and offset
// by +duty=D and +offset=K. Every check prints one line, "check CASE NAME pass|fail
// DETAIL"; a case that a band table can't serve prints "miss CASE DETAIL";
// the run ends with "case CASE done".

`timescale 1ps/1fs

module logic_tb;

    // Bench and loop model
    logic       rst_n;
    logic [2:0] addr;
    logic [7:0] wdata;
    logic       write;
    logic [7:0] rdata;
    logic       enable;
    logic       preset;
    logic       bias_preset;
    logic [2:0] band;
    logic [2:0] nsel;
    logic       swap;
    logic       sample;
    logic [6:0] code;
    logic       result;
    logic       ref_clk;
    logic       fb;

    quasip_ctrl dut (
        .ref_clk, .rst_n, .fb, .addr, .wdata, .write, .rdata,
        .enable, .preset, .bias_preset, .band, .nsel, .result, .swap, .sample, .code
    );

    loop_model model (.enable, .preset, .band, .nsel, .ref_clk, .fb);

    `include "bands.svh"

    localparam int OFF = 0, WAITING = 1, SEARCHING = 2, ACQUIRING = 3, LOCKED = 4, FAILED = 5;
    localparam int HOLD = 1024, TIMEOUT = 8192, WINDOW = 64, ACCEPT = 7;
    localparam int SENSOR_SETTLE = 64, READING = 953;

    string  name;
    int     corner;
    int     n;
    int     pair;
    int     failures;
    real    target_hz;
    longint cycle;
    longint rises_at [4096];

    // Report one check
    task automatic check(input string what, input bit ok, input string detail);
        $display("check %s %s %s %s", name, what, ok ? "pass" : "fail", detail);
        if (!ok) failures++;
    endtask

    // Bus access on the reference clock
    task automatic bus_write(input logic [2:0] where, input logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        wdata = value;
        write = 1'b1;
        @(negedge ref_clk);
        write = 1'b0;
    endtask

    task automatic bus_read(input logic [2:0] where, output logic [7:0] value);
        @(negedge ref_clk);
        addr = where;
        #1;
        value = rdata;
    endtask

    function automatic logic [7:0] ctrl_word(input bit run, input bit restart, input bit force_band,
                                             input bit recal);
        return {1'b0, recal, force_band, nsel_for(n), restart, run};
    endfunction

    function automatic logic [2:0] nsel_for(input int divide);
        return 3'(divide / 2 - 5);
    endfunction

    // Cycle count, feedback rises at each reference edge
    always @(posedge ref_clk) begin
        cycle <= cycle + 1;
        rises_at[cycle % 4096] = model.rises;
    end

    function automatic longint rises_over(input longint cycles);
        if (cycle <= cycles + 1)
            return -1;
        return rises_at[(cycle - 1) % 4096] - rises_at[(cycle - 1 - cycles) % 4096];
    endfunction

    // Duty-cycle sensor: the duty cycle sits midway in code duty_code, and
    // the offset moves the swap-high comparison up and the swap-low one down.
    // The comparator's output is unknown for 6 ns after the sample's rise.
    int      duty_code;
    int      duty_offset;
    int      samples;
    longint  first_sample_cycle;
    realtime changed_at;
    realtime sample_rise;
    realtime shortest_settle_ps;
    bit      bad_pulse;
    bit      active_outside_lock;
    int      state_before;

    always @(code or swap) changed_at = $realtime;

    always @(posedge sample) begin
        logic decision;
        samples++;
        sample_rise = $realtime;
        if (samples == 1) first_sample_cycle = cycle;
        if ($realtime - changed_at < shortest_settle_ps) shortest_settle_ps = $realtime - changed_at;
        decision = real'(duty_code) + 0.5 + (swap ? duty_offset : -duty_offset) > real'(code);
        result = 1'bx;
        #6000;
        result = decision;
    end

    always @(negedge sample)
        if (samples > 0 && $realtime - sample_rise < 0.5 * model.ref_period_ps || $realtime - sample_rise > 1.5 * model.ref_period_ps)
            bad_pulse = 1'b1;

    // The sensor rests outside lock; its inputs clear one cycle after leaving it
    always @(posedge ref_clk) begin
        if (rst_n && dut.state != LOCKED && state_before != LOCKED && (sample || swap || code != '0))
            active_outside_lock = 1'b1;
        state_before = dut.state;
    end

    // Feedback edges close to a sampling edge, on either side of it
    realtime last_fb_edge, last_ref_edge;
    int      early_edges, late_edges;
    always @(posedge fb) begin
        last_fb_edge = $realtime;
        if (last_fb_edge - last_ref_edge < 10.0) late_edges++;
    end
    always @(posedge ref_clk) begin
        last_ref_edge = $realtime;
        if (last_ref_edge - last_fb_edge < 10.0) early_edges++;
    end

    // Expected search from the band table's exact counts. A window counts
    // the floor or the ceiling of its exact count, so a decision within one
    // count of its edge may go either way.
    function automatic real exact_count(input int b);
        return WINDOW * model.curve(b, 0.0) / target_hz;
    endfunction

    function automatic real distance(input real count);
        return count > WINDOW ? count - WINDOW : WINDOW - count;
    endfunction

    task automatic expected_band(output int wanted, output int other, output int outcome,
                                 output int low, output int high);
        int  kept;
        real near, far;
        bit  step_edge;
        kept = 0;
        step_edge = 1'b0;
        for (int bit_ = 2; bit_ >= 0; bit_--) begin
            real c;
            c = exact_count(kept | (1 << bit_));
            if (c > WINDOW && c < WINDOW + 1.0) step_edge = 1'b1;
            if (c <= WINDOW) kept = kept | (1 << bit_);
        end
        low = kept;
        high = kept < 7 ? kept + 1 : kept;
        wanted = distance(exact_count(low)) <= distance(exact_count(high)) ? low : high;
        other = wanted == low ? high : low;
        near = distance(exact_count(wanted));
        far = distance(exact_count(other));

        // 0: search_fail, 1: lock in wanted (or other, where the two are within
        // two counts of each other or a step sits on its edge), 2: either
        if (near > ACCEPT + 1.0)
            outcome = 0;
        else if (near < ACCEPT - 1.0 && (far - near >= 2.0 || far < ACCEPT - 1.0) && !step_edge)
            outcome = 1;
        else
            outcome = 2;
        if (far - near >= 2.0 && !step_edge) other = wanted;
    endtask

    // Each counting window of the search, in the search case only
    bit show_windows;
    always @(posedge ref_clk)
        if (show_windows && dut.search.phase == 2'd3)
            $display("info %s window band %0d count %0d", name, dut.search.band, dut.search.count);

    // Sequence rules that hold in every case
    longint run_cycle;
    longint enabled_cycle;
    bit     enabled_once;
    bit     broke_quiet;
    bit     false_lock;
    bit     bias_open_early;
    int     lock_claims;

    always @(posedge ref_clk) begin
        if (rst_n) begin
            if (dut.state != ACQUIRING && dut.state != LOCKED && (enable || !preset))
                broke_quiet = 1'b1;
            if (bias_preset != (dut.state != LOCKED))
                bias_open_early = 1'b1;
            if (enable && !enabled_once) begin
                enabled_once = 1'b1;
                enabled_cycle = cycle;
            end
        end
    end

    // Last cycle with a feedback edge more than 20 ps from its reference edge
    longint unsettled_cycle;
    always @(posedge ref_clk)
        if (enable && (model.fb_offset_ps > 20.0 || model.fb_offset_ps < -20.0
                       || model.last_fb_ps < model.last_ref_ps - model.ref_period_ps))
            unsettled_cycle = cycle;

    // Every claim of lock must follow 1024 cycles at the right frequency
    real claim_offset_ps;
    always @(posedge dut.detector.locked) begin
        longint count;
        lock_claims++;
        claim_offset_ps = model.fb_offset_ps;
        count = rises_over(HOLD);
        if (count < HOLD - 2 || count > HOLD + 2) begin
            false_lock = 1'b1;
            $display("info %s lock claimed after %0d feedback edges in 1024 cycles", name, count);
        end
    end

    task automatic wait_cycles(input longint count);
        repeat (count) @(posedge ref_clk);
    endtask

    // Wait for a state, up to a number of cycles
    task automatic wait_state(input int wanted, input longint limit, output bit reached);
        reached = 1'b0;
        for (longint i = 0; i < limit && !reached; i++) begin
            @(posedge ref_clk);
            if (dut.state == wanted) reached = 1'b1;
        end
    endtask

    // Reset, configure the model and start the sequencer
    task automatic start(input real ref_hz, input bit force_band, input bit recal);
        model.ref_period_ps = 1e12 / ref_hz;
        target_hz = n * ref_hz;
        model.started = 1'b1;
        rst_n = 1'b0;
        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        bus_write(3'd0, ctrl_word(1'b1, 1'b0, force_band, recal));
        run_cycle = cycle;
    endtask

    // Sequence checks: detector off and preset closed until the search ends,
    // and the wait at least 16 cycles and the pumps' common-mode settling
    task automatic check_sequence(input real ref_hz);
        real waited_s;
        check("quiet_until_acquire", !broke_quiet,
              "enable low and preset closed in every state before acquisition (R12, R30)");
        check("bias_filters_in_lock_only", !bias_open_early,
              "the bias filters' bypass closed in every state but LOCKED");
        if (enabled_once) begin
            waited_s = (enabled_cycle - run_cycle) / ref_hz;
            check("wait_before_detector", enabled_cycle - run_cycle >= 16 && waited_s >= settle_s(corner),
                  $sformatf("detector enabled %0d cycles (%.0f ns) after start, common mode settles in %.0f ns (R21)",
                            enabled_cycle - run_cycle, waited_s * 1e9, settle_s(corner) * 1e9));
        end
        check("no_false_lock", !false_lock, "every lock claim followed 1024 +- 2 feedback edges in 1024 cycles");
        check("sensor_rests_outside_lock", !active_outside_lock, "swap, sample and code low in every state but LOCKED");
        if (samples == 0)
            check("sensor_settles", !bad_pulse, "no sample pulses");
        else
            check("sensor_settles", !bad_pulse && shortest_settle_ps >= SENSOR_SETTLE * model.ref_period_ps - 1.0,
                  $sformatf("%0d sample pulses of one cycle, each at least %.0f cycles after a change of code or swap",
                            samples, shortest_settle_ps / model.ref_period_ps));
    endtask

    // Wait for a duty-cycle reading to complete
    task automatic wait_reading(input longint limit, output bit reached);
        reached = 1'b0;
        for (longint i = 0; i < limit && !reached; i++) begin
            @(posedge ref_clk);
            if (dut.duty_ready) reached = 1'b1;
        end
    endtask

    // DUTY, DUTY_OFFSET and STATUS.duty_ready against a sensor's code and offset
    task automatic check_reading(input string what, input int wanted_code, input int wanted_offset);
        logic [7:0] duty, offset, status;
        bus_read(3'd3, duty);
        bus_read(3'd4, offset);
        bus_read(3'd2, status);
        check({what, "_duty"}, duty == 8'(2 * wanted_code),
              $sformatf("DUTY %0d, twice the code %0d expected", duty, wanted_code));
        check({what, "_offset"}, $signed(offset) == 2 * wanted_offset,
              $sformatf("DUTY_OFFSET %0d, twice the offset %0d expected", $signed(offset), wanted_offset));
        check({what, "_ready"}, status[6], $sformatf("STATUS 0x%02h", status));
    endtask

    // Cold start to lock, and lock held
    task automatic cold_start(input real ref_hz, input bit expect_miss);
        int wanted, other, outcome, low, high;
        longint lock_cycle;
        bit reached;
        logic [7:0] status, band_reg;
        string note;
        target_hz = n * ref_hz;
        expected_band(wanted, other, outcome, low, high);
        start(ref_hz, 1'b0, 1'b0);
        wait_state(ACQUIRING, 2000, reached);
        if (!reached) wait_state(FAILED, 10, reached);
        note = outcome == 0 ? ", outside 64 +- 7" : outcome == 2 ? ", near the 64 +- 7 edge" : "";
        $display("info %s target %.4f GHz, counts at zero control %.1f (band %0d) and %.1f (band %0d), expected band %0d%s",
                 name, target_hz / 1e9, exact_count(low), low, exact_count(high), high, wanted, note);

        if (outcome == 0) begin
            check("search_fail_outside_window", dut.state == FAILED && dut.fail,
                  $sformatf("no band within 64 +- 7, state %0d", dut.state));
            wait_cycles(2 * TIMEOUT);
            check("never_locks", lock_claims == 0, "lock never claimed");
            if (expect_miss)
                $display("miss %s the band table's step leaves %.4f GHz outside 64 +- 7 of both neighbours (counts %.1f and %.1f)",
                         name, target_hz / 1e9, exact_count(low), exact_count(high));
        end else begin
            check("search_ends", dut.state == ACQUIRING || (outcome == 2 && dut.state == FAILED),
                  $sformatf("state %0d after the search", dut.state));
            if (dut.state == FAILED && expect_miss)
                $display("miss %s search_fail with the nearer count %.1f within a count of the 64 +- 7 edge",
                         name, exact_count(wanted));
            if (dut.state == ACQUIRING) begin
                check("band_kept", dut.band == wanted || dut.band == other,
                      $sformatf("kept band %0d, expected %0d", dut.band, wanted));
                wait_state(LOCKED, TIMEOUT + 16, reached);
                lock_cycle = cycle;
                check("locks", reached, $sformatf("lock %0s within %0d cycles of enable",
                                                  reached ? "reached" : "not reached", TIMEOUT));
                if (reached) begin
                    wait_cycles(3 * HOLD);
                    $display("info %s locked %0d cycles after enable, band %0d, control %+.4f V, within 20 ps from cycle %0d, offset at the claim %+.1f ps",
                             name, lock_cycle - enabled_cycle, dut.band, model.vd, unsettled_cycle + 1 - enabled_cycle,
                             claim_offset_ps);
                    check("lock_held", dut.state == LOCKED && lock_claims == 1,
                          $sformatf("state %0d and %0d lock claims after %0d more cycles", dut.state,
                                    lock_claims, 3 * HOLD));
                    check("reach", model.vd > -model.range && model.vd < model.range,
                          $sformatf("control %+.4f V inside +-%.2f V (R2)", model.vd, model.range));
                    bus_read(3'd2, status);
                    bus_read(3'd1, band_reg);
                    check("status_locked", status[0] && !status[1] && !status[2] && status[5:3] == LOCKED,
                          $sformatf("STATUS 0x%02h", status));
                    check("band_register", band_reg[5:3] == dut.band, $sformatf("BAND 0x%02h", band_reg));
                end
            end
        end
        check_sequence(ref_hz);
    endtask

    // Main
    initial begin
        logic [7:0] value;
        bit reached;
        longint lost_at, claims_before;

        rst_n = 1'b0;
        addr = '0;
        wdata = '0;
        write = 1'b0;
        cycle = 0;
        failures = 0;
        lock_claims = 0;
        enabled_once = 1'b0;
        broke_quiet = 1'b0;
        bias_open_early = 1'b0;
        false_lock = 1'b0;
        show_windows = 1'b0;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case");
        if (!$value$plusargs("corner=%d", corner)) corner = 0;
        if (!$value$plusargs("n=%d", n)) n = 18;
        if (!$value$plusargs("pair=%d", pair)) pair = 0;
        if (!$value$plusargs("duty=%d", duty_code)) duty_code = 64;
        if (!$value$plusargs("offset=%d", duty_offset)) duty_offset = 0;
        result = 1'b0;
        samples = 0;
        first_sample_cycle = 0;
        changed_at = 0.0;
        sample_rise = 0.0;
        shortest_settle_ps = 1e12;
        bad_pulse = 1'b0;
        active_outside_lock = 1'b0;
        state_before = OFF;
        load_corner(corner);
        last_fb_edge = 0.0;
        last_ref_edge = 0.0;
        early_edges = 0;
        late_edges = 0;
        unsettled_cycle = 0;

        // Cold start at a corner and N (R2, R12, R21, R30)
        if (name == "cold") begin
            cold_start(250e6, 1'b1);

        // Target midway between two band centres, N = 14 (R33)
        end else if (name == "midway") begin
            real mid;
            n = 14;
            mid = $sqrt(model.curve(pair, 0.0) * model.curve(pair + 1, 0.0));
            cold_start(mid / n, 1'b1);

        // Oscillator railed 1 % short of the target never locks (R3)
        end else if (name == "railed") begin
            n = 18;
            model.pinned_hz = 0.99 * n * 250e6;
            start(250e6, 1'b0, 1'b0);
            wait_state(ACQUIRING, 2000, reached);
            check("search_ends", reached, "band kept before the ring rails");
            wait_state(FAILED, TIMEOUT + 64, reached);
            check("never_locks", lock_claims == 0, $sformatf("%0d lock claims, control %+.3f V",
                                                             lock_claims, model.vd));
            check("search_fail_timeout", reached && dut.fail, "search_fail after 8192 cycles without lock");
            check_sequence(250e6);

        // True lock whose feedback edges straddle the sampling edge (R3)
        end else if (name == "coincident") begin
            model.jitter_ps = 3.0;
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "lock reached");
            claims_before = lock_claims;
            early_edges = 0;
            late_edges = 0;
            wait_cycles(16 * HOLD);
            check("never_drops", dut.state == LOCKED && lock_claims == claims_before && !dut.detector.lost,
                  $sformatf("state %0d after %0d cycles of feedback edges within 3 ps of the sampling edge",
                            dut.state, 16 * HOLD));
            check("edges_straddle", early_edges > 1000 && late_edges > 1000,
                  $sformatf("%0d feedback edges up to 10 ps before a sampling edge and %0d after",
                            early_edges, late_edges));
            check_sequence(250e6);

        // Ring stalled for three feedback periods: a slip of three (R3)
        end else if (name == "slip") begin
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "lock reached");
            model.stall_from_ps = model.now_ps + 1000.0;
            model.stall_ps = 3 * model.ref_period_ps;
            lost_at = cycle;
            wait_state(ACQUIRING, 16, reached);
            check("slip_caught", reached, $sformatf("lock dropped %0d cycles after the stall", cycle - lost_at));
            wait_state(LOCKED, TIMEOUT, reached);
            check("locks_again", reached, "lock regained without a new search");
            check_sequence(250e6);

        // A feedback clock that ignores the band, as from a dead ring and a
        // self-oscillating divider (R11)
        end else if (name == "fixed") begin
            model.fixed_hz = 250e6;
            start(250e6, 1'b0, 1'b0);
            wait_state(FAILED, 2000, reached);
            check("search_fail", reached && dut.fail, "count that does not fall with the band");
            wait_cycles(2 * TIMEOUT);
            check("never_locks", lock_claims == 0 && !enabled_once, "lock never claimed, detector never enabled");
            check_sequence(250e6);

        // No feedback edges at all
        end else if (name == "dead") begin
            model.scale = 0.0;
            start(250e6, 1'b0, 1'b0);
            wait_state(FAILED, 2000, reached);
            check("search_fail", reached && dut.fail, "no edges in the first window");
            check("never_enabled", !enabled_once, "detector never enabled");
            check_sequence(250e6);

        // Targets beyond every band
        end else if (name == "above" || name == "below") begin
            start(name == "above" ? 1.25 * model.curve(7, 0.0) / n : 0.45 * model.curve(0, 0.0) / n,
                  1'b0, 1'b0);
            wait_state(FAILED, 2000, reached);
            check("search_fail", reached && dut.fail,
                  $sformatf("target %.3f GHz, last count %0d", target_hz / 1e9, dut.search.last_count));
            check("first_count", dut.search.counts[4] + 1.0 >= exact_count(4) && dut.search.counts[4] <= exact_count(4) + 1.0,
                  $sformatf("band 4 counted %0d edges, %.1f expected (R13: at least 9 bits)",
                            dut.search.counts[4], exact_count(4)));
            wait_cycles(2 * TIMEOUT);
            check("never_locks", lock_claims == 0, "lock never claimed");
            check_sequence(target_hz / n);

        // Restart from lock
        end else if (name == "restart") begin
            logic [2:0] first_band;
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "first lock");
            first_band = dut.band;
            bus_write(3'd0, ctrl_word(1'b1, 1'b1, 1'b0, 1'b0));
            wait_cycles(2);
            check("restart_quiet", dut.state == WAITING && !enable && preset,
                  $sformatf("state %0d, enable %b, preset %b after restart", dut.state, enable, preset));
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks_again", reached && dut.band == first_band,
                  $sformatf("second lock in band %0d, first in band %0d", dut.band, first_band));
            check_sequence(250e6);

        // Loss of lock with automatic recalibration searches again
        end else if (name == "recal") begin
            start(250e6, 1'b0, 1'b1);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "first lock");
            model.stall_from_ps = model.now_ps + 1000.0;
            model.stall_ps = 3 * model.ref_period_ps;
            wait_state(SEARCHING, 400, reached);
            check("searches_again", reached, "search restarted after the slip");
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks_again", reached, "lock after the new search");
            check_sequence(250e6);

        // The model's own response from the sequencer's hand-over, for the
        // bench to hold against the Python model
        end else if (name == "step") begin
            real f_zero, slope, v_lock;
            int  b;
            start(250e6, 1'b0, 1'b0);
            wait_state(ACQUIRING, 2000, reached);
            check("search_ends", reached, "band kept");

            // Straighten the band's curve to its tangent at the lock point,
            // because the Python model takes kv as constant over the step
            b = dut.band;
            v_lock = 0.0;
            for (int i = 0; i < 20; i++) begin
                slope = (model.curve(b, v_lock + 1e-4) - model.curve(b, v_lock - 1e-4)) / 2e-4;
                v_lock = v_lock - (model.curve(b, v_lock) - target_hz) / slope;
            end
            slope = (model.curve(b, v_lock + 1e-4) - model.curve(b, v_lock - 1e-4)) / 2e-4;
            model.f_mid[b] = (target_hz - slope * v_lock) / model.scale;
            model.f_low[b] = model.f_mid[b] - slope * model.range / model.scale;
            model.f_high[b] = model.f_mid[b] + slope * model.range / model.scale;
            f_zero = model.curve(b, 0.0);
            for (int k = 0; k < 150; k++) begin
                @(posedge fb);
                #1;
                $display("offset %s %0d %.4f", name, k, model.fb_offset_ps);
            end
            wait_state(LOCKED, TIMEOUT, reached);
            check("locks", reached, "lock after the step");
            wait_cycles(HOLD);
            slope = (model.curve(dut.band, model.vd + 1e-4) - model.curve(dut.band, model.vd - 1e-4)) / 2e-4;
            $display("param %s n %0d", name, n);
            $display("param %s f_ref_hz %.6g", name, 250e6);
            $display("param %s c_f %.6g", name, model.c_f);
            $display("param %s icp1_a %.6g", name, model.icp1[dut.band]);
            $display("param %s icp2_a %.6g", name, model.icp2[dut.band]);
            $display("param %s kv_hz_per_v %.6g", name, slope);
            $display("param %s kv_low_hz_per_v %.6g", name, slope);
            $display("param %s kv_high_hz_per_v %.6g", name, slope);
            $display("param %s dfdi_hz_per_a %.6g", name, model.dfdi);
            $display("param %s freq_hz %.6g", name, f_zero - target_hz);
            check_sequence(250e6);

        // Band forced from the register
        end else if (name == "force") begin
            start(250e6, 1'b1, 1'b0);
            bus_write(3'd1, 8'd6);
            wait_state(ACQUIRING, 400, reached);
            check("no_search", reached && dut.band == 3'd6 && !dut.search.busy,
                  $sformatf("band %0d without a search", dut.band));
            wait_state(LOCKED, TIMEOUT, reached);
            check("locks", reached, "lock in the forced band");
            check_sequence(250e6);

        // Register block
        end else if (name == "registers") begin
            start(250e6, 1'b0, 1'b1);
            bus_read(3'd0, value);
            check("ctrl", value == {1'b0, 1'b1, 1'b0, nsel_for(n), 1'b0, 1'b1}, $sformatf("CTRL 0x%02h", value));
            check("nsel_out", nsel == nsel_for(n), $sformatf("nsel %0d", nsel));
            bus_write(3'd1, 8'hFD);
            bus_read(3'd1, value);
            check("band_set", value[2:0] == 3'd5, $sformatf("BAND 0x%02h", value));
            bus_read(3'd2, value);
            check("status_waiting", value[5:3] == WAITING && !value[0] && !value[1] && !value[2],
                  $sformatf("STATUS 0x%02h", value));
            wait_state(SEARCHING, 400, reached);
            bus_read(3'd2, value);
            check("status_searching", value[1] && value[5:3] == SEARCHING, $sformatf("STATUS 0x%02h", value));
            bus_read(3'd3, value);
            check("duty_zero", value == 8'h00, $sformatf("DUTY 0x%02h before the first reading", value));
            bus_read(3'd4, value);
            check("duty_offset_zero", value == 8'h00, $sformatf("DUTY_OFFSET 0x%02h before the first reading", value));
            bus_write(3'd0, 8'h00);
            wait_cycles(2);
            check("disable", dut.state == OFF && !enable && preset, $sformatf("state %0d after disable", dut.state));

        // Duty-cycle reading with a sensor of known code and offset
        end else if (name == "duty") begin
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "lock reached");
            wait_reading(2 * READING, reached);
            check("reading_done", reached, $sformatf("%0d sample pulses", samples));
            check_reading("reading", duty_code, duty_offset);
            check_sequence(250e6);

        // The reading starts only once lock is claimed
        end else if (name == "duty_after_lock") begin
            longint lock_cycle;
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            lock_cycle = cycle;
            check("locks", reached, "lock reached");
            check("no_sample_before_lock", samples == 0, $sformatf("%0d sample pulses before lock", samples));
            bus_read(3'd3, value);
            check("duty_zero_in_lock", value == 8'h00, $sformatf("DUTY 0x%02h before the first reading ends", value));
            bus_read(3'd2, value);
            check("not_ready_in_lock", !value[6], $sformatf("STATUS 0x%02h before the first reading ends", value));
            wait_reading(2 * READING, reached);
            check("first_sample_after_lock", samples > 0 && first_sample_cycle - lock_cycle >= SENSOR_SETTLE,
                  $sformatf("first sample pulse %0d cycles after the claim of lock", first_sample_cycle - lock_cycle));
            check("reading_time", reached && cycle - lock_cycle >= READING - 2 && cycle - lock_cycle <= READING + 2,
                  $sformatf("reading done %0d cycles after the claim of lock, %0d expected", cycle - lock_cycle, READING));
            check("reading_pulses", samples == 14, $sformatf("%0d sample pulses in one reading, 14 expected", samples));
            check_reading("reading", duty_code, duty_offset);
            check_sequence(250e6);

        // A restart that locks again reads the sensor again
        end else if (name == "duty_restart") begin
            int first_code;
            first_code = duty_code;
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "first lock");
            wait_reading(2 * READING, reached);
            check_reading("first", duty_code, duty_offset);
            duty_code = 42;
            duty_offset = -duty_offset;
            bus_write(3'd0, ctrl_word(1'b1, 1'b1, 1'b0, 1'b0));
            wait_cycles(2);
            bus_read(3'd3, value);
            check("reading_kept", value == 8'(2 * first_code),
                  $sformatf("DUTY %0d after restart, the first reading %0d expected", value, 2 * first_code));
            bus_read(3'd2, value);
            check("ready_cleared", !value[6] && value[5:3] == WAITING, $sformatf("STATUS 0x%02h after restart", value));
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks_again", reached, "second lock");
            wait_reading(2 * READING, reached);
            check("second_reading", reached && samples == 28, $sformatf("%0d sample pulses over both locks, 28 expected", samples));
            check_reading("second", duty_code, duty_offset);
            check_sequence(250e6);

        // A lost lock drops a reading half made, and the next lock reads again
        end else if (name == "duty_slip") begin
            start(250e6, 1'b0, 1'b0);
            wait_state(LOCKED, 2000 + TIMEOUT, reached);
            check("locks", reached, "lock reached");

            // Bound the wait by cycles, so that a case that never locks still ends
            for (int i = 0; i < READING && samples < 5; i++) @(posedge ref_clk);
            check("fifth_sample", samples == 5, $sformatf("%0d sample pulses within %0d cycles of lock, 5 expected", samples, READING));
            model.stall_from_ps = model.now_ps + 1000.0;
            model.stall_ps = 3 * model.ref_period_ps;
            wait_state(ACQUIRING, 16, reached);
            check("slip_caught", reached, "lock dropped during the reading");
            wait_cycles(2);
            bus_read(3'd3, value);
            check("nothing_stored", value == 8'h00 && !dut.duty_ready && code == '0 && !swap,
                  $sformatf("DUTY 0x%02h, code %0d, swap %b after the reading was dropped", value, code, swap));
            wait_state(LOCKED, TIMEOUT, reached);
            check("locks_again", reached, "lock regained");
            wait_reading(2 * READING, reached);
            check("read_again", reached && samples == 19, $sformatf("%0d sample pulses, 5 dropped and 14 expected", samples));
            check_reading("reading", duty_code, duty_offset);
            check_sequence(250e6);

        // The search alone, for a target at +target=HZ with the reference
        // moved to target / N. The case ends when the search does, so the
        // table needs no pump currents or filter.
        end else if (name == "search") begin
            real target;
            if (!$value$plusargs("target=%f", target)) $fatal(1, "no +target");
            show_windows = 1'b1;
            start(target / n, 1'b0, 1'b0);
            reached = 1'b0;
            for (int i = 0; i < 2000 && !reached; i++) begin
                @(posedge ref_clk);
                if (dut.state == ACQUIRING || dut.state == FAILED) reached = 1'b1;
            end
            check("search_ends", reached && (dut.state == ACQUIRING || dut.fail),
                  $sformatf("state %0d, fail %b after the search", dut.state, dut.fail));
            if (dut.state == ACQUIRING)
                $display("info %s kept band %0d for %.6g Hz", name, dut.band, target);
            else if (dut.state == FAILED)
                $display("info %s search_fail for %.6g Hz", name, target);

        end else begin
            $fatal(1, "unknown case %s", name);
        end

        $display("case %s done failures %0d", name, failures);
        $finish;
    end

endmodule
