// Testbench of the pixel model with the pixel benches' stimulus and acknowledge:
// +mode=search bisects the OFF and ON thresholds, +mode=step counts the events of one step.
`timescale 1ns / 1ps

module pixel_model_tb;

    // The transistor benches' timing. Edges land halfway through the benches' 10 ns and 10 us
    // ramps, which also keeps them off the model's 1 us steps, where the two simulators would
    // order them differently.
    localparam real STEP_NS = 1.0e3;
    localparam real HOLD_NS = 1.0e6 + 5.0;
    localparam real STEP_AT_NS = 2.0e6 + 5.0e3;
    localparam real WINDOW_NS = 20.0e6;
    localparam real ACK_DELAY_NS = 2.0e3 + 5.0;
    localparam real SETTLE_NS = 20.0e6;
    localparam real PI = 3.141592653589793;

    real log_intensity;
    logic ack;
    logic hold;
    logic grant;
    wire nreq_on;
    wire nreq_off;

    real iph;
    real settle_ns;
    real level;
    real trial_start_ns;
    string mode;
    int sides;

    // event log of the current trial
    int on_events;
    int off_events;
    real last_ack_fall_ns;
    real least_gap_ns;

    pixel_model dut (
        .log_intensity(log_intensity),
        .ack(ack),
        .nreq_on(nreq_on),
        .nreq_off(nreq_off)
    );

    // acknowledge: 2 us after a request falls, released 2 us after both rise
    always begin
        wait (!nreq_on || !nreq_off);
        #(ACK_DELAY_NS) grant = 1'b1;
        wait (nreq_on && nreq_off);
        #(ACK_DELAY_NS) grant = 1'b0;
    end
    assign ack = hold || grant;

    // events counted from the step to the end of the window
    always @(negedge nreq_off)
        if ($realtime >= trial_start_ns + STEP_AT_NS && $realtime < trial_start_ns + STEP_AT_NS + WINDOW_NS) begin
            off_events++;
            if ($realtime - last_ack_fall_ns < least_gap_ns) least_gap_ns = $realtime - last_ack_fall_ns;
        end
    always @(negedge nreq_on)
        if ($realtime >= trial_start_ns + STEP_AT_NS && $realtime < trial_start_ns + STEP_AT_NS + WINDOW_NS) begin
            on_events++;
            if ($realtime - last_ack_fall_ns < least_gap_ns) least_gap_ns = $realtime - last_ack_fall_ns;
        end
    always @(negedge grant) last_ack_fall_ns = $realtime;

    // One window: the light settles at iph under reset, the reset is released at 1 ms, the light
    // steps by pct at 2 ms, and events are counted for 20 ms. The pixel benches start every trial
    // from an operating point; the model's front end settles for 20 ms or ten time constants.
    task automatic trial(input real pct, output bit fired_off, output bit fired_on);
        real phase;
        log_intensity = $ln(iph);
        hold = 1'b1;
        #(settle_ns);
        wait (!grant);
        phase = $realtime - STEP_NS * $floor($realtime / STEP_NS);
        #(STEP_NS - phase);
        trial_start_ns = $realtime;
        on_events = 0;
        off_events = 0;
        last_ack_fall_ns = -1.0e30;
        least_gap_ns = 1.0e30;
        #(HOLD_NS) hold = 1'b0;
        #(STEP_AT_NS - HOLD_NS) log_intensity = $ln(iph * (1.0 + pct / 100.0));
        #(WINDOW_NS);
        fired_off = off_events > 0;
        fired_on = on_events > 0;
    endtask

    // the threshold search of the transistor benches: 10 %, 0.9 %, then halves to 0.05 %
    task automatic search(input int side, output bit found, output real threshold);
        real low;
        real high;
        real trial_level;
        bit fired_off;
        bit fired_on;
        bit fired;
        low = 0.9;
        high = 10.0;
        trial_level = 10.0;
        found = 0;
        for (int count = 0; ; count++) begin
            level = $exp((2 * side - 1) * trial_level / 100.0);
            trial(100.0 * (level - 1.0), fired_off, fired_on);
            fired = side == 0 ? fired_off : fired_on;
            if (count == 0 && !fired) begin
                $display("Error: no %s request up to 10 %%", side == 0 ? "OFF" : "ON");
                return;
            end
            if (count == 1 && fired) begin
                $display("Error: %s request at 0.9 %%, the bottom of the search", side == 0 ? "OFF" : "ON");
                return;
            end
            if (fired) high = trial_level;
            else low = trial_level;
            if (count > 0 && high - low <= 0.05) break;
            trial_level = count == 0 ? 0.9 : (low + high) / 2.0;
        end
        found = 1;
        threshold = high;
    endtask

    initial begin
        bit found;
        bit fired_off;
        bit fired_on;
        real threshold;
        real pct;

        hold = 1'b1;
        grant = 1'b0;
        trial_start_ns = 0.0;
        if (!$value$plusargs("iph=%f", iph)) iph = 2.0e-11;
        log_intensity = $ln(iph);
        if (!$value$plusargs("mode=%s", mode)) mode = "search";
        if (!$value$plusargs("sides=%d", sides)) sides = 2;
        #(STEP_NS);
        settle_ns = 10.0e9 / (2.0 * PI * dut.front_end_band_hz);
        if (settle_ns < SETTLE_NS) settle_ns = SETTLE_NS;

        if (mode == "search") begin
            for (int side = 0; side < sides; side++) begin
                search(side, found, threshold);
                if (found && side == 0) $display("off_pct = %0.4f", threshold);
                if (found && side == 1) $display("on_pct = %0.4f", threshold);
            end
            $display("theta_off_pct = %0.4f", 100.0 * dut.theta_off);
            $display("theta_on_pct = %0.4f", 100.0 * dut.theta_on);
        end else if (mode == "step") begin
            if (!$value$plusargs("step=%f", pct)) $fatal(1, "step mode needs +step=PCT");
            trial(pct, fired_off, fired_on);
            #(4 * ACK_DELAY_NS);
            $display("off_events = %0d", off_events);
            $display("on_events = %0d", on_events);
            if (off_events + on_events > 1) $display("least_gap_us = %0.3f", least_gap_ns / 1e3);
        end else begin
            $fatal(1, "unknown +mode=%s", mode);
        end
        $finish;
    end

endmodule
