`timescale 1ns/1ps

// Replica and comparator model for the hubal_cal testbenches
module hubal_replica_model #(
    parameter real PERIOD_NS = 244140.0,
    parameter real DELAY_NS  = 10000.0,   // comparator delay
    parameter real STEP_NS   = 4069.0     // a 60th of a clock; cmp, 10 us later, misses the edges
) (
    input  logic [4:0] code,
    input  logic       pd,
    input  logic       rst,
    input  logic       conn,
    input  logic       flp,
    input  logic       swp,
    input  logic [4:0] target,
    output logic       cmp
);

    // The ramp's slope follows gm, which goes with the DAC current (40 + code). It is scaled so that
    // the two ramps of a trial end at VTH * (40 + code) / (40.5 + target), and the comparator trips
    // exactly when code > target. OFFSET is the replica's input offset as a share of the step. It is
    // not swapped, so it cancels only when swp and flp both turn over between the two ramps.
    localparam real VTH    = 0.150;
    localparam real OFFSET = 0.25;

    real v = 0.0;           // ca - cb
    real t_last = 0.0;
    logic       held_pd = 1'b1, held_rst = 1'b1, held_conn = 1'b1, held_flp = 1'b0, held_swp = 1'b0;
    logic [4:0] held_code = 5'd0, held_target = 5'd0;
    logic       held_known = 1'b1;

    initial cmp = 1'b0;

    // Slope in V/ns, offset aside
    function real unit_slope(input logic [4:0] c, input logic [4:0] t);
        unit_slope = VTH * (40.0 + c) / (32.0 * PERIOD_NS * (40.5 + t));
    endfunction

    // End of a trial's two ramps
    function real final_v(input logic [4:0] c, input logic [4:0] t);
        final_v = 16.0 * PERIOD_NS * unit_slope(c, t) * (1.0 + OFFSET)
                + 16.0 * PERIOD_NS * unit_slope(c, t) * (1.0 - OFFSET);
    endfunction

    function logic predict(input logic [4:0] c, input logic [4:0] t);
        predict = final_v(c, t) > VTH;
    endfunction

    function real slope_now();
        real sign_flp, sign_swp;
        sign_flp = held_flp ? -1.0 : 1.0;
        sign_swp = held_swp ? -1.0 : 1.0;
        slope_now = sign_flp * unit_slope(held_code, held_target) * (sign_swp + OFFSET);
    endfunction

    // We integrate with the levels held since the last evaluation, so levels that last no time (the
    // outputs changing one by one within an edge's time step) do nothing.
    task advance();
        real dt;
        dt = $realtime - t_last;
        if (dt > 0.0 && held_known) begin
            if (held_conn && held_rst)
                v = 0.0;
            else if (held_conn && !held_pd)
                v = v + slope_now() * dt;
        end
        t_last = $realtime;
    endtask

    task evaluate();
        real x;
        logic decision;
        advance();
        // Icarus 13 reports a known concatenation as unknown to $isunknown, so we use the XOR reduction
        held_known  = (^{code, pd, rst, conn, flp, swp, target}) !== 1'bx;
        held_pd     = pd;
        held_rst    = rst;
        held_conn   = conn;
        held_flp    = flp;
        held_swp    = swp;
        held_code   = code;
        held_target = target;
        if (!held_known) begin
            v = 0.0;
            decision = 1'bx;
        end else begin
            // r against t0
            x = held_rst ? 0.0 : (held_flp ? v : -v);
            decision = !held_pd && (x > VTH);
        end
        cmp <= #(DELAY_NS) decision;
    endtask

    always @(code or pd or rst or conn or flp or swp or target)
        evaluate();

    always begin
        #(STEP_NS);
        evaluate();
    end

endmodule
