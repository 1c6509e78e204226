`timescale 1ns/1ps

// Runs one search of hubal_cal with the comparator low and prints every register in the done state
module done_state;

    logic       clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, cmp = 1'b0;
    logic [4:0] code;
    logic       done, pd, rst, conn, flp, swp;

    hubal_cal dut (.*);

    always #122070.3125 clk = ~clk;

    initial begin
        #1000 rst_n = 1'b1;
        #500000 cal_en = 1'b1;
        wait (done);
        repeat (4) @(posedge clk);
        #1000;
        $display("en_meta=%b en_sync=%b en_last=%b cmp_meta=%b", dut.en_meta, dut.en_sync, dut.en_last, dut.cmp_meta);
        $display("phase=%b count=%b trial=%b code=%b", dut.phase, dut.count, dut.trial, dut.code);
        $display("done=%b pd=%b rst=%b conn=%b flp=%b swp=%b", dut.done, dut.pd, dut.rst, dut.conn, dut.flp, dut.swp);
        $finish;
    end

    // no done within 100 ms of simulated time
    initial begin
        #100000000 $display("no done");
        $finish;
    end

endmodule
