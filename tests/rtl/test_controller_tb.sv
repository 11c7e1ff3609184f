// Self-checking testbench for test_controller

`timescale 1ns / 1ps

module test_controller_tb;

    localparam longint CLOCK_PS      = 1_000_000;
    localparam longint FIRST_EDGE_PS = 500_000;
    localparam int     HISTORY       = 1 << 16;

    // Latencies of the controller, in clock edges. Edge p is the first edge
    // that samples test_mode high and edge m the first that samples a
    // comparator change. kick is high after edges p+2 to p+5, a change sampled
    // at m is acted on at m+2, and the armed state runs from edge p+39 for 512
    // edges, so changes sampled at p+37 to p+548 can open the window.
    localparam int KICK_START          = 2;
    localparam int KICK_CYCLES         = 4;
    localparam int ARM_FIRST           = 37;
    localparam int WINDOW              = 512;
    localparam int FRAME_AFTER_WINDOW  = 514;
    localparam int FRAME_AFTER_TIMEOUT = ARM_FIRST + WINDOW + 2;
    localparam int FRAME_BITS          = 20;
    localparam int DONE_DROP           = 2;

    logic clk = 1'b0;
    logic rst_n;
    logic test_mode;
    logic comp;
    logic kick, sdo, sdo_valid, done;

    test_controller dut (
        .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .comp(comp),
        .kick(kick), .sdo(sdo), .sdo_valid(sdo_valid), .done(done)
    );

    // 1 MHz clock, first rising edge at 500 ns
    always #500 clk = ~clk;

    int  cycle = -1;
    bit  monitoring = 1'b0;
    int  unknown_outputs = 0;
    bit  kick_history[HISTORY];
    bit  sdo_history[HISTORY];
    bit  valid_history[HISTORY];
    bit  done_history[HISTORY];

    int  passed = 0;
    int  failed = 0;
    int  case_errors;
    int  seed = 7919;

    // output history, sampled 10 ns after each edge
    always @(posedge clk) begin
        cycle++;
        #10;
        kick_history[cycle]  = kick;
        sdo_history[cycle]   = sdo;
        valid_history[cycle] = sdo_valid;
        done_history[cycle]  = done;
        if (monitoring && outputs_unknown()) begin
            unknown_outputs++;
            $display("  unknown output at edge %0d: kick=%b sdo=%b sdo_valid=%b done=%b",
                     cycle, kick, sdo, sdo_valid, done);
        end
    end

    // Icarus 13 reports $isunknown of a concatenation as 1, so use a reduction.
    function automatic bit outputs_unknown();
        return (^{kick, sdo, sdo_valid, done}) === 1'bx;
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    // index of the first clock edge strictly after time t
    function automatic int edge_after(longint t);
        if (t < FIRST_EDGE_PS)
            return 0;
        return int'((t - FIRST_EDGE_PS) / CLOCK_PS) + 1;
    endfunction

    // Keep every event at least 2 ns away from a clock edge to avoid a race.
    function automatic longint clear_of_edges(longint t);
        longint phase;
        phase = (t - FIRST_EDGE_PS) % CLOCK_PS;
        if (phase < 0)
            phase += CLOCK_PS;
        if (phase < 2000 || phase > CLOCK_PS - 2000)
            return t + 5000;
        return t;
    endfunction

    task automatic wait_until(longint t);
        longint delta;
        delta = t - now_ps();
        if (delta > 0)
            #(delta / 1000.0);
    endtask

    task automatic check(bit condition, string message);
        if (!condition) begin
            case_errors++;
            $display("  FAIL: %s", message);
        end
    endtask

    task automatic finish_case(string name);
        if (case_errors == 0) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s (%0d errors)", name, case_errors);
        end
    endtask

    // comparator stimulus
    longint toggles[$];

    task automatic drive_comparator(bit start_level);
        comp = start_level;
        foreach (toggles[i]) begin
            wait_until(toggles[i]);
            comp = ~comp;
        end
    endtask

    task automatic square_wave(real frequency_hz, longint start_ps, longint stop_ps);
        real half_ps;
        longint t;
        half_ps = 1.0e12 / (2.0 * frequency_hz);
        for (int i = 0; ; i++) begin
            t = start_ps + longint'(i * half_ps);
            if (t > stop_ps)
                break;
            toggles.push_back(clear_of_edges(t));
        end
    endtask

    // expected count and span from the toggle list and the window rule
    task automatic expect_result(input int p, output int count, output int span,
                                 output int frame_edge);
        int first;
        int sample;
        first = -1;
        count = 0;
        span = 0;
        foreach (toggles[i]) begin
            sample = edge_after(toggles[i]);
            if (first < 0) begin
                if (sample >= p + ARM_FIRST && sample <= p + ARM_FIRST + WINDOW - 1) begin
                    first = sample;
                    count = 1;
                end
            end else if (sample <= first + WINDOW - 1) begin
                count++;
                span = sample - first;
            end
        end
        frame_edge = (first < 0) ? p + FRAME_AFTER_TIMEOUT : first + FRAME_AFTER_WINDOW;
    endtask

    // One full test: test_mode rises at rise_ps and falls hold_cycles after done.
    task automatic run_test(string name, longint rise_ps, int hold_cycles, bit start_level,
                            int want_count = -1, int want_span = -1, real frequency_hz = 0.0);
        int p, q, count, span, frame_edge, first_edge, last_edge;
        int got_count, got_span, kick_high, valid_high;
        longint fall_ps;
        real estimate;

        case_errors = 0;
        rise_ps = clear_of_edges(rise_ps);
        p = edge_after(rise_ps);
        expect_result(p, count, span, frame_edge);
        if (want_count >= 0) begin
            check(count == want_count, $sformatf("bench window rule gives count %0d, case wants %0d", count, want_count));
            check(span == want_span, $sformatf("bench window rule gives span %0d, case wants %0d", span, want_span));
        end
        fall_ps = clear_of_edges(FIRST_EDGE_PS + longint'(frame_edge + FRAME_BITS + hold_cycles) * CLOCK_PS + 300_000);
        q = edge_after(fall_ps);
        first_edge = p - 1;
        last_edge = q + 10;

        fork
            drive_comparator(start_level);
            begin
                wait_until(rise_ps);
                test_mode = 1'b1;
                wait_until(fall_ps);
                test_mode = 1'b0;
            end
        join_any
        wait_until(FIRST_EDGE_PS + longint'(last_edge) * CLOCK_PS + 100_000);
        disable fork;
        toggles.delete();

        kick_high = 0;
        valid_high = 0;
        got_count = 0;
        got_span = 0;
        for (int k = first_edge; k <= last_edge; k++) begin
            bit kick_expected, valid_expected, done_expected;
            kick_expected  = (k >= p + KICK_START && k < p + KICK_START + KICK_CYCLES);
            valid_expected = (k >= frame_edge && k < frame_edge + FRAME_BITS);
            done_expected  = (k >= frame_edge + FRAME_BITS && k < q + DONE_DROP);
            kick_high += kick_history[k];
            valid_high += valid_history[k];
            check(kick_history[k] == kick_expected, $sformatf("kick is %b after edge p%+0d", kick_history[k], k - p));
            check(valid_history[k] == valid_expected, $sformatf("sdo_valid is %b after edge p%+0d", valid_history[k], k - p));
            check(done_history[k] == done_expected, $sformatf("done is %b after edge p%+0d", done_history[k], k - p));
            check(valid_expected || sdo_history[k] == 1'b0, $sformatf("sdo is high outside the frame after edge p%+0d", k - p));
            if (valid_expected) begin
                if (k < frame_edge + 10)
                    got_count = (got_count << 1) | sdo_history[k];
                else
                    got_span = (got_span << 1) | sdo_history[k];
            end
        end
        check(kick_high == KICK_CYCLES, $sformatf("kick high for %0d cycles", kick_high));
        check(valid_high == FRAME_BITS, $sformatf("sdo_valid high for %0d cycles", valid_high));
        check(got_count == count, $sformatf("count %0d, expected %0d", got_count, count));
        check(got_span == span, $sformatf("span %0d, expected %0d", got_span, span));
        $display("  %s: count %0d span %0d (expected %0d %0d)", name, got_count, got_span, count, span);
        if (frequency_hz > 0.0) begin
            estimate = (got_count - 1) / (2.0 * got_span) * 1.0e6;
            check(estimate > 0.995 * frequency_hz && estimate < 1.005 * frequency_hz,
                  $sformatf("frequency read as %.1f Hz", estimate));
        end
        finish_case(name);
    endtask

    function automatic int draw(int range);
        return int'($unsigned($random(seed)) % range);
    endfunction

    // square wave from a seeded start phase
    task automatic run_frequency(real frequency_hz, int index);
        longint rise_ps, start_ps;
        real phase;

        rise_ps = now_ps() + 20 * CLOCK_PS + draw(CLOCK_PS);
        phase = draw(1000) / 1000.0;
        start_ps = rise_ps + 3 * CLOCK_PS + longint'(phase * 1.0e12 / frequency_hz);
        square_wave(frequency_hz, start_ps, rise_ps + 700 * CLOCK_PS);
        run_test($sformatf("ring %.0f kHz, phase %.3f, start %0d", frequency_hz / 1.0e3, phase, index),
                 rise_ps, 1 + draw(40), draw(2), -1, -1, frequency_hz);
    endtask

    task automatic idle_cycles(int cycles);
        repeat (cycles) @(posedge clk);
        #300;
    endtask

    initial begin
        longint rise_ps, base_ps;
        int p;
        bit stuck;

        // reset with unknown inputs
        rst_n = 1'b1;
        test_mode = 1'bx;
        comp = 1'bx;
        #200;
        rst_n = 1'b0;
        #1;
        monitoring = 1'b1;
        case_errors = 0;
        check(!outputs_unknown(), "unknown output right after reset");
        check({kick, sdo, sdo_valid, done} == 4'b0000, "output high in reset");
        idle_cycles(3);
        check(!outputs_unknown(), "unknown output with clock running in reset");
        test_mode = 1'b0;
        comp = 1'b0;
        idle_cycles(2);
        rst_n = 1'b1;
        idle_cycles(5);
        check(unknown_outputs == 0, "unknown outputs seen");
        check({kick, sdo, sdo_valid, done} == 4'b0000, "output high after reset");
        finish_case("reset with unknown inputs");

        // rings at the corner frequencies
        for (int i = 0; i < 6; i++)
            run_frequency(62.0e3, i);
        for (int i = 0; i < 6; i++)
            run_frequency(78.0e3, i);
        for (int i = 0; i < 6; i++)
            run_frequency(102.0e3, i);

        // change on every cycle, the fastest the synchroniser passes
        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        p = edge_after(rise_ps);
        for (int k = 0; k < 600; k++)
            toggles.push_back(FIRST_EDGE_PS + longint'(p + 30 + k) * CLOCK_PS - 500_000);
        run_test("change on every cycle", rise_ps, 3, 1'b0, WINDOW, WINDOW - 1);

        // last change on the final window cycle
        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        p = edge_after(rise_ps);
        for (int k = 0; k <= 80; k++)
            toggles.push_back(FIRST_EDGE_PS + longint'(p + 40 + 7 * k) * CLOCK_PS - 300_000);
        run_test("change on the last window cycle", rise_ps, 5, 1'b1, 74, 511);

        // change one cycle after the window
        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        p = edge_after(rise_ps);
        for (int k = 0; k <= 70; k++)
            toggles.push_back(FIRST_EDGE_PS + longint'(p + 40 + 8 * k) * CLOCK_PS - 300_000);
        run_test("change just past the window", rise_ps, 5, 1'b0, 64, 504);

        // changes during the wait are ignored
        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        p = edge_after(rise_ps);
        for (int k = 30; k <= ARM_FIRST; k++)
            toggles.push_back(FIRST_EDGE_PS + longint'(p + k) * CLOCK_PS - 500_000);
        toggles.push_back(FIRST_EDGE_PS + longint'(p + ARM_FIRST + 100) * CLOCK_PS - 500_000);
        run_test("first change at the first armed cycle", rise_ps, 2, 1'b0, 2, 100);

        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        p = edge_after(rise_ps);
        toggles.push_back(FIRST_EDGE_PS + longint'(p + ARM_FIRST + WINDOW - 1) * CLOCK_PS - 500_000);
        run_test("first change at the last armed cycle", rise_ps, 2, 1'b1, 1, 0);

        // ring that dies inside the window
        rise_ps = now_ps() + 10 * CLOCK_PS + 400_000;
        square_wave(78.0e3, rise_ps + 4 * CLOCK_PS + 123_456, rise_ps + 200 * CLOCK_PS);
        run_test("ring dies in the window", rise_ps, 8, 1'b0);

        // timeouts
        stuck = 1'b0;
        repeat (2) begin
            rise_ps = now_ps() + 10 * CLOCK_PS + 700_000;
            run_test($sformatf("comparator stuck at %b", stuck), rise_ps, 4, stuck, 0, 0);
            stuck = ~stuck;
        end
        rise_ps = now_ps() + 10 * CLOCK_PS + 250_000;
        square_wave(102.0e3, rise_ps + 2 * CLOCK_PS, rise_ps + 30 * CLOCK_PS);
        run_test("ring only during the wait", rise_ps, 4, 1'b1, 0, 0);
        rise_ps = now_ps() + 10 * CLOCK_PS + 250_000;
        p = edge_after(rise_ps);
        toggles.push_back(FIRST_EDGE_PS + longint'(p + ARM_FIRST + WINDOW) * CLOCK_PS - 500_000);
        run_test("first change one cycle after the timeout", rise_ps, 4, 1'b0, 0, 0);

        // test_mode falls while counting
        case_errors = 0;
        base_ps = now_ps() + 10 * CLOCK_PS + 600_000;
        square_wave(78.0e3, base_ps + 2 * CLOCK_PS, base_ps + 300 * CLOCK_PS);
        fork
            drive_comparator(1'b0);
            begin
                wait_until(base_ps);
                test_mode = 1'b1;
                wait_until(base_ps + 200 * CLOCK_PS);
                test_mode = 1'b0;
            end
        join
        toggles.delete();
        p = edge_after(base_ps);
        idle_cycles(400);
        check(kick_history[p + KICK_START], "no kick before the abort");
        for (int k = edge_after(base_ps + 200 * CLOCK_PS) + DONE_DROP; k < cycle; k++) begin
            check(!kick_history[k] && !valid_history[k] && !done_history[k] && !sdo_history[k],
                  $sformatf("output high after the abort, edge p%+0d", k - p));
        end
        finish_case("test_mode dropped while counting");

        // the next test after an abort runs normally
        run_frequency(78.0e3, 6);

        // reset while counting
        case_errors = 0;
        base_ps = now_ps() + 10 * CLOCK_PS + 600_000;
        square_wave(102.0e3, base_ps + 2 * CLOCK_PS, base_ps + 300 * CLOCK_PS);
        fork
            drive_comparator(1'b0);
            begin
                wait_until(base_ps);
                test_mode = 1'b1;
                wait_until(base_ps + 150 * CLOCK_PS + 250_000);
                rst_n = 1'b0;
                #1;
                check({kick, sdo, sdo_valid, done} === 4'b0000, "outputs not low during reset");
                wait_until(base_ps + 160 * CLOCK_PS);
                test_mode = 1'b0;
                wait_until(base_ps + 170 * CLOCK_PS);
                rst_n = 1'b1;
            end
        join
        toggles.delete();
        idle_cycles(20);
        check(unknown_outputs == 0, "unknown outputs seen");
        finish_case("reset while counting");
        run_frequency(62.0e3, 6);

        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1);
        $finish(0);
    end

    // guard against a hung bench
    initial begin
        #(60.0e6);
        $display("bench timed out");
        $display("failures = %0d", failed + 1);
        $display("%0d passed, %0d failed", passed, failed + 1);
        $fatal(1);
    end

endmodule
