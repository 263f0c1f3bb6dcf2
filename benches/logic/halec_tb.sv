// Self-checking bench of the sequencer inside the real-number model of HALEC
`timescale 1ns / 1ps

module halec_tb;

    localparam real TICK_NS      = 30517.578;
    localparam real CHOP_NS      = 20000.0;

    // The ticks are written out here rather than read from the sequencer, so a wrong parameter fails.
    localparam int  CHOP_TICK    = 3;
    localparam int  RELEASE_TICK = 6;
    localparam int  READY_TICK   = 15;

    localparam real VIN_DIFF     = 10e-3;
    localparam real VIN_CM       = 0.9;
    localparam real FINAL_MIN    = 0.392;
    localparam real FINAL_MAX    = 0.408;
    localparam real SETTLE_V     = 4e-3;
    localparam real CLEARED_V    = 1e-6;
    localparam real CLEAR_NS     = 1.0;

    // The final output is read at en's fall, and only once the output has had this long after ready.
    localparam real FINAL_WAIT_NS = 6 * TICK_NS;

    // chopper-period average of the output, as the wakeup bench takes it
    localparam int  WINDOW = 200;

    real  vin_diff = VIN_DIFF;
    real  vin_cm   = VIN_CM;
    real  vout_diff, vout_cm;
    logic en;
    logic clk_chop = 1'b0;
    logic clk_ref  = 1'b0;
    logic clk_run  = 1'b1;
    logic ready;

    halec_model dut (
        .vin_diff(vin_diff), .vin_cm(vin_cm), .en(en), .clk_chop(clk_chop), .clk_ref(clk_ref),
        .vout_diff(vout_diff), .vout_cm(vout_cm), .ready(ready)
    );

    // clocks
    initial forever #(CHOP_NS / 2) clk_chop = ~clk_chop;

    initial forever begin
        #(TICK_NS / 2);
        if (clk_run) clk_ref = ~clk_ref;
    end

    // checks
    int failures = 0;
    int checks   = 0;
    int wakes    = 0;

    task automatic check(bit passed, string kind, string what);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL at %0.3f us: %s: %s", $realtime / 1000.0, kind, what);
        end
    endtask

    // trailing chopper-period mean of vout_diff
    real ring [WINDOW];
    real ring_sum = 0.0;
    int  ring_at  = 0;

    initial begin
        foreach (ring[k]) ring[k] = 0.0;
        forever begin
            #(CHOP_NS / WINDOW);
            ring_sum += vout_diff - ring[ring_at];
            ring[ring_at] = vout_diff;
            ring_at = (ring_at + 1) % WINDOW;
        end
    end

    function automatic real vout_mean();
        return ring_sum / WINDOW;
    endfunction

    // state of the current wake-up
    realtime t_enable, t_chop, t_release, t_ready, t_disable;
    int      edges;
    bit      chop_seen, release_seen, ready_seen, idle_failed;
    real     vout_at_ready, final_value;
    bit      powered_down = 1'b0;

    always @(posedge clk_ref) if (en === 1'b1) edges++;

    always @(posedge en) if (en === 1'b1) begin
        t_enable     = $realtime;
        powered_down = 1'b0;
        edges        = 0;
        chop_seen    = 1'b0;
        release_seen = 1'b0;
        ready_seen   = 1'b0;
        #(CLEAR_NS);
        check(dut.sequencer.bias_en === 1'b1, "order", "bias_en did not follow en");
    end

    always @(posedge dut.sequencer.chop_en) if (en === 1'b1 && dut.sequencer.chop_en === 1'b1) begin
        chop_seen = 1'b1;
        t_chop    = $realtime;
        check(edges == CHOP_TICK, "tick", $sformatf("chop_en rose at clk_ref tick %0d, not %0d", edges, CHOP_TICK));
        check(dut.sequencer.bias_en === 1'b1 && t_chop > t_enable, "order", "chop_en rose without the bias enabled");
        check(!release_seen && !ready_seen, "order", "chop_en rose after the reset release or ready");
    end

    always @(negedge dut.sequencer.rst_sum) if (en === 1'b1 && dut.sequencer.rst_sum === 1'b0) begin
        release_seen = 1'b1;
        t_release    = $realtime;
        check(edges == RELEASE_TICK, "tick",
              $sformatf("rst_sum fell at clk_ref tick %0d, not %0d", edges, RELEASE_TICK));
        check(chop_seen && t_chop < t_release && dut.sequencer.chop_en === 1'b1, "order",
              "rst_sum fell before chop_en rose");
        check(!ready_seen, "order", "rst_sum fell after ready rose");
    end

    always @(posedge dut.sequencer.ready) if (en === 1'b1 && dut.sequencer.ready === 1'b1) begin
        ready_seen    = 1'b1;
        t_ready       = $realtime;
        vout_at_ready = vout_mean();
        check(edges == READY_TICK, "tick",
              $sformatf("ready rose at clk_ref tick %0d, not %0d", edges, READY_TICK));
        check(release_seen && t_release < t_ready && dut.sequencer.rst_sum === 1'b0, "order",
              "ready rose before rst_sum fell");
        check(chop_seen && dut.sequencer.chop_en === 1'b1 && dut.sequencer.bias_en === 1'b1, "order",
              "ready rose without chop_en and bias_en");
        #(CLEAR_NS);
        check(ready === 1'b1, "order", "the model's ready does not follow the sequencer's");
    end

    always @(negedge en) if (en === 1'b0) begin
        t_disable   = $realtime;
        idle_failed = 1'b0;

        // outputs that never rose
        if (t_enable > 0 && t_enable < t_disable) begin
            if (edges >= CHOP_TICK)
                check(chop_seen, "tick", $sformatf("chop_en still low after %0d clk_ref ticks", edges));
            if (edges >= RELEASE_TICK)
                check(release_seen, "tick", $sformatf("rst_sum still high after %0d clk_ref ticks", edges));
            if (edges >= READY_TICK)
                check(ready_seen, "tick", $sformatf("ready still low after %0d clk_ref ticks", edges));
        end

        // output settled when ready rose
        if (ready_seen && t_disable - t_ready >= FINAL_WAIT_NS) begin
            final_value = vout_mean();
            wakes++;
            check(final_value >= FINAL_MIN && final_value <= FINAL_MAX, "output",
                  $sformatf("final output %0.2f mV, not %0.0f to %0.0f mV",
                            final_value * 1e3, FINAL_MIN * 1e3, FINAL_MAX * 1e3));
            check(vout_at_ready - final_value <= SETTLE_V && final_value - vout_at_ready <= SETTLE_V, "settle",
                  $sformatf("output %0.2f mV when ready rose, %0.2f mV from its final %0.2f mV",
                            vout_at_ready * 1e3, (vout_at_ready - final_value) * 1e3, final_value * 1e3));
        end

        #(CLEAR_NS);
        if (en === 1'b0) begin
            check(cleared(), "clear", $sformatf("not cleared %0.0f ns after en fell: %s", CLEAR_NS, state()));
            powered_down = 1'b1;
        end
    end

    function automatic bit cleared();
        return dut.sequencer.bias_en === 1'b0 && dut.sequencer.chop_en === 1'b0 && dut.sequencer.ready === 1'b0 &&
               ready === 1'b0 && dut.sequencer.rst_sum === 1'b1 && vout_diff < CLEARED_V && vout_diff > -CLEARED_V;
    endfunction

    function automatic string state();
        return $sformatf("bias_en %b chop_en %b rst_sum %b ready %b, output %0.3f mV", dut.sequencer.bias_en,
                         dut.sequencer.chop_en, dut.sequencer.rst_sum, dut.sequencer.ready, vout_diff * 1e3);
    endfunction

    // powered down, clk_ref running or stopped: first failure of each power-down only
    initial forever begin
        #(1000.0);
        if (powered_down && en === 1'b0 && !idle_failed) begin
            idle_failed = !cleared();
            check(!idle_failed, "idle", $sformatf("powered down but %s", state()));
        end
    end

    // stimulus
    task automatic rise_after_edge(real fraction);
        @(posedge clk_ref);
        #(fraction * TICK_NS);
        en = 1'b1;
    endtask

    task automatic pulse(real fraction, real high_ticks, real low_ticks);
        rise_after_edge(fraction);
        #(high_ticks * TICK_NS);
        en = 1'b0;
        #(low_ticks * TICK_NS);
    endtask

    task automatic stop_clock(logic level);
        if (level) @(posedge clk_ref);
        else       @(negedge clk_ref);
        #(0.2 * TICK_NS);
        clk_run = 1'b0;
    endtask

    // en-high lengths in ticks, each rising at its own phase of clk_ref
    real lengths [] = '{0.03, 0.3, 0.8, 1.2, 2.6, 3.4, 4.5, 9.8, 14.6, 15.3, 22.0, 23.5};
    real phases  [] = '{0.5, 0.9, 0.7, 0.2, 0.45, 0.95, 0.1, 0.6, 0.98, 0.05, 0.33, 0.77};

    initial begin
        // Icarus needs a falling en to clear the registers, so en starts unknown.
        en = 1'bx;
        #(2000.0);
        en = 1'b0;
        #(2.3 * TICK_NS);

        // en pulses shorter than a tick, across ticks and long
        foreach (lengths[k]) pulse(phases[k], lengths[k], 1.6);

        // en glitches shorter than a tick: high from power-down, low once ready is high
        pulse(0.4, 0.002, 0.7);
        rise_after_edge(0.3);
        #(17.5 * TICK_NS);
        en = 1'b0;
        #(100.0);
        en = 1'b1;
        #(4.2 * TICK_NS);
        en = 1'b0;
        #(3000.0);
        en = 1'b1;
        #(22.0 * TICK_NS);
        en = 1'b0;
        #(1.3 * TICK_NS);

        // clk_ref stopped low, en falling while it is stopped, clk_ref restarting in power-down
        rise_after_edge(0.4);
        #(22.0 * TICK_NS);
        stop_clock(1'b0);
        #(0.5 * TICK_NS);
        en = 1'b0;
        #(5.0 * TICK_NS);
        clk_run = 1'b1;
        #(2.4 * TICK_NS);

        // en rising while clk_ref is stopped low
        stop_clock(1'b0);
        #(1.0 * TICK_NS);
        en = 1'b1;
        #(2.3 * TICK_NS);
        clk_run = 1'b1;
        #(23.0 * TICK_NS);
        en = 1'b0;

        // clk_ref stopped high in power-down
        stop_clock(1'b1);
        #(6.0 * TICK_NS);
        clk_run = 1'b1;
        pulse(0.6, 22.5, 1.0);

        $display("bench_checks = %0d", checks);
        $display("bench_wakes = %0d", wakes);
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
