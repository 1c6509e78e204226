`timescale 1ns/1ps

// SAR calibration controller of the replica. A synchronised rising edge of
// cal_en powers up the replica, waits 16 clocks and then runs five trials MSB
// first, each a reset, a ramp, a flipped settle and a flipped ramp, and keeps
// or clears the trial bit from the comparator. After the fifth trial the code
// is held, done rises and the replica is powered down again. Dropping cal_en
// during a search aborts it and restores the nominal code.
module hubal_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [4:0] code,
    output logic       done,
    output logic       pd,
    output logic       rst,
    output logic       conn,
    output logic       flp,
    output logic       swp
);

    localparam logic [4:0] NOMINAL = 5'd12;

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        WARM   = 3'd1,
        RESET  = 3'd2,
        RAMP   = 3'd3,
        SETTLE = 3'd4,
        FLIP   = 3'd5,
        DECIDE = 3'd6
    } phase_t;

    // Synchronisers
    logic en_meta, en_sync, en_last;
    logic cmp_meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta  <= 1'b0;
            en_sync  <= 1'b0;
            en_last  <= 1'b0;
            cmp_meta <= 1'b0;
        end else begin
            en_meta  <= cal_en;
            en_sync  <= en_meta;
            en_last  <= en_sync;
            cmp_meta <= cmp;
        end
    end

    wire start = en_sync && !en_last;

    // Sequencer
    phase_t     phase, phase_next;
    logic [3:0] count, count_next;
    logic [2:0] trial, trial_next;
    logic [4:0] code_next;
    logic       done_next;

    always_comb begin
        phase_next = phase;
        count_next = count;
        trial_next = trial;
        code_next  = code;
        done_next  = done;

        if (phase == IDLE) begin
            if (start) begin
                phase_next = WARM;
                count_next = 4'd15;
                done_next  = 1'b0;
            end
        end else if (!en_sync) begin
            phase_next = IDLE;
            code_next  = NOMINAL;
            done_next  = 1'b0;
        end else if (phase == DECIDE) begin
            // The decide clock is the second synchroniser stage: cmp_meta was
            // sampled at the edge that ended the ramp and has had a whole
            // clock to settle, so no ramp time is lost to a second flop.
            if (cmp_meta)
                code_next[3'd4 - trial] = 1'b0;
            if (trial == 3'd4) begin
                phase_next = IDLE;
                done_next  = 1'b1;
            end else begin
                trial_next = trial + 3'd1;
                code_next[3'd3 - trial] = 1'b1;
                phase_next = RESET;
                count_next = 4'd3;
            end
        end else if (count != 4'd0) begin
            count_next = count - 4'd1;
        end else begin
            case (phase)
                WARM: begin
                    phase_next = RESET;
                    count_next = 4'd3;
                    trial_next = 3'd0;
                    code_next  = 5'b10000;
                end
                RESET: begin
                    phase_next = RAMP;
                    count_next = 4'd15;
                end
                RAMP: begin
                    phase_next = SETTLE;
                    count_next = 4'd3;
                end
                SETTLE: begin
                    phase_next = FLIP;
                    count_next = 4'd15;
                end
                default: begin
                    phase_next = DECIDE;
                    count_next = 4'd0;
                end
            endcase
        end
    end

    // Switch levels of the next phase, registered so they never glitch
    logic pd_next, rst_next, conn_next, flp_next, swp_next;

    always_comb begin
        pd_next   = 1'b0;
        rst_next  = 1'b1;
        conn_next = 1'b1;
        flp_next  = 1'b0;
        swp_next  = 1'b0;
        case (phase_next)
            IDLE: pd_next = 1'b1;
            // Warm-up and decide leave swp high, so every trial begins with
            // the same falling swap edge.
            WARM, DECIDE: swp_next = 1'b1;
            RAMP: rst_next = 1'b0;
            SETTLE: begin
                conn_next = 1'b0;
                flp_next  = 1'b1;
                swp_next  = 1'b1;
            end
            FLIP: begin
                rst_next = 1'b0;
                flp_next = 1'b1;
                swp_next = 1'b1;
            end
            default: ;
        endcase
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            count <= 4'd0;
            trial <= 3'd0;
            code  <= NOMINAL;
            done  <= 1'b0;
            pd    <= 1'b1;
            rst   <= 1'b1;
            conn  <= 1'b1;
            flp   <= 1'b0;
            swp   <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;
            trial <= trial_next;
            code  <= code_next;
            done  <= done_next;
            pd    <= pd_next;
            rst   <= rst_next;
            conn  <= conn_next;
            flp   <= flp_next;
            swp   <= swp_next;
        end
    end

endmodule
