`timescale 1ns / 1ps

module test_ctrl_tb;

    localparam int SEED = 1;
    localparam int HALF_MIN = 50;       // ns, half period of SEL at 10 MHz
    localparam int SETTLE = 20;         // ns, from an input edge to a check
    localparam int RANDOM_STEPS = 4000;
    localparam int REPORT_LIMIT = 20;

    logic TE;
    logic SEL;
    logic [7:0] en_rtl;
    logic [7:0] en_gates;

    test_ctrl rtl (.TE(TE), .SEL(SEL), .EN(en_rtl));
    test_ctrl_gates gates (.TE(TE), .SEL(SEL), .EN(en_gates));

    // DECODE PROBES
    // A copy of each view with its flops forced shows what the decode drives while the flops of
    // one edge settle in any order.
    localparam int FLOPS = 3;
    logic [FLOPS-1:0] probe_state;
    logic [7:0] probe_rtl;
    logic [7:0] probe_gates;

    test_ctrl rtl_probe (.TE(1'b1), .SEL(1'b0), .EN(probe_rtl));
    test_ctrl_gates gates_probe (.TE(1'b1), .SEL(1'b0), .EN(probe_gates));

    initial begin
        force rtl_probe.count = probe_state;
        force gates_probe.count = probe_state;
    end

    // REFERENCE MODEL
    // A plain binary index of the selected receptor, updated by the drivers below.
    int index;
    bit model_known;
    int seed = SEED;

    function automatic logic [7:0] expected();
        return TE ? 8'b1 << index : 8'b0;
    endfunction

    // CHECKS
    int checks;
    int failures;
    int failures_rtl;
    int failures_gates;

    function automatic bit wrong(logic [7:0] en);
        if (en !== expected()) return 1;
        if (TE === 1'b1 && $countones(en) != 1) return 1;
        if (TE === 1'b0 && en !== 8'b0) return 1;
        return 0;
    endfunction

    task automatic report(string view, logic [7:0] en, string where);
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %0t, %s, %s: TE %b, EN %b, expected %b", $time, where, view, TE, en, expected());
    endtask

    task automatic check(string where);
        if (!model_known) return;
        checks += 2;
        if (wrong(en_rtl)) begin
            failures++;
            failures_rtl++;
            report("rtl", en_rtl, where);
        end
        if (wrong(en_gates)) begin
            failures++;
            failures_gates++;
            report("gates", en_gates, where);
        end
    endtask

    // EDGE CHECKS
    // From each SEL edge to its check, every EN bit that goes high is collected and the flops are
    // compared with their state before the edge. Each counted edge must change exactly one flop, an
    // uncounted one none, and only the old and the new receptor may see EN high.
    logic [FLOPS-1:0] before_rtl;
    logic [FLOPS-1:0] before_gates;
    logic [7:0] seen_rtl;
    logic [7:0] seen_gates;
    bit moved_rtl [1 << FLOPS][1 << FLOPS];
    bit moved_gates [1 << FLOPS][1 << FLOPS];
    int edge_failures;

    always @(en_rtl) seen_rtl |= en_rtl;
    always @(en_gates) seen_gates |= en_gates;

    task automatic edge_begin();
        before_rtl = rtl.count;
        before_gates = gates.count;
        seen_rtl = en_rtl;
        seen_gates = en_gates;
    endtask

    task automatic edge_view(string view, logic [FLOPS-1:0] start, logic [FLOPS-1:0] finish, logic [7:0] seen,
                             int flips, logic [7:0] allowed, string where);
        checks++;
        if ($isunknown(finish) || $countones(start ^ finish) != flips || (seen & ~allowed) != 0) begin
            failures++;
            edge_failures++;
            if (view == "rtl") failures_rtl++;
            else failures_gates++;
            if (failures <= REPORT_LIMIT)
                $display("edge at %0t, %s, %s: flops %b to %b, %0d expected to change, EN seen %b, allowed %b",
                         $time, where, view, start, finish, flips, seen, allowed);
        end
    endtask

    task automatic edge_check(int old, bit counted, string where);
        logic [7:0] allowed;
        if (!model_known) return;
        allowed = TE === 1'b1 ? (8'b1 << old) | expected() : 8'b0;
        edge_view("rtl", before_rtl, rtl.count, seen_rtl, counted, allowed, where);
        edge_view("gates", before_gates, gates.count, seen_gates, counted, allowed, where);
        if (counted && !$isunknown({before_rtl, rtl.count, before_gates, gates.count})) begin
            moved_rtl[before_rtl][rtl.count] = 1;
            moved_gates[before_gates][gates.count] = 1;
        end
    endtask

    // Every state between the two ends of a counted edge, with the probe's decode of both ends
    task automatic intermediate_view(string view, int from, int to);
        logic [FLOPS-1:0] changed;
        logic [7:0] ends;
        logic [7:0] decoded;
        changed = FLOPS'(from ^ to);
        probe_state = FLOPS'(from);
        #1 ends = view == "rtl" ? probe_rtl : probe_gates;
        probe_state = FLOPS'(to);
        #1 ends |= view == "rtl" ? probe_rtl : probe_gates;
        for (int part = 1; part < (1 << FLOPS); part++) begin
            if ((FLOPS'(part) & ~changed) != 0 || FLOPS'(part) == changed) continue;
            probe_state = FLOPS'(from) ^ FLOPS'(part);
            #1 decoded = view == "rtl" ? probe_rtl : probe_gates;
            checks++;
            if ((decoded & ~ends) != 0) begin
                failures++;
                edge_failures++;
                if (view == "rtl") failures_rtl++;
                else failures_gates++;
                if (failures <= REPORT_LIMIT)
                    $display("flops %b to %b, %s: passing %b drives EN %b beyond %b", FLOPS'(from), FLOPS'(to),
                             view, probe_state, decoded, ends);
            end
        end
    endtask

    task automatic intermediate_check();
        for (int from = 0; from < (1 << FLOPS); from++)
            for (int to = 0; to < (1 << FLOPS); to++) begin
                if (moved_rtl[from][to]) intermediate_view("rtl", from, to);
                if (moved_gates[from][to]) intermediate_view("gates", from, to);
            end
    endtask

    // DRIVERS
    task automatic sel_pulse(int high, int low, string where);
        int old;
        bit counted;
        old = index;
        counted = TE === 1'b1;
        edge_begin();
        SEL = 1'b1;
        if (counted) index = (index + 1) % 8;
        #SETTLE check({where, ", SEL high"});
        edge_check(old, counted, {where, ", SEL rise"});
        #(high - SETTLE) edge_begin();
        SEL = 1'b0;
        #SETTLE check({where, ", SEL low"});
        edge_check(index, 0, {where, ", SEL fall"});
        #(low - SETTLE);
    endtask

    task automatic te_fall(string where);
        TE = 1'b0;
        index = 0;
        model_known = 1;
        #SETTLE check({where, ", TE low"});
        #(HALF_MIN - SETTLE);
    endtask

    task automatic te_rise(string where);
        TE = 1'b1;
        #SETTLE check({where, ", TE high"});
        #(HALF_MIN - SETTLE);
    endtask

    // SEL rises before TE falls and falls after TE rises, so neither edge counts
    task automatic reset_under_sel_high(int high, int low, string where);
        int old;
        bit counted;
        old = index;
        counted = TE === 1'b1;
        edge_begin();
        SEL = 1'b1;
        if (counted) index = (index + 1) % 8;
        #SETTLE check({where, ", SEL high"});
        edge_check(old, counted, {where, ", SEL rise"});
        #(high - SETTLE) te_fall(where);
        #low te_rise(where);
        edge_begin();
        SEL = 1'b0;
        #SETTLE check({where, ", SEL released"});
        edge_check(index, 0, {where, ", SEL released"});
        #(HALF_MIN - SETTLE);
    endtask

    task automatic fast_count(int edges, string where);
        repeat (edges) sel_pulse(HALF_MIN, HALF_MIN, where);
    endtask

    function automatic int pick(int low, int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // STIMULUS
    initial begin
        $timeformat(-9, 0, " ns", 0);
        TE = 1'bx;
        SEL = 1'bx;
        #100 SEL = 1'b0;
        te_fall("power-up");
        #1000 te_rise("power-up");

        // counting and wrapping at 10 MHz
        fast_count(24, "three turns");
        fast_count(400, "fifty turns");

        // reset at every count, with SEL edges while TE is low
        for (int stop = 0; stop < 8; stop++) begin
            te_fall("reset mid-count");
            repeat (3) sel_pulse(HALF_MIN, HALF_MIN, "SEL while TE low");
            te_rise("reset mid-count");
            fast_count(stop, "count to stop");
            te_fall("reset mid-count");
            fast_count(5, "SEL while TE low");
            te_rise("reset mid-count");
            fast_count(9, "count past a wrap");
        end

        // reset inside a SEL pulse
        fast_count(3, "before a reset with SEL high");
        reset_under_sel_high(HALF_MIN, 0, "reset with SEL high");
        fast_count(2, "after a reset with SEL high");

        // short TE low pulse
        fast_count(6, "before a short reset");
        TE = 1'b0;
        index = 0;
        #HALF_MIN te_rise("short reset");
        fast_count(8, "after a short reset");

        // RANDOM SEQUENCE
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            int action;
            action = pick(0, 99);
            if (action < 80) begin
                sel_pulse(pick(HALF_MIN, 300), pick(HALF_MIN, 300), "random");
            end else if (action < 88) begin
                sel_pulse(pick(HALF_MIN, 300), pick(1000, 20000), "random gap");
            end else if (action < 96) begin
                te_fall("random reset");
                repeat (pick(0, 10)) sel_pulse(pick(HALF_MIN, 300), pick(HALF_MIN, 300), "random while TE low");
                #(pick(0, 5000));
                te_rise("random reset");
            end else begin
                reset_under_sel_high(pick(HALF_MIN, 1000), pick(0, 2000), "random reset with SEL high");
            end
        end

        intermediate_check();

        // SUMMARY
        $display("rtl: %0d failures, gates: %0d failures, %0d of them on SEL edges, %0d checks in %0t",
                 failures_rtl, failures_gates, edge_failures, checks, $time);
        if (checks == 0) $fatal(1, "no checks ran");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
