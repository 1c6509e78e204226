`timescale 1ns/1ps

// Reset test of hubal_cal around the replica model, fixed seed
module hubal_cal_reset_tb;

    localparam real   HALF_NS   = 122070.0;
    localparam real   PERIOD_NS = 2.0 * HALF_NS;
    localparam int    PERIOD    = 244140;
    localparam [4:0]  NOMINAL   = 5'd12;
    localparam int    SEARCH_EDGES = 224;
    localparam int    MAX_MESSAGES = 40;

    logic       clk = 1'b0, rst_n = 1'b1, cal_en = 1'b0, cmp;
    logic [4:0] code;
    logic       done, pd, rst, conn, flp, swp;
    logic [4:0] target = 5'd0;

    hubal_cal dut (.*);

    hubal_replica_model #(.PERIOD_NS(PERIOD_NS)) model (
        .code(code), .pd(pd), .rst(rst), .conn(conn), .flp(flp), .swp(swp), .target(target), .cmp(cmp));

    initial forever #(HALF_NS) clk = ~clk;

    integer failures = 0, cases = 0, unknown = 0, messages = 0, seed = 90210;
    integer on_rising = 0, on_falling = 0, dropped = 0, searches = 0;  // coverage, printed
    string  case_name = "power-up";

    task automatic note(input string what);
        if (messages < MAX_MESSAGES)
            $display("FAIL %0.3f ms [%s] %s", $realtime / 1e6, case_name, what);
        else if (messages == MAX_MESSAGES)
            $display("FAIL ... (further failures not printed)");
        messages++;
    endtask

    // One output: X or Z counts as unknown, a known level off the reset value as a failure
    task automatic check_one(input string when, input string name, input logic [4:0] got, input logic [4:0] want);
        if ((^got) === 1'bx) begin
            unknown++;
            note($sformatf("%s: %s is %b", when, name, got));
        end else if (got !== want) begin
            failures++;
            note($sformatf("%s: %s is %b, its reset value is %b", when, name, got, want));
        end
    endtask

    task automatic check_reset_values(input string when);
        check_one(when, "code", code, NOMINAL);
        check_one(when, "done", {4'b0, done}, 5'd0);
        check_one(when, "pd",   {4'b0, pd},   5'd1);
        check_one(when, "rst",  {4'b0, rst},  5'd1);
        check_one(when, "conn", {4'b0, conn}, 5'd1);
        check_one(when, "flp",  {4'b0, flp},  5'd0);
        check_one(when, "swp",  {4'b0, swp},  5'd0);
    endtask

    function automatic int random(input int low, input int high);  // low to high inclusive
        return low + $urandom(seed) % (high - low + 1);
    endfunction

    // A time within a clock: on the rising edge, on the falling edge, or anywhere
    function automatic int phase_offset();
        int pick;
        pick = $urandom(seed) % 8;
        if (pick == 0) return 0;
        if (pick == 1) return PERIOD / 2;
        return random(1, PERIOD - 1);
    endfunction

    // rst_n low at off ns after the current time, held, released; then the checks
    task automatic pulse_reset(input int off);
        int hold;
        logic drop;
        #(off);
        rst_n = 1'b0;
        if (off == 0) on_rising++;
        if (off == PERIOD / 2) on_falling++;
        #(1) check_reset_values("just after rst_n fell");
        hold = random(PERIOD / 4, 3 * PERIOD);
        drop = $urandom(seed) % 3 == 0;
        #(hold / 2);
        if (drop && cal_en) dropped++;
        if (drop) cal_en = 1'b0;
        #(hold - hold / 2);
        check_reset_values("just before rst_n rose");
        @(posedge clk);
        #($urandom(seed) % 4 == 0 ? PERIOD / 2 : random(1, PERIOD - 1));  // off the rising edge, so
        rst_n = 1'b1;                                                       // the edges below are known
        #(1) check_reset_values("just after rst_n rose");
        repeat (2) @(posedge clk);
        @(negedge clk);
        check_reset_values("two rising edges after rst_n rose");
    endtask

    // After a release: a search if cal_en is still high, which must end at the target
    task automatic after_release();
        int n;
        if (cal_en) begin
            n = 0;
            while (done !== 1'b1 && n < SEARCH_EDGES + 4) begin
                @(posedge clk);
                n++;
            end
            @(negedge clk);
            searches++;
            if (done !== 1'b1 || code !== target) begin
                failures++;
                note($sformatf("the search after the release ended at code %b done %b, target %0d", code, done, target));
            end
            #(random(1, PERIOD - 1)) cal_en = 1'b0;
        end
        repeat (4) @(posedge clk);
    endtask

    // Phases by first edge and length, edge 1 being the first after cal_en rises
    int first[$], length[$];
    string label[$];

    initial begin
        int p, repeatn, edge_n;
        first.push_back(1);  length.push_back(2);  label.push_back("synchroniser");
        first.push_back(3);  length.push_back(16); label.push_back("warm-up");
        for (int k = 0; k < 5; k++) begin
            first.push_back(19 + 41 * k);      length.push_back(4);  label.push_back($sformatf("trial %0d reset", k));
            first.push_back(19 + 41 * k + 4);  length.push_back(16); label.push_back($sformatf("trial %0d ramp", k));
            first.push_back(19 + 41 * k + 20); length.push_back(4);  label.push_back($sformatf("trial %0d settle", k));
            first.push_back(19 + 41 * k + 24); length.push_back(16); label.push_back($sformatf("trial %0d flipped ramp", k));
            first.push_back(19 + 41 * k + 40); length.push_back(1);  label.push_back($sformatf("trial %0d decide", k));
        end
        first.push_back(SEARCH_EDGES); length.push_back(8); label.push_back("done");

        // power-up: every flop unknown, rst_n falls before the first rising edge
        pulse_reset(random(1, PERIOD / 2 - 1));
        after_release();
        cases++;

        for (repeatn = 0; repeatn < 2; repeatn++)
            for (p = 0; p < first.size(); p++) begin
                case_name = label[p];
                target = $urandom(seed) % 32;
                @(posedge clk);
                #(random(1, PERIOD - 1)) cal_en = 1'b1;
                edge_n = first[p] + $urandom(seed) % length[p];   // rst_n falls after this edge
                repeat (edge_n) @(posedge clk);
                pulse_reset(phase_offset());
                after_release();
                cases++;
            end

        $display("reset coverage: %0d falls on a rising edge, %0d on a falling edge, cal_en dropped in %0d, %0d searches after a release",
                 on_rising, on_falling, dropped, searches);
        $display("RESET RESULT failures=%0d cases=%0d unknown_outputs=%0d", failures, cases, unknown);
        $finish;
    end

    initial begin
        #(20.0 * 1e9);
        $display("TIMEOUT: the reset bench ran past 20 s of simulated time");
        $finish;
    end

endmodule
