// Self-checking bench of the DC servo's control around a behavioural model of the servo and the amplifier
`timescale 1ns / 1ps

module halec_servo_ctl_tb;

    localparam real TICK_NS     = 30517.578;
    localparam real MODEL_NS    = 2000.0;
    localparam int  CODE_MAX    = 8;
    localparam int  READY_TICK  = 15;

    // Written out here rather than read from the control block, so a wrong parameter fails.
    localparam int  STEP_DIVIDE = 32;

    // amplifier: gain, differential clip and one pole
    localparam real GAIN      = 40.0;
    localparam real VOUT_MAX  = 0.9;
    localparam real TAU_NS    = 25000.0;

    // Servo, input-referred. The coarse unit is 40 to 50 mV over vdd, the fine range 1.3 units either way, and the
    // window comparator trips at 1.04 units in normal operation and at half a unit in the fast mode.
    localparam real UNIT_MV          = 45.0;
    localparam real RANGE_UNITS      = 1.3;
    localparam real WINDOW_UNITS     = 1.04;
    localparam real FAST_WINDOW      = 0.5;
    localparam real K_FAST           = 0.5;
    localparam real CORNER_HZ        = 0.5;
    localparam real COMPARATOR_V     = 1e-3;

    localparam real SETTLED_V        = 4e-3;
    localparam real PI               = 3.14159265358979;

    // ticks after en by which an acquisition must have ended
    localparam int  ACQUIRE_LIMIT    = 100;

    real  k_normal = 2.0 * PI * CORNER_HZ * STEP_DIVIDE * TICK_NS * 1e-9;

    logic en;
    logic clk_ref = 1'b0;
    logic bias_en, rst_sum, chop_en, ready;
    logic out_positive, fine_high, fine_low;
    logic code_sign, acquiring, int_fast, int_hold, int_step, int_centre;
    logic [3:0] code;

    halec_seq sequencer (
        .clk_ref(clk_ref), .en(en), .bias_en(bias_en), .rst_sum(rst_sum), .chop_en(chop_en), .ready(ready)
    );

    halec_servo_ctl dut (
        .clk_ref(clk_ref), .en(en), .rst_sum(rst_sum), .ready(ready),
        .out_positive(out_positive), .fine_high(fine_high), .fine_low(fine_low),
        .code_sign(code_sign), .code(code), .acquiring(acquiring),
        .int_fast(int_fast), .int_hold(int_hold), .int_step(int_step), .int_centre(int_centre)
    );

    initial forever #(TICK_NS / 2) clk_ref = ~clk_ref;

    // checks
    int failures = 0;
    int checks   = 0;

    task automatic check(bit passed, string kind, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.3f us: %s: %s", $realtime / 1000.0, kind, what);
        end
    endtask

    // model of the servo and the amplifier, in mV at the input and V at the output
    real offset_mv = 0.0;
    real fine_mv   = 0.0;
    real vout      = 0.0;

    function automatic int signed_code();
        return code_sign ? -int'(code) : int'(code);
    endfunction

    function automatic real residual_mv();
        return offset_mv - signed_code() * UNIT_MV - fine_mv;
    endfunction

    function automatic real clip(real value, real limit);
        return value > limit ? limit : (value < -limit ? -limit : value);
    endfunction

    function automatic real window_mv();
        return (int_fast === 1'b1 ? FAST_WINDOW : WINDOW_UNITS) * UNIT_MV;
    endfunction

    // Once ready is high and no acquisition runs, the model takes steps of eight times the length.
    initial begin
        real alpha;
        out_positive = 1'b0;
        fine_high    = 1'b0;
        fine_low     = 1'b0;
        forever begin
            if (ready === 1'b1 && acquiring === 1'b0) begin
                #(8 * MODEL_NS);
                alpha = 1.0 - $exp(-8 * MODEL_NS / TAU_NS);
            end else begin
                #(MODEL_NS);
                alpha = 1.0 - $exp(-MODEL_NS / TAU_NS);
            end
            if (en !== 1'b1) vout = 0.0;
            else if (rst_sum !== 1'b0) vout = vout - alpha * vout;
            else vout = vout + alpha * (clip(GAIN * residual_mv() * 1e-3, VOUT_MAX) - vout);
            out_positive = vout > COMPARATOR_V;
            fine_high    = fine_mv > window_mv();
            fine_low     = fine_mv < -window_mv();
        end
    end

    // The switched-capacitor integrator acts on clk_ref's rising edge, half a tick away from the control's edge.
    always @(posedge clk_ref) begin
        if (int_centre === 1'b1) fine_mv = 0.0;
        else if (int_hold === 1'b0 && int_step === 1'b1)
            fine_mv = clip(fine_mv + (int_fast === 1'b1 ? K_FAST : k_normal) * vout * 1e3 / GAIN,
                           RANGE_UNITS * UNIT_MV);
    end

    // ticks since en rose, and the last tick with the output outside the settled band
    int  edges     = 0;
    int  unsettled = 0;
    int  acquired_at;
    bit  acquire_seen;

    always @(posedge en) if (en === 1'b1) begin
        edges        = 0;
        unsettled    = 0;
        acquire_seen = 1'b0;
        acquired_at  = -1;
    end

    always @(posedge clk_ref) if (en === 1'b1) begin
        edges++;
        if (vout > SETTLED_V || vout < -SETTLED_V) unsettled = edges;
    end

    always @(posedge acquiring) if (acquiring === 1'b1) acquire_seen = 1'b1;
    always @(negedge acquiring) if (acquiring === 1'b0 && en === 1'b1) acquired_at = edges;

    // held code watch: every change of either copy, and the coarse steps taken in normal operation
    int  held_changes = 0;
    int  steps_up     = 0;
    int  steps_down   = 0;
    int  last_code;
    real jump_mv;
    bit  centred;

    always @(dut.code_gray or dut.code_check) held_changes++;

    initial forever begin
        @(code or code_sign);
        if (en === 1'b1 && acquiring === 1'b0 && !$isunknown(code_sign) && !$isunknown(code)) begin
            if (signed_code() == last_code + 1) steps_up++;
            else if (signed_code() == last_code - 1) steps_down++;
            else check(1'b0, "step", $sformatf("code went from %0d to %0d in normal operation", last_code,
                                               signed_code()));
            jump_mv   = (signed_code() - last_code) * UNIT_MV - fine_mv;
            last_code = signed_code();
            centred   = 1'b0;
            @(posedge clk_ref);
            #1;
            centred = int_centre === 1'b1 && fine_mv == 0.0;
        end
    end

    // stimulus and state
    int seed         = 20260515;
    int ramp_passing = 0;

    function automatic logic [4:0] gray(int value);
        return 5'(value) ^ (5'(value) >> 1);
    endfunction

    task automatic rise_after_edge(real fraction);
        @(posedge clk_ref);
        #(fraction * TICK_NS);
        en = 1'b1;
    endtask

    task automatic wait_ticks(int ticks);
        repeat (ticks) @(posedge clk_ref);
    endtask

    // A supply ramp with en low leaves the held registers and the fine integrator in random states.
    task automatic supply_ramp(output int passing);
        passing = 0;
        en = 1'b0;
        #(3.0 * TICK_NS);
        forever begin
            dut.code_gray  = 5'($random(seed));
            dut.code_check = 5'($random(seed));
            #1;
            if (dut.held_valid !== 1'b1) break;
            passing++;
        end
        ramp_passing += passing;
        fine_mv = ($random(seed) % 1000) * 1e-3 * RANGE_UNITS * UNIT_MV;
        last_code = signed_code();
        #(2.0 * TICK_NS);
    endtask

    // first wake-up after a supply ramp: returns the tick from which the output stays settled
    task automatic acquisition(real offset, string name, output int settle_ticks);
        int passing;
        supply_ramp(passing);
        offset_mv = offset;
        rise_after_edge(0.3);
        wait_ticks(ACQUIRE_LIMIT);

        check(acquire_seen && acquired_at > 0, "acquire",
              $sformatf("%s: no acquisition ended within %0d ticks of en", name, ACQUIRE_LIMIT));
        check(dut.held_valid === 1'b1, "acquire", $sformatf("%s: held code not committed after the acquisition", name));
        check(residual_mv() + fine_mv <= (0.5 + 0.02) * UNIT_MV && residual_mv() + fine_mv >= -(0.5 + 0.02) * UNIT_MV,
              "acquire", $sformatf("%s: coarse code %0d leaves %0.1f mV, more than half a unit", name,
                                   signed_code(), residual_mv() + fine_mv));
        check(unsettled < ACQUIRE_LIMIT - 20, "settle",
              $sformatf("%s: output %0.1f mV still unsettled at tick %0d", name, vout * 1e3, unsettled));
        settle_ticks = unsettled + 1;
        last_code    = signed_code();
        $display("servo_code_%s = %0d", name, signed_code());
        $display("servo_acquire_ticks_%s = %0d", name, settle_ticks);
        $display("servo_search_end_tick_%s = %0d", name, acquired_at);
    endtask

    // a wake-up with the held state: no acquisition, no coarse step, output settled when ready rises
    task automatic held_wake(string name, real low_ticks, real phase);
        int   changes;
        real  vout_at_ready;
        en = 1'b0;
        #(1.0);
        check(int_hold === 1'b1 && int_step === 1'b0 && int_fast === 1'b0 && acquiring === 1'b0, "hold",
              $sformatf("%s: integrator not held in power-down", name));
        #(low_ticks * TICK_NS);
        changes = held_changes;
        rise_after_edge(phase);
        @(posedge ready);
        #(TICK_NS / 4);
        vout_at_ready = vout;
        check(vout_at_ready < SETTLED_V && vout_at_ready > -SETTLED_V, "settle",
              $sformatf("%s: output %0.2f mV when ready rose", name, vout_at_ready * 1e3));
        wait_ticks(20);
        check(!acquire_seen, "wake", $sformatf("%s: an acquisition ran on a held code", name));
        check(held_changes == changes, "wake", $sformatf("%s: the held code changed at a wake-up", name));
        check(vout - vout_at_ready < SETTLED_V && vout_at_ready - vout < SETTLED_V, "settle",
              $sformatf("%s: output moved from %0.2f to %0.2f mV after ready", name, vout_at_ready * 1e3, vout * 1e3));
        $display("servo_wake_settle_ticks_%s = %0d", name, unsettled + 1);
    endtask

    // en low for a width of 1 ns to several ticks at spread phases of clk_ref, each followed by a full wake-up
    task automatic en_pulses(output int pulses);
        logic [4:0] gray_before, check_before;
        int         changes;
        real        width;
        pulses = 0;
        for (int k = 0; k <= 24; k++) begin
            width        = 10.0 ** (k / 4.0);
            gray_before  = dut.code_gray;
            check_before = dut.code_check;
            changes      = held_changes;
            @(posedge clk_ref);
            #((k * 0.381966 - $floor(k * 0.381966)) * TICK_NS);
            en = 1'b0;
            #(width);
            en = 1'b1;
            pulses++;
            check(held_changes == changes && dut.code_gray === gray_before && dut.code_check === check_before,
                  "pulse", $sformatf("en low for %0.3f ns changed the held code from %b/%b to %b/%b", width,
                                     gray_before, check_before, dut.code_gray, dut.code_check));
            wait_ticks(READY_TICK + 3);
            check(held_changes == changes && !acquire_seen, "pulse",
                  $sformatf("the wake-up after en low for %0.3f ns changed the held code", width));
        end
    endtask

    // an offset drift at a rate that the fine integrator follows
    task automatic drift(string name, real total_mv, real seconds, output int steps, output int step_ms);
        int  up_before, down_before, code_before;
        real rate, start, stepped;
        up_before   = steps_up;
        down_before = steps_down;
        code_before = signed_code();
        rate        = total_mv / (seconds * 1e9 / TICK_NS);
        start       = $realtime;
        stepped     = 0.0;
        repeat (int'(seconds * 1e9 / TICK_NS)) begin
            #(TICK_NS);
            offset_mv += rate;
            if (stepped == 0.0 && signed_code() != code_before) stepped = $realtime;
        end
        #(1.5e9);
        steps   = steps_up - up_before + steps_down - down_before;
        step_ms = int'((stepped - start) * 1e-6);
        check(steps == 1, "drift", $sformatf("%0d coarse steps during a drift of %0.1f mV, not 1", steps, total_mv));
        check(steps_up - up_before == (total_mv > 0 ? steps : 0), "drift",
              $sformatf("a drift of %0.1f mV stepped the code the wrong way", total_mv));
        check(centred, "drift", "the fine integrator was not re-centred at the coarse step");
        check(vout < SETTLED_V && vout > -SETTLED_V, "drift",
              $sformatf("output %0.2f mV 1.5 s after the drift", vout * 1e3));
        $display("servo_drift_jump_uv_%s = %0d", name, int'(jump_mv * 1e3));
    endtask

    // int_step in normal operation: one tick high every STEP_DIVIDE ticks
    task automatic step_period(output int period);
        realtime rise, fall;
        int      high_ticks;
        @(posedge int_step);
        rise = $realtime;
        @(negedge int_step);
        fall = $realtime;
        @(posedge int_step);
        high_ticks = int'((fall - rise) / TICK_NS);
        period     = int'(($realtime - rise) / TICK_NS);
        check(high_ticks == 1, "step", $sformatf("int_step high for %0d ticks in normal operation", high_ticks));
        check(period == STEP_DIVIDE, "step", $sformatf("int_step every %0d ticks, not %0d", period, STEP_DIVIDE));
    endtask

    // A power-up state that passes the check with a wrong code is walked back a unit at a time in normal
    // operation, until the fine integrator covers the rest.
    task automatic false_pass(int wrong_units, real seconds, output int steps, output int settle_ms);
        int      up_before, down_before, right;
        realtime start, last_unsettled;
        up_before   = steps_up;
        down_before = steps_down;
        right       = int'(offset_mv / UNIT_MV);
        en = 1'b0;
        #(3.0 * TICK_NS);
        dut.code_gray  = gray(right + wrong_units + CODE_MAX);
        dut.code_check = ~gray(right + wrong_units + CODE_MAX);
        fine_mv        = 0.0;
        #1;
        last_code = signed_code();
        check(dut.held_valid === 1'b1 && signed_code() == right + wrong_units, "ramp", "forced state not taken as valid");
        rise_after_edge(0.6);
        start          = $realtime;
        last_unsettled = start;
        repeat (int'(seconds * 1e9 / TICK_NS)) begin
            #(TICK_NS);
            if (vout > SETTLED_V || vout < -SETTLED_V) last_unsettled = $realtime;
        end
        steps     = steps_up - up_before + steps_down - down_before;
        settle_ms = int'((last_unsettled - start) * 1e-6);
        check(!acquire_seen, "ramp", "an acquisition ran on a state that passed the check");
        check(steps_down - down_before == steps && steps >= wrong_units - 1 && steps <= wrong_units, "ramp",
              $sformatf("%0d steps up and %0d down from a code %0d units high", steps_up - up_before,
                        steps_down - down_before, wrong_units));
        check(residual_mv() + fine_mv <= WINDOW_UNITS * UNIT_MV && residual_mv() + fine_mv >= -WINDOW_UNITS * UNIT_MV
              && last_unsettled - start < 0.8 * seconds * 1e9, "ramp",
              $sformatf("code %0d and output %0.2f mV %0.1f s after a wake-up on a code %0d units high",
                        signed_code(), vout * 1e3, seconds, wrong_units));
    endtask

    int settle, pulses, steps, step_ms, period, quiet_changes;

    initial begin
        // Icarus needs a falling en to clear the registers, so en starts unknown.
        en = 1'bx;
        #(2000.0);
        en = 1'b0;
        #(1.0);
        check(int_hold === 1'b1 && int_fast === 1'b0 && int_step === 1'b0 && int_centre === 1'b0 && acquiring === 1'b0,
              "clear", $sformatf("outputs after en fell: hold %b fast %b step %b centre %b acquiring %b", int_hold,
                                 int_fast, int_step, int_centre, acquiring));

        // acquisition from random power-up states
        acquisition(300.0, "p300", settle);
        acquisition(-300.0, "n300", settle);
        acquisition(0.0, "0", settle);
        acquisition(137.0, "p137", settle);

        // normal operation: the code does not move
        step_period(period);
        $display("servo_step_ticks = %0d", period);
        quiet_changes = held_changes;
        wait_ticks(400);
        check(held_changes == quiet_changes, "quiet", "the held code moved in steady state");

        // later wake-ups with the held state
        held_wake("short", 2.0, 0.4);
        offset_mv = 137.0;
        held_wake("long", 40.0, 0.9);

        // en pulses
        en_pulses(pulses);
        $display("servo_en_pulses = %0d", pulses);

        // slow drift up and down
        drift("up", 1.5 * UNIT_MV, 3.0, steps, step_ms);
        $display("servo_drift_steps_up = %0d", steps);
        $display("servo_drift_step_ms_up = %0d", step_ms);
        drift("down", -2.0 * UNIT_MV, 3.0, steps, step_ms);
        $display("servo_drift_steps_down = %0d", steps);
        $display("servo_drift_step_ms_down = %0d", step_ms);

        // supply ramp from normal operation, at the other end of the range
        acquisition(-212.0, "ramp", settle);

        // power-up states of every register at 0 or at 1 fail the check
        en = 1'b0;
        for (int level = 0; level < 2; level++) begin
            dut.code_gray  = {5{level[0]}};
            dut.code_check = {5{level[0]}};
            #1;
            check(dut.held_valid === 1'b0, "ramp", $sformatf("a power-up state of all %0d passes the check", level));
        end

        // a power-up state that passes the check two units off
        offset_mv = 10.0;
        false_pass(3, 5.0, steps, step_ms);
        $display("servo_false_pass_steps = %0d", steps);
        $display("servo_false_pass_ms = %0d", step_ms);
        $display("servo_ramp_states_passing = %0d", ramp_passing);

        $display("servo_checks = %0d", checks);
        $display("servo_failures = %0d", failures);
        $finish;
    end

endmodule
