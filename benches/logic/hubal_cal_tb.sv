`timescale 1ns/1ps

// Self-checking testbench of hubal_cal around the replica model
module hubal_cal_tb;

    localparam real   HALF_NS   = 122070.0;       // 4.096 kHz to 3 ppm, in whole ns
    localparam real   PERIOD_NS = 2.0 * HALF_NS;
    localparam int    PERIOD    = 244140;
    localparam [4:0]  NOMINAL   = 5'd12;
    localparam int    SEARCH_EDGES = 224;         // first edge after cal_en rises to done
    localparam int    MAX_MESSAGES = 40;

    logic       clk = 1'b0, rst_n = 1'b1, cal_en = 1'b0, cmp;
    logic [4:0] code;
    logic       done, pd, rst, conn, flp, swp;

    logic [4:0] target = 5'd0;
    logic       cmp_model, cmp_force_en = 1'b0, cmp_force = 1'b0;
    logic       clk_run = 1'b1;
    assign cmp = cmp_force_en ? cmp_force : cmp_model;

    hubal_cal dut (.*);

    hubal_replica_model #(.PERIOD_NS(PERIOD_NS)) model (
        .code(code), .pd(pd), .rst(rst), .conn(conn), .flp(flp), .swp(swp), .target(target), .cmp(cmp_model));

    // The clock toggles on a fixed grid of half periods; clk_run low holds it at its level.
    initial forever begin
        #(HALF_NS);
        if (clk_run)
            clk = ~clk;
    end

    integer failures = 0, cases = 0, checks = 0, messages = 0, seed = 7411;
    string  case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (messages < MAX_MESSAGES)
            $display("FAIL %0.3f ms [%s] %s", $realtime / 1e6, case_name, what);
        else if (messages == MAX_MESSAGES)
            $display("FAIL ... (further failures not printed)");
        messages++;
    endtask

    // Reference, written from the description: cal_en through two flops and an edge detector, 16
    // warm-up clocks, then five trials of reset 4, ramp 16, settle 4, flipped ramp 16 and decide 1. The
    // trial bit is cleared where the model predicts the comparator high at the window's edge.
    logic       ref_meta, ref_sync, ref_last, ref_busy;
    int         ref_edges;           // since the search started
    logic [4:0] ref_code;
    logic       ref_done, ref_decision;
    logic [4:0] e_code;
    logic       e_done, e_pd, e_rst, e_conn, e_flp, e_swp;

    // Expected levels
    task automatic ref_levels();
        int j;
        e_code = ref_code;
        e_done = ref_done;
        {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b11100;     // idle: powered down, reset, connected
        if (ref_busy) begin
            if (ref_edges < 16)
                {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b01101;  // warm-up, swp high
            else begin
                j = (ref_edges - 16) % 41;
                if (j < 4)       {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b01100;  // reset CR
                else if (j < 20) {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b00100;  // ramp
                else if (j < 24) {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b01011;  // settle, CR off, swapped
                else if (j < 40) {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b00111;  // flipped ramp
                else             {e_pd, e_rst, e_conn, e_flp, e_swp} = 5'b01101;  // decide
            end
        end
    endtask

    always @(posedge clk or negedge rst_n) begin
        int k, j;
        if (!rst_n) begin
            {ref_meta, ref_sync, ref_last, ref_busy} = 4'b0000;
            ref_edges = 0;
            ref_code = NOMINAL;
            ref_done = 1'b0;
        end else begin
            if (!ref_busy) begin
                if (ref_sync && !ref_last) begin
                    ref_busy = 1'b1;
                    ref_edges = 0;
                    ref_done = 1'b0;
                end
            end else if (!ref_sync) begin
                ref_busy = 1'b0;
                ref_code = NOMINAL;
                ref_done = 1'b0;
            end else begin
                ref_edges++;
                if (ref_edges >= 16) begin
                    k = (ref_edges - 16) / 41;
                    j = (ref_edges - 16) % 41;
                    if (j == 0) begin
                        if (k > 0 && ref_decision)
                            ref_code[5 - k] = 1'b0;
                        if (k == 5) begin
                            ref_busy = 1'b0;
                            ref_done = 1'b1;
                        end else if (k == 0)
                            ref_code = 5'b10000;
                        else
                            ref_code[4 - k] = 1'b1;
                    end
                    if (j == 40) begin
                        // the window's edge: the model's decision, and the comparator against it
                        ref_decision = model.predict(ref_code, target);
                        if (cmp_model !== ref_decision)
                            fail($sformatf("comparator %b at the end of trial %0d's flipped ramp (code %0d), the model predicts %b",
                                           cmp_model, k, ref_code, ref_decision));
                    end
                end
            end
            ref_last = ref_sync;
            ref_sync = ref_meta;
            ref_meta = cal_en;
        end
        ref_levels();
    end

    // Checker, one check per clock
    logic checking = 1'b0;

    task automatic check_outputs(input string when);
        checks++;
        if (code !== e_code) fail($sformatf("%s: code %b, expected %b", when, code, e_code));
        if (done !== e_done) fail($sformatf("%s: done %b, expected %b", when, done, e_done));
        if (pd   !== e_pd)   fail($sformatf("%s: pd %b, expected %b", when, pd, e_pd));
        if (rst  !== e_rst)  fail($sformatf("%s: rst %b, expected %b", when, rst, e_rst));
        if (conn !== e_conn) fail($sformatf("%s: conn %b, expected %b", when, conn, e_conn));
        if (flp  !== e_flp)  fail($sformatf("%s: flp %b, expected %b", when, flp, e_flp));
        if (swp  !== e_swp)  fail($sformatf("%s: swp %b, expected %b", when, swp, e_swp));
    endtask

    always @(negedge clk) begin
        string when;
        when = "idle";
        if (ref_busy)
            when = $sformatf("edge %0d after cal_en rose", ref_edges + 3);
        if (checking)
            check_outputs(when);
    end

    // Stimulus
    task automatic edges(input int n);
        repeat (n) @(posedge clk);
    endtask

    // A time after a rising edge, in whole ns, off both clock edges
    function automatic int offset();
        int off;
        off = 1 + $urandom(seed) % (PERIOD - 2);
        if (off == PERIOD / 2)
            off++;
        return off;
    endfunction

    // After the next rising edge (e0), wait off ns and set cal_en
    task automatic set_en(input logic level, input int off);
        @(posedge clk);
        #(off);
        cal_en = level;
    endtask

    // Final code and done against the target, in the done state
    task automatic check_final(input logic [4:0] expected);
        if (ref_code !== expected || ref_done !== 1'b1)
            fail($sformatf("the reference ended at code %0d done %b, not at target %0d", ref_code, ref_done, expected));
        if (code !== expected) fail($sformatf("final code %b, expected %b", code, expected));
        if (done !== 1'b1)     fail($sformatf("done %b after the search, expected 1", done));
        if (pd !== 1'b1)       fail($sformatf("pd %b after the search, expected 1", pd));
    endtask

    // One whole search to target t, cal_en rising off ns after a rising edge; cal_en stays high
    task automatic search(input logic [4:0] t, input int off);
        target = t;
        set_en(1'b1, off);
        edges(SEARCH_EDGES);
        @(negedge clk);
        check_final(t);
        edges(4);
    endtask

    task automatic drop_en();
        set_en(1'b0, offset());
        edges(4);
    endtask

    initial begin
        int t, n0, stop_ms;

        // reset with the clock running
        rst_n = 1'b0;
        edges(2);
        #(1000) rst_n = 1'b1;
        edges(1);
        checking = 1'b1;

        // cal_en held low: no search, whatever the comparator does
        case_name = "cal_en low";
        cmp_force_en = 1'b1;
        repeat (900) begin
            #(1 + $urandom(seed) % 100000);
            cmp_force = $urandom(seed) % 2;
        end
        cmp_force_en = 1'b0;
        edges(2);
        if (code !== NOMINAL || done !== 1'b0 || pd !== 1'b1)
            fail($sformatf("idle with cal_en low: code %0d done %b pd %b", code, done, pd));
        cases++;

        // every target code, each search starting from the previous one's done state
        for (t = 0; t < 32; t++) begin
            case_name = $sformatf("target %0d", t);
            search(t[4:0], offset());
            drop_en();
            if (code !== t[4:0] || done !== 1'b1)
                fail($sformatf("cal_en low after done: code %0d done %b", code, done));
            cases++;
        end

        // a second rising edge of cal_en after done: low across one rising edge only
        case_name = "second rising edge";
        search(5'd5, offset());
        target = 5'd20;
        @(posedge clk);
        #(PERIOD - 3000) cal_en = 1'b0;
        #(6000) cal_en = 1'b1;                  // low across the next rising edge only
        edges(SEARCH_EDGES);
        @(negedge clk);
        check_final(5'd20);
        cases++;

        // a low glitch of cal_en between two rising edges is not seen
        case_name = "glitch not seen";
        @(posedge clk);
        #(10000) cal_en = 1'b0;
        #(150000) cal_en = 1'b1;
        edges(SEARCH_EDGES / 4);
        @(negedge clk);
        check_final(5'd20);
        drop_en();
        cases++;

        // aborts: cal_en falls after edge n0 of a search (e1 is the first edge after it rose)
        for (int i = 0; i < 5; i++) begin
            n0 = i == 0 ? 5 : i == 1 ? 3 + 16 + 41 * 2 + 10 : i == 2 ? 3 + 16 + 41 * 4 + 30 : i == 3 ? 221 : 222;
            case_name = $sformatf("abort after edge %0d", n0);
            target = 5'd21;
            set_en(1'b1, offset());
            edges(n0);
            #(offset()) cal_en = 1'b0;
            edges(12);
            @(negedge clk);
            if (n0 + 3 <= SEARCH_EDGES) begin
                if (code !== NOMINAL || done !== 1'b0 || pd !== 1'b1)
                    fail($sformatf("after the abort: code %0d done %b pd %b", code, done, pd));
            end else
                check_final(5'd21);
            cases++;
        end

        // a search after an abort
        case_name = "search after abort";
        target = 5'd3;
        set_en(1'b1, offset());
        edges(3 + 16 + 41 * 3 + 2);
        #(offset()) cal_en = 1'b0;
        edges(10);
        search(5'd3, offset());
        drop_en();
        cases++;

        // the clock stopped after done, low and then high, while cal_en and the comparator move
        case_name = "clock stopped";
        search(5'd9, offset());
        @(negedge clk);
        clk_run = 1'b0;
        cmp_force_en = 1'b1;
        for (stop_ms = 0; stop_ms < 20; stop_ms++) begin
            #(500000) cmp_force = $urandom(seed) % 2;
            if (stop_ms == 5) cal_en = 1'b0;
            if (stop_ms == 12) cal_en = 1'b1;
            #(500000) check_outputs($sformatf("clock stopped low, %0d ms", stop_ms));
        end
        clk_run = 1'b1;
        cmp_force_en = 1'b0;
        edges(10);
        clk_run = 1'b0;                         // stopped high, just after a rising edge
        cmp_force_en = 1'b1;
        for (stop_ms = 0; stop_ms < 20; stop_ms++) begin
            #(500000) cmp_force = $urandom(seed) % 2;
            if (stop_ms == 3) cal_en = 1'b0;
            #(500000) check_outputs($sformatf("clock stopped high, %0d ms", stop_ms));
        end
        cmp_force_en = 1'b0;
        clk_run = 1'b1;
        edges(10);
        @(negedge clk);
        check_final(5'd9);
        search(5'd26, offset());                // cal_en low was seen after the restart: a new search
        drop_en();
        cases++;

        checking = 1'b0;
        $display("LOGIC RESULT failures=%0d cases=%0d checks=%0d", failures, cases, checks);
        $finish;
    end

    initial begin
        #(20.0 * 1e9);
        $display("TIMEOUT: the bench ran past 20 s of simulated time");
        $finish;
    end

endmodule
