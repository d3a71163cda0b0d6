// Self-checking testbench of the sequencer, for the RTL or (-DGATE) the gate netlist
`timescale 1ns / 1ps

module ifc_seq_tb;

    localparam real T = 62.5;            // CLK period (ns), 16 MHz
    localparam real HALF = T / 2;
    localparam int T_PS = 62500;
    localparam int HALF_PS = T_PS / 2;
    // The kit's gate models give a flip-flop 1 ns from clock to Q, so READY
    // may lag its CLK edge there.
`ifdef GATE
    localparam real OUT_DELAY = 2.0;     // READY's lag behind its CLK edge (ns)
`else
    localparam real OUT_DELAY = 0.0;
`endif
    localparam real SETTLE = 5.0;        // settling allowed after an input change (ns)
    localparam real SAMPLE = 3.1;        // period of the output sampler (ns)
    localparam real PD_HOLD = 1000.0;    // each power-down window (ns)
    localparam int GATED_CYCLES = 128;   // counter cycles to READY
    localparam int WATCH = 32;           // CLK cycles watched after READY
    localparam int MAX_EDGES = 200;      // CLK rising edges allowed for READY
    localparam int PRINT_LIMIT = 200;    // failure lines printed
    localparam real TIME_LIMIT = 5.0e6;  // watchdog (ns)

    logic pd, clk, slice;
    logic [3:0] trim;
    wire [15:0] sel;
    wire data, ready;

    ifc_seq dut (.pd(pd), .clk(clk), .slice(slice), .trim(trim), .sel(sel), .data(data),
                 .ready(ready));

    // ---------------------------------------------------------------- accounting

    int failures = 0;
    int checks = 0;
    int printed = 0;

    function automatic void check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (printed < PRINT_LIMIT) $display("FAIL %s", what);
            printed++;
        end
    endfunction

    function automatic int ones(input logic [15:0] bits);
        ones = 0;
        for (int k = 0; k < 16; k++) ones += (bits[k] === 1'b1);
    endfunction

    // ---------------------------------------------------------------- state of a trial

    int edges;                 // CLK rising edges since PD fell
    real last_rise;            // time of the last CLK rising edge
    real t_fall, t_rise;       // PD's last fall and rise
    real t_trim;               // last change of TRIM
    real t_input;              // last change of SLICE, READY or PD
    bit started = 0;           // the first reset has been applied

    bit ready_seen;            // READY has risen since PD fell
    real t_ready, ready_lag;
    int ready_edges;
    int ready_unstable;        // READY changes while PD is low, other than its one rise
    int gated_edges, first_gated, gated_after_ready, count_after_ready;
    int quiet_bad;             // changes while PD is high
    int data_early;            // DATA rising while READY is not high
    int data_before_bad, data_before_probed;
    int data_after_bad, data_after_ones, data_after_zeros;
    int unknown_seen, sel_bad;
    real ready_min = 1e9, ready_max = -1e9;   // READY's delay over the full trials (cycles)
    int releases = 0;

    task automatic clear_trial();
        ready_seen = 0;
        ready_unstable = 0;
        gated_edges = 0;
        first_gated = 0;
        gated_after_ready = 0;
        count_after_ready = 0;
        data_early = 0;
        data_before_bad = 0;
        data_before_probed = 0;
        data_after_bad = 0;
        data_after_ones = 0;
        data_after_zeros = 0;
        unknown_seen = 0;
        sel_bad = 0;
    endtask

    // ---------------------------------------------------------------- monitors

    always @(posedge ready)
        if (pd === 1'b0) begin
            if (!ready_seen) begin
                ready_seen = 1;
                t_ready = $realtime;
                ready_edges = edges;
                ready_lag = $realtime - last_rise;
            end else
                ready_unstable++;
        end

    always @(negedge ready)
        if (pd === 1'b0 && started) ready_unstable++;

    always @(posedge dut.gated_clk)
        if (pd === 1'b0 && started) begin
            if (!ready_seen) begin
                gated_edges++;
                if (gated_edges == 1) first_gated = edges;
            end else
                gated_after_ready++;
        end

    always @(dut.count)
        if (pd === 1'b0 && ready_seen && $realtime > t_ready) count_after_ready++;

    always @(posedge data)
        if (ready !== 1'b1) data_early++;

    // nothing may move while PD is high, past the reset's own settling
    always @(clk or dut.gated_clk or dut.count or dut.release_sync or ready or data)
        if (pd === 1'b1 && started && $realtime >= t_rise + SETTLE) quiet_bad++;

    always @(slice or ready or pd) t_input = $realtime;
    always @(trim) t_trim = $realtime;

    // sampled outputs: known, SEL one-hot from TRIM, DATA gated by READY
    always begin
        #(SAMPLE);
        if (started && $realtime - t_input >= SETTLE) begin
            if (^{sel, data, ready} === 1'bx) unknown_seen++;
            if (pd === 1'b0 && !ready_seen) begin
                if (data !== 1'b0) data_before_bad++;
                if (slice === 1'b1) data_before_probed++;
            end
            if (pd === 1'b0 && ready_seen) begin
                if (data !== slice) data_after_bad++;
                else if (slice) data_after_ones++;
                else data_after_zeros++;
            end
        end
        if (started && $realtime - t_trim >= SETTLE && sel !== 16'd1 << trim) sel_bad++;
    end

    // SLICE: a pseudo-random level held 7 to 70 ns, from a fixed seed
    logic [31:0] lfsr = 32'h1ace_b00c;
    initial begin
        slice = 1'b0;
        forever begin
            lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
            #((7000 + lfsr[15:0] % 63000) / 1000.0);
            slice = lfsr[20];
        end
    end

    // ---------------------------------------------------------------- CLK and PD

    task automatic rise();
        edges++;
        last_rise = $realtime;
        clk = 1'b1;
    endtask

    task automatic cycle();
        #(HALF) clk = 1'b0;
        #(HALF) rise();
    endtask

    // PD falls; CLK, static until now, gives its first rising edge phase_ps later
    task automatic release_pd(input int phase_ps);
        clear_trial();
        edges = 0;
        t_fall = $realtime;
        pd = 1'b0;
        if (clk === 1'b0) begin
            if (phase_ps > 0) #(phase_ps / 1000.0);
        end else begin
            if (phase_ps > HALF_PS) #((phase_ps - HALF_PS) / 1000.0);
            clk = 1'b0;
            #(HALF);
        end
        rise();
    endtask

    // PD rises phase_ps after the last CLK rising edge; CLK then stops where it is
    task automatic assert_pd(input int phase_ps, input string tag);
        if (phase_ps < HALF_PS) begin
            if (phase_ps > 0) #(phase_ps / 1000.0);
        end else begin
            #(HALF) clk = 1'b0;
            if (phase_ps > HALF_PS) #((phase_ps - HALF_PS) / 1000.0);
        end
        t_rise = $realtime;
        quiet_bad = 0;
        pd = 1'b1;
        #(SETTLE);
        check(ready === 1'b0 && data === 1'b0 && dut.count === 7'd0 && dut.release_sync === 2'b00,
              $sformatf("%s: PD high does not reset (ready %b, data %b, count %b, release_sync %b)",
                        tag, ready, data, dut.count, dut.release_sync));
    endtask

    // the rest of a power-down window; TRIM takes the next trial's code half-way
    task automatic hold_pd(input logic [3:0] code, input string tag);
        #(PD_HOLD / 2 - SETTLE);
        trim = code;
        #(PD_HOLD / 2);
        check(quiet_bad == 0, $sformatf("%s: %0d changes on CLK, the gated clock, the count, the synchroniser, READY or DATA while PD is high",
                                        tag, quiet_bad));
    endtask

    // checks common to every trial; a release that ran to READY must also
    // have seen SLICE high while DATA was held low
    task automatic check_outputs(input string tag, input bit probed);
        check(unknown_seen == 0, $sformatf("%s: %0d samples with an output at x or z", tag, unknown_seen));
        check(sel_bad == 0, $sformatf("%s: %0d samples with SEL not one-hot at TRIM %0d", tag, sel_bad, trim));
        check(data_early == 0, $sformatf("%s: DATA rose %0d times while READY was low", tag, data_early));
        check(data_before_bad == 0 && (data_before_probed > 0 || !probed),
              $sformatf("%s: DATA not low before READY in %0d samples (%0d samples with SLICE high)",
                        tag, data_before_bad, data_before_probed));
    endtask

    // One release that runs to READY, watches the stopped counter, and re-asserts PD.
    task automatic full_trial(input int index, input int release_ps, input int assert_ps,
                              input logic [3:0] next_code);
        string tag;
        real elapsed;
        tag = $sformatf("trial %0d (release %0d ps, assert %0d ps, trim %0d)", index, release_ps,
                        assert_ps, trim);
        if ($test$plusargs("trials")) $display("%s", tag);
        release_pd(release_ps);
        while (!ready_seen && edges < MAX_EDGES) cycle();
        if (!ready_seen) begin
            check(0, $sformatf("%s: READY did not rise within %0d CLK cycles", tag, MAX_EDGES));
            // what needed READY cannot run, and fails
            check(0, $sformatf("%s: READY timing not measured", tag));
            check(0, $sformatf("%s: counter stop not checked", tag));
            check(0, $sformatf("%s: DATA after READY not checked", tag));
        end else begin
            elapsed = (t_ready - t_fall) / T;
            if (release_ps == HALF_PS)
                $display("release half a period before the first CLK rising edge: READY %.4f cycles after PD falls",
                         elapsed);
            if (elapsed < ready_min) ready_min = elapsed;
            if (elapsed > ready_max) ready_max = elapsed;
            releases++;
            check(t_ready - t_fall >= 129 * T && t_ready - t_fall <= 130 * T + OUT_DELAY,
                  $sformatf("%s: READY %.4f cycles after PD falls, not 129 to 130", tag, elapsed));
            // A rising edge at the instant PD falls is edge 1, which the
            // synchroniser may take or miss; otherwise rising edge 130 after
            // PD falls raises READY, and the gated clock starts on edge 3.
            check((ready_edges == 130 || release_ps == 0 && ready_edges == 131) &&
                  ready_lag <= OUT_DELAY,
                  $sformatf("%s: READY on CLK rising edge %0d after PD falls, %.3f ns after it",
                            tag, ready_edges, ready_lag));
            check(gated_edges == GATED_CYCLES &&
                  (first_gated == 3 || release_ps == 0 && first_gated == 4),
                  $sformatf("%s: %0d gated clock edges before READY, the first on CLK edge %0d",
                            tag, gated_edges, first_gated));
            // the counter's last pulse ends on the next falling edge; then CLK runs on
            repeat (WATCH) cycle();
            check(gated_after_ready == 0 && count_after_ready == 0 && dut.gated_clk === 1'b0,
                  $sformatf("%s: counter clock not stopped after READY (%0d gated edges, %0d count changes, gated clock %b)",
                            tag, gated_after_ready, count_after_ready, dut.gated_clk));
            check(data_after_bad == 0 && data_after_ones > 0 && data_after_zeros > 0,
                  $sformatf("%s: DATA differs from SLICE after READY in %0d samples (%0d high, %0d low agreed)",
                            tag, data_after_bad, data_after_ones, data_after_zeros));
        end
        check(ready_unstable == 0, $sformatf("%s: READY changed %0d more times with PD low",
                                             tag, ready_unstable));
        check_outputs(tag, 1);
        assert_pd(assert_ps, tag);
        hold_pd(next_code, tag);
    endtask

    // One release that PD ends assert_ps after CLK rising edge abort_edges,
    // before READY. The monitors stop counting when PD rises, so the checks
    // come after it. A gated edge at the very instant PD rises may or may not
    // be counted, and the synchroniser may take or miss a rising edge at the
    // instant PD falls; either leaves one gated edge fewer.
    task automatic abort_trial(input int index, input int release_ps, input int assert_ps,
                               input int abort_edges, input logic [3:0] next_code);
        string tag;
        int expected;
        tag = $sformatf("trial %0d (release %0d ps, PD again %0d ps after CLK edge %0d, trim %0d)",
                        index, release_ps, assert_ps, abort_edges, trim);
        if ($test$plusargs("trials")) $display("%s", tag);
        release_pd(release_ps);
        while (edges < abort_edges) cycle();
        check_outputs(tag, 0);
        assert_pd(assert_ps, tag);
        expected = abort_edges > 2 ? abort_edges - 2 : 0;
        check(!ready_seen, $sformatf("%s: READY rose after %0d CLK edges", tag, ready_edges));
        check(gated_edges == expected ||
              (release_ps == 0 || assert_ps == 0) && expected > 0 && gated_edges == expected - 1,
              $sformatf("%s: %0d gated clock edges in %0d CLK edges, not %0d",
                        tag, gated_edges, edges, expected));
        check(ready_unstable == 0, $sformatf("%s: READY changed %0d times with PD low",
                                             tag, ready_unstable));
        hold_pd(next_code, tag);
    endtask

    // ---------------------------------------------------------------- phase lists

    int release_low[$];    // release phases with CLK low in PD: first edge rising
    int release_high[$];   // release phases with CLK high in PD: first edge falling
    int assertion[$];      // assertion phases, alternately leaving CLK high and low
    int abort_at[$];       // CLK edges after which PD ends a release early

    task automatic add_release(input int phase_ps);
        if (phase_ps < HALF_PS) release_low.push_back(phase_ps);
        else release_high.push_back(phase_ps);
    endtask

    // queues local to an automatic task crash vvp 13, so these are static;
    // Icarus 12 takes no assignment pattern to an array, so they are filled here
    int near[$];
    int high[$], low[$];

    task automatic build_lists();
        // offsets from an edge (ps), and the edges after which PD cuts a release short
        near.push_back(1);
        near.push_back(10);
        near.push_back(100);
        near.push_back(1000);
        abort_at.push_back(1);
        abort_at.push_back(2);
        abort_at.push_back(3);
        abort_at.push_back(4);
        abort_at.push_back(10);
        abort_at.push_back(64);
        abort_at.push_back(127);
        abort_at.push_back(129);
        // release: first CLK rising edge phase_ps after PD falls, 0 to T
        add_release(0);
        for (int k = 1; k <= 50; k++) add_release(k * 1250);
        foreach (near[n]) begin
            add_release(near[n]);              // just before a rising edge
            add_release(HALF_PS - near[n]);    // a rising edge almost half a period on
            add_release(HALF_PS + near[n]);    // just before a falling edge
            add_release(T_PS - near[n]);       // a falling edge almost half a period on
        end
        // assertion: PD rises phase_ps after a CLK rising edge, 0 to T
        for (int k = 0; k < 50; k++)
            if (k * 1250 < HALF_PS) high.push_back(k * 1250); else low.push_back(k * 1250);
        foreach (near[n]) begin
            high.push_back(near[n]);               // just after a rising edge
            high.push_back(HALF_PS - near[n]);     // just before a falling edge
            low.push_back(HALF_PS + near[n]);      // just after a falling edge
            low.push_back(T_PS - near[n]);         // just before a rising edge
        end
        for (int k = 0; k < high.size() || k < low.size(); k++) begin
            if (k < high.size()) assertion.push_back(high[k]);
            if (k < low.size()) assertion.push_back(low[k]);
        end
    endtask

    // ---------------------------------------------------------------- sequence

    initial begin
        static int index = 0, used_assert = 0, used_low = 0, used_high = 0, aborts = 0;
        int release_ps, assert_ps;
        build_lists();
        // PD unknown at first, then high while CLK is static, as while VDD ramps
        pd = 1'bx;
        clk = 1'b0;
        trim = 4'd0;
        edges = 0;
        last_rise = 0;
        #10;
        t_rise = $realtime;
        quiet_bad = 0;
        pd = 1'b1;
        #(SETTLE);
        started = 1;
        clear_trial();
        check(ready === 1'b0 && data === 1'b0 && dut.count === 7'd0 && dut.release_sync === 2'b00,
              "first reset: PD high does not reset");
        // every TRIM code while PD is high: SEL one-hot, the right bit
        for (int code = 0; code < 16; code++) begin
            trim = 4'(code);
            #(SETTLE);
            check(ones(sel) == 1 && sel[code] === 1'b1 && sel === 16'd1 << code,
                  $sformatf("TRIM %0d gives SEL %b", code, sel));
        end
        trim = 4'd0;
        #(PD_HOLD);
        check(quiet_bad == 0, $sformatf("first reset: %0d changes while PD is high", quiet_bad));

        // trials until every phase of each list has run once
        while (used_assert < assertion.size() || used_low < release_low.size() ||
               used_high < release_high.size()) begin
            if (clk === 1'b0) release_ps = release_low[used_low++ % release_low.size()];
            else release_ps = release_high[used_high++ % release_high.size()];
            assert_ps = assertion[used_assert++ % assertion.size()];
            if (index % 3 == 2) begin
                abort_trial(index, release_ps, assert_ps, abort_at[aborts % abort_at.size()],
                            4'((index + 1) % 16));
                aborts++;
                // an aborted release does not count as a run of its phase
                if (release_ps < HALF_PS) used_low--; else used_high--;
            end else
                full_trial(index, release_ps, assert_ps, 4'((index + 1) % 16));
            index++;
        end
        // each abort point again, at a second pair of phases
        for (int k = 0; k < abort_at.size(); k++) begin
            release_ps = clk === 1'b0 ? release_low[(7 * k + 3) % release_low.size()]
                                      : release_high[(7 * k + 3) % release_high.size()];
            abort_trial(index, release_ps, assertion[(5 * k + 1) % assertion.size()],
                        abort_at[k], 4'((index + 1) % 16));
            index++;
        end
        // a full count after the last abort
        full_trial(index, clk === 1'b0 ? HALF_PS - 1 : HALF_PS + 1, assertion[0], 4'd0);
        index++;

        $display("ready after PD falls: %.4f to %.4f CLK cycles over %0d releases to READY",
                 ready_min, ready_max, releases);
        $display("%0d trials, %0d with PD again before READY", index, aborts + abort_at.size());
        $display("checks = %0d", checks);
        if (printed > PRINT_LIMIT) $display("%0d failure lines after the first %0d not printed", printed - PRINT_LIMIT, PRINT_LIMIT);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(TIME_LIMIT);
        check(0, "watchdog: the bench did not end in time");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
