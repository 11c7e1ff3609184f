// Self-checking testbench: test_controller in test mode around the real-number model

`timescale 1ns / 1ps

module logic_model_tb;

    // The controller's rules, in clock edges. Edge p is the first edge whose
    // first synchroniser flop samples test_mode high.
    localparam int SYNC_STAGES  = 2;
    localparam int KICK_CYCLES  = 4;
    localparam int WAIT_CYCLES  = 32;
    localparam int WINDOW       = 512;
    localparam int FRAME_BITS   = 20;
    localparam int COUNT_LIMIT  = 1023;
    localparam int ARM_FIRST    = 1 + KICK_CYCLES + WAIT_CYCLES;
    localparam int ARM_LAST     = ARM_FIRST + WINDOW - 1;
    localparam int TEST_CYCLES  = SYNC_STAGES + ARM_LAST + WINDOW + FRAME_BITS + 20;

    // node 2 peak after power-down in test mode, the whole-filter row wake_ring's bound
    localparam real WAKE_RING_BOUND_V = 0.16;

    // The clock is offset by 0.3 ns so that its edges never share a time
    // step with a model that updates comp on a whole-nanosecond grid.
    localparam real    HALF_PERIOD_NS = 500.0;
    localparam real    CLOCK_OFFSET_NS = 0.3;
    localparam int     HISTORY = 1 << 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       pd = 1'b0;
    logic [3:0] trim = 4'd8;
    real        vin = 0.0;
    real        vout, vnode2;
    logic       comp, kick, sdo, sdo_valid, done;

    jullowpass_model model (
        .vin(vin), .trim(trim), .tm(test_mode), .kick(kick), .pd(pd),
        .vout(vout), .vnode2(vnode2), .comp(comp)
    );

    test_controller controller (
        .clk(clk), .rst_n(rst_n), .test_mode(test_mode), .comp(comp),
        .kick(kick), .sdo(sdo), .sdo_valid(sdo_valid), .done(done)
    );

    initial begin
        #(CLOCK_OFFSET_NS);
        forever #(HALF_PERIOD_NS) clk = ~clk;
    end

    // inputs sampled at each edge, outputs 10 ns after it
    int  cycle = -1;
    real edge_time[HISTORY];
    bit  comp_sample[HISTORY];
    bit  mode_sample[HISTORY];
    bit  kick_history[HISTORY];
    bit  sdo_history[HISTORY];
    bit  valid_history[HISTORY];
    bit  done_history[HISTORY];
    real comp_changes[$];

    always @(posedge clk) begin
        cycle++;
        edge_time[cycle]   = $realtime;
        comp_sample[cycle] = comp;
        mode_sample[cycle] = test_mode;
        #10;
        kick_history[cycle]  = kick;
        sdo_history[cycle]   = sdo;
        valid_history[cycle] = sdo_valid;
        done_history[cycle]  = done;
    end

    always @(comp)
        comp_changes.push_back($realtime);

    int failures = 0;
    int case_errors;

    task automatic check(bit condition, string message);
        if (!condition) begin
            failures++;
            case_errors++;
            $display("  FAIL: %s", message);
        end
    endtask

    function automatic bit known(logic value);
        return value !== 1'bx && value !== 1'bz;
    endfunction

    task automatic idle_cycles(int cycles);
        repeat (cycles) @(posedge clk);
        #(0.4 * 2 * HALF_PERIOD_NS);
    endtask

    // expected result from the comparator as the first synchroniser flop saw it
    task automatic expect_frame(input int p, output int count, output int span,
                                output int frame_edge, output int changes_seen);
        int first;
        first = -1;
        count = 0;
        span = 0;
        changes_seen = 0;
        for (int m = p + 1; m <= p + TEST_CYCLES; m++) begin
            if (comp_sample[m] == comp_sample[m - 1])
                continue;
            changes_seen++;
            if (first < 0) begin
                if (m >= p + ARM_FIRST && m <= p + ARM_LAST) begin
                    first = m;
                    count = 1;
                end
            end else if (m <= first + WINDOW - 1) begin
                if (count < COUNT_LIMIT)
                    count++;
                span = m - first;
            end
        end
        frame_edge = (first < 0) ? p + SYNC_STAGES + ARM_LAST + 1
                                 : first + SYNC_STAGES + WINDOW;
    endtask

    // Changes of comp that share a time step with a clock edge would be
    // sampled in an undefined order, so they void the comparison.
    function automatic int races(real from, real to);
        int n;
        real phase;
        n = 0;
        foreach (comp_changes[i]) begin
            if (comp_changes[i] < from || comp_changes[i] > to)
                continue;
            phase = comp_changes[i] - CLOCK_OFFSET_NS - HALF_PERIOD_NS;
            phase = phase - 2.0 * HALF_PERIOD_NS * $floor(phase / (2.0 * HALF_PERIOD_NS) + 0.5);
            if (phase > -0.0005 && phase < 0.0005)
                n++;
        end
        return n;
    endfunction

    // one test at one trim code: test_mode rises, the frame is read, test_mode falls
    task automatic run_test(int code, int delay_ps, int hold_cycles);
        int first_cycle, p, q, count, span, frame_edge, changes_seen;
        int got_count, got_span, bits;
        int kick_wrong, valid_wrong, sdo_outside, done_wrong;
        real start_ns;

        case_errors = 0;
        trim = code[3:0];
        idle_cycles(100);
        start_ns = $realtime;
        first_cycle = cycle;
        #(delay_ps / 1000.0);
        test_mode = 1'b1;
        idle_cycles(TEST_CYCLES + hold_cycles);
        test_mode = 1'b0;
        idle_cycles(12);

        p = first_cycle + 1;
        while (!mode_sample[p] && p < cycle)
            p++;
        q = p;
        while (mode_sample[q] && q < cycle)
            q++;
        check(p < q && q < cycle - 10, $sformatf("trim %0d: test_mode not seen high then low", code));

        expect_frame(p, count, span, frame_edge, changes_seen);
        check(changes_seen >= 2, $sformatf("trim %0d: the model's comparator did not ring", code));
        check(races(start_ns, $realtime) == 0, $sformatf("trim %0d: comp changed on a clock edge", code));

        kick_wrong = 0;
        valid_wrong = 0;
        sdo_outside = 0;
        done_wrong = 0;
        got_count = 0;
        got_span = 0;
        bits = 0;
        for (int k = p - 1; k <= q + 10; k++) begin
            bit kick_expected, valid_expected, done_expected;
            kick_expected  = k >= p + SYNC_STAGES && k < p + SYNC_STAGES + KICK_CYCLES;
            valid_expected = k >= frame_edge && k < frame_edge + FRAME_BITS;
            done_expected  = k >= frame_edge + FRAME_BITS && k < q + SYNC_STAGES;
            kick_wrong  += kick_history[k] != kick_expected;
            valid_wrong += valid_history[k] != valid_expected;
            done_wrong  += done_history[k] != done_expected;
            sdo_outside += !valid_expected && sdo_history[k];
            if (valid_expected) begin
                bits++;
                if (bits <= 10)
                    got_count = (got_count << 1) | sdo_history[k];
                else
                    got_span = (got_span << 1) | sdo_history[k];
            end
        end
        check(kick_wrong == 0, $sformatf("trim %0d: kick wrong after %0d edges", code, kick_wrong));
        check(valid_wrong == 0, $sformatf("trim %0d: sdo_valid wrong after %0d edges", code, valid_wrong));
        check(sdo_outside == 0, $sformatf("trim %0d: sdo high outside the frame after %0d edges", code, sdo_outside));
        check(done_wrong == 0, $sformatf("trim %0d: done wrong after %0d edges", code, done_wrong));
        check(got_count == count, $sformatf("trim %0d: count %0d, expected %0d", code, got_count, count));
        check(got_span == span, $sformatf("trim %0d: span %0d, expected %0d", code, got_span, span));

        $display("%s trim %2d: count %0d span %0d (expected %0d %0d), %0d changes, ring %.2f kHz",
                 case_errors == 0 ? "PASS" : "FAIL", code, got_count, got_span, count, span, changes_seen,
                 span > 0 ? (got_count - 1) / (2.0 * got_span) * 1.0e3 : 0.0);
    endtask

    // A test started in power-down must end by the controller's timeout with count 0. Node 2 is
    // held at zero in power-down whatever test_mode is, so leaving power-down with test_mode still
    // high starts from rest: node 2 stays within the kick source's limit and done stays high.
    task automatic run_powered_down_test(int code);
        int first_cycle, p, count, span, frame_edge, changes_seen, got_count, bits, done_wrong;
        int release_cycle, ring_changes;
        real release_ns, node2_peak;

        case_errors = 0;
        trim = code[3:0];
        pd = 1'b1;
        idle_cycles(100);
        first_cycle = cycle;
        test_mode = 1'b1;
        idle_cycles(TEST_CYCLES);

        p = first_cycle + 1;
        while (!mode_sample[p] && p < cycle)
            p++;
        expect_frame(p, count, span, frame_edge, changes_seen);
        check(changes_seen == 0, $sformatf("trim %0d: comp changed %0d times in power-down", code, changes_seen));

        got_count = 0;
        bits = 0;
        done_wrong = 0;
        for (int k = frame_edge; k < frame_edge + FRAME_BITS; k++) begin
            check(valid_history[k], $sformatf("trim %0d: sdo_valid low in the frame at edge %0d", code, k - p));
            if (bits < 10)
                got_count = (got_count << 1) | sdo_history[k];
            bits++;
        end
        for (int k = frame_edge + FRAME_BITS; k < cycle - 2; k++)
            done_wrong += !done_history[k];
        check(got_count == 0, $sformatf("trim %0d: count %0d in power-down, expected 0", code, got_count));
        check(done_wrong == 0, $sformatf("trim %0d: done low after the frame in %0d edges", code, done_wrong));

        // power-down ends with test_mode high
        release_cycle = cycle;
        release_ns = $realtime;
        pd = 1'b0;
        node2_peak = 0.0;
        repeat (300 * 100) begin
            #10;
            node2_peak = (vnode2 > node2_peak) ? vnode2 : (-vnode2 > node2_peak) ? -vnode2 : node2_peak;
        end
        ring_changes = 0;
        foreach (comp_changes[i])
            ring_changes += comp_changes[i] > release_ns;
        done_wrong = 0;
        for (int k = release_cycle + 1; k < cycle; k++)
            done_wrong += !done_history[k];
        check(node2_peak <= WAKE_RING_BOUND_V, $sformatf("trim %0d: node 2 reached %.3f V after power-down",
                                                         code, node2_peak));
        check(done_wrong == 0, $sformatf("trim %0d: done fell after power-down in %0d edges", code, done_wrong));
        test_mode = 1'b0;
        idle_cycles(12);

        $display("%s trim %2d: power-down count %0d, then node 2 peak %.4f V and %0d comp changes in 300 cycles",
                 case_errors == 0 ? "PASS" : "FAIL", code, got_count, node2_peak, ring_changes);
    endtask

    initial begin
        string parameters;
        int seed;
        int trim_codes[5];

        if (!$value$plusargs("model_params=%s", parameters))
            parameters = "(none)";
        $display("model parameters %s", parameters);
        trim_codes = '{0, 4, 8, 13, 15};
        seed = 1;

        // reset
        #200;
        idle_cycles(4);
        rst_n = 1'b1;
        idle_cycles(4);
        check(known(kick) && known(sdo) && known(sdo_valid) && known(done), "unknown output after reset");

        foreach (trim_codes[i])
            run_test(trim_codes[i], $unsigned($random(seed)) % 500_000, $unsigned($random(seed)) % 30);
        run_powered_down_test(8);

        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #(20.0e6);
        $display("bench timed out");
        $fatal(1);
    end

endmodule
